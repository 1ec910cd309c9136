* ctc_comparator
.subckt ctc_comparator A VDD VSS
.ends ctc_comparator
