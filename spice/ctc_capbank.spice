* ctc_capbank
.subckt ctc_capbank A VDD VSS
.ends ctc_capbank
