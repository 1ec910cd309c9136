* ctc_source
.subckt ctc_source A VDD VSS
.ends ctc_source
