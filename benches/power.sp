* ragtimecap supply power at 5 pF
.include spice/ragtimecap.spice
.param vdd=1.8

* supply, reference and clock
VDD VDD 0 PWL(0 0 0.3u {vdd})
IREF 0 IREF 20u
RIREF IREF 0 1meg
CIREF IREF 0 2p
VCLK CLKS 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
RCLK CLKS CLK 50

* electrode and pin
CPIN CX 0 0.5p
RCX CX CXE 200
CCX CXE 0 5p

* trim pins at mid codes
VTRIMH TRIMH 0 {vdd}
VTRIML TRIML 0 0
RG7 TRIMH G7 1k
RO7 TRIMH O7 1k
RG0 TRIML G0 1k
RG1 TRIML G1 1k
RG2 TRIML G2 1k
RG3 TRIML G3 1k
RG4 TRIML G4 1k
RG5 TRIML G5 1k
RG6 TRIML G6 1k
RO0 TRIML O0 1k
RO1 TRIML O1 1k
RO2 TRIML O2 1k
RO3 TRIML O3 1k
RO4 TRIML O4 1k
RO5 TRIML O5 1k
RO6 TRIML O6 1k

* core and code loads
Xdut VDD 0 IREF CLK CX G0 G1 G2 G3 G4 G5 G6 G7 O0 O1 O2 O3 O4 O5 O6 O7 C0 C1 C2 C3 C4 C5 C6 ragtimecap
CL0 C0 0 10f
CL1 C1 0 10f
CL2 C2 0 10f
CL3 C3 0 10f
CL4 C4 0 10f
CL5 C5 0 10f
CL6 C6 0 10f

* average over 40 cycles after 5 settling cycles
* The run starts from rest with uic under a supply ramp, because the operating point takes
* minutes on the frozen ring and dynamic nodes.
.options interp reltol=2e-3 abstol=1e-10 chgtol=1e-15 vntol=1e-4
.save i(VDD)
.tran 0.5n 45.6u uic
.meas tran supply_current avg i(VDD) from=5.5u to=45.5u
.meas tran power_uw param='-supply_current*vdd*1e6'
.end
