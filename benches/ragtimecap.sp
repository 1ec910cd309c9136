* ragtimecap whole circuit
* Run from a folder that holds header.spice (the corner's models, temperature and vdd),
* cells.spice (the block netlists and spice/ragtimecap.spice) and case.spice (the .param
* lines below that differ, any .ic lines, and an .options line for another integration method).
* The benches write these three and read waves.txt.

* run parameters: electrode in pF, trim codes, supply ramp and cycles
.param vdd=1.8 cx=4.5 gain=128 ofs=128 ramp=0.3 cycles=50

* electrode events in us: extra capacitance switched in, and a short to VSS
.param extra=0 extra_on=1000 extra_off=1001 short_on=1000 short_off=1001

* whole-circuit settings
* chgtol 1e-15 C puts the ring's few-fF nodes under truncation-error control; at the default
* 1e-14 C closed capture latches flipped inside unchecked steps. vntol 1e-4 V stops Newton from
* chasing microvolts. The trapezoidal rule takes about a third fewer time points than Gear's rule at
* trtol 10, and on the ring alone it reads T_H within 0.5 % of a 0.1 ns reference where Gear's rule
* reads 2.3 % short. It became usable once the counter's clear stopped leaving floating nodes behind
* a ringing step (doc/failures/counter-clear-trap-ringing.md).
.param step_ns=0.5 reltol=2e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-15 trtol=7

.include header.spice
.include cells.spice

* supply, held from t=0 when ramp is 0
VDD VDD 0 PWL(0 {ramp > 0 ? 0 : vdd} {max(ramp, 0.001)*1e-6} {vdd})

* reference current from the bench
IREF 0 IREF 20u
RIREF IREF 0 1meg
CIREF IREF 0 2p

* clock from 50 Ohm, first rise at 0.5 us
VCLK CLKS 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
RCLK CLKS CLK 50

* electrode behind 200 Ohm, and the pin
CPIN CX 0 0.5p
RCX CX CXE 200
CCX CXE 0 {cx*1e-12 + 1e-18}

* electrode events
VEXTRA EXTRAON 0 PWL(0 0 {extra_on*1e-6} 0 {(extra_on + 0.001)*1e-6} 1 {extra_off*1e-6} 1 {(extra_off + 0.001)*1e-6} 0)
SEXTRA CXE CXX EXTRAON 0 electrode_switch
CEXTRA CXX 0 {extra*1e-12 + 1e-18}
VSHORT SHORTON 0 PWL(0 0 {short_on*1e-6} 0 {(short_on + 0.001)*1e-6} 1 {short_off*1e-6} 1 {(short_off + 0.001)*1e-6} 0)
SSHORT CXE 0 SHORTON 0 electrode_switch
.model electrode_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* trim pins through 1 kOhm, bit k of each code
VG0 G0S 0 {vdd*(floor(gain/1) - 2*floor(gain/2))}
VG1 G1S 0 {vdd*(floor(gain/2) - 2*floor(gain/4))}
VG2 G2S 0 {vdd*(floor(gain/4) - 2*floor(gain/8))}
VG3 G3S 0 {vdd*(floor(gain/8) - 2*floor(gain/16))}
VG4 G4S 0 {vdd*(floor(gain/16) - 2*floor(gain/32))}
VG5 G5S 0 {vdd*(floor(gain/32) - 2*floor(gain/64))}
VG6 G6S 0 {vdd*(floor(gain/64) - 2*floor(gain/128))}
VG7 G7S 0 {vdd*(floor(gain/128) - 2*floor(gain/256))}
VO0 O0S 0 {vdd*(floor(ofs/1) - 2*floor(ofs/2))}
VO1 O1S 0 {vdd*(floor(ofs/2) - 2*floor(ofs/4))}
VO2 O2S 0 {vdd*(floor(ofs/4) - 2*floor(ofs/8))}
VO3 O3S 0 {vdd*(floor(ofs/8) - 2*floor(ofs/16))}
VO4 O4S 0 {vdd*(floor(ofs/16) - 2*floor(ofs/32))}
VO5 O5S 0 {vdd*(floor(ofs/32) - 2*floor(ofs/64))}
VO6 O6S 0 {vdd*(floor(ofs/64) - 2*floor(ofs/128))}
VO7 O7S 0 {vdd*(floor(ofs/128) - 2*floor(ofs/256))}
RG0 G0S G0 1k
RG1 G1S G1 1k
RG2 G2S G2 1k
RG3 G3S G3 1k
RG4 G4S G4 1k
RG5 G5S G5 1k
RG6 G6S G6 1k
RG7 G7S G7 1k
RO0 O0S O0 1k
RO1 O1S O1 1k
RO2 O2S O2 1k
RO3 O3S O3 1k
RO4 O4S O4 1k
RO5 O5S O5 1k
RO6 O6S O6 1k
RO7 O7S O7 1k

* core with 10 fF on every code line
Xdut VDD 0 IREF CLK CX G0 G1 G2 G3 G4 G5 G6 G7 O0 O1 O2 O3 O4 O5 O6 O7 C0 C1 C2 C3 C4 C5 C6 ragtimecap
CL0 C0 0 10f
CL1 C1 0 10f
CL2 C2 0 10f
CL3 C3 0 10f
CL4 C4 0 10f
CL5 C5 0 10f
CL6 C6 0 10f

* start from rest with no operating point, the step capped
.options method=trap reltol={reltol} abstol={abstol} vntol={vntol} chgtol={chgtol} trtol={trtol}
.include case.spice
.tran {step_ns*1e-9} {(cycles + 0.8)*1e-6} uic

.control
save i(vdd) v(clk) v(xdut.tin) v(xdut.gate) v(xdut.qe) v(xdut.ro) v(xdut.out1) v(xdut.out2) v(xdut.out3) v(xdut.rst1) v(xdut.rst2) v(xdut.rst3) v(xdut.en1) v(xdut.en3) v(xdut.xcounter.rst) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata waves.txt i(vdd) v(clk) v(xdut.tin) v(xdut.gate) v(xdut.qe) v(xdut.ro) v(xdut.out1) v(xdut.out2) v(xdut.out3) v(xdut.rst1) v(xdut.rst2) v(xdut.rst3) v(xdut.en1) v(xdut.en3) v(xdut.xcounter.rst) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
.endc
.end
