* qegen
.subckt qegen A VDD VSS
.ends qegen
