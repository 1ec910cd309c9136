* counter
.subckt counter A VDD VSS
.ends counter
