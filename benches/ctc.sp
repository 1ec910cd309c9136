* ctc bench probe
.param vdd=1.8
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 20u
XB IREF VBP VBPC VDD VSS bias
.tran 1n 100n
.control
run
meas tran vbp find v(VBP) at=90n
meas tran vbpc find v(VBPC) at=90n
.endc
.end
