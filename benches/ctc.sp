* ctc: capacitance-to-time converter (ctc_source, ctc_capbank, ctc_comparator) on the bias cell
* T_in = CLK rise to TIN fall (both at vdd/2), first clock cycle after 500 ns of node reset.
* Copy A: 5 pF, mid codes GAIN 128 / OFS 128 -> t5p_ns
* Copy B: 0 pF, mid codes                    -> tin0_ns
* Copy C: 5 pF, slowest codes GAIN 0 / OFS 255 -> tin_slow_ns
.param vdd=1.8
VDD VDD 0 {vdd}
VSS VSS 0 0

* bias: 20 uA reference from a current source with 1 MOhm and 2 pF in parallel
IREF VDD IREF 20u
RREF VDD IREF 1meg
CREF VDD IREF 2p
XB IREF VBP VBPC VDD VSS bias

* clock: 1 MHz, 50 % duty, 1 ns edges, 50 Ohm source; low for the first 500 ns
VCK CKS 0 PULSE(0 {vdd} 500n 1n 1n 499n 1000n)
RCK CKS CLK 50

* trim pin levels
VHI HI 0 {vdd}
VLO LO 0 0

* copy A: 5 pF behind 200 Ohm, 0.5 pF pin capacitance, GAIN 128, OFS 128
XSA LO LO LO LO LO LO LO HI VBP VBPC NA VDD VSS ctc_source
XKA LO LO LO LO LO LO LO HI NA VDD VSS ctc_capbank
XCA NA CLK TA VDD VSS ctc_comparator
CPA NA VSS 0.5p
RXA NA EA 200
CXA EA VSS 5p
CLA TA VSS 20f

* copy B: no electrode (0 pF), GAIN 128, OFS 128
XSB LO LO LO LO LO LO LO HI VBP VBPC NB VDD VSS ctc_source
XKB LO LO LO LO LO LO LO HI NB VDD VSS ctc_capbank
XCB NB CLK TB VDD VSS ctc_comparator
CPB NB VSS 0.5p
CLB TB VSS 20f

* copy C: 5 pF, GAIN 0, OFS 255
XSC LO LO LO LO LO LO LO LO VBP VBPC NC VDD VSS ctc_source
XKC HI HI HI HI HI HI HI HI NC VDD VSS ctc_capbank
XCC NC CLK TC VDD VSS ctc_comparator
CPC NC VSS 0.5p
RXC NC EC 200
CXC EC VSS 5p
CLC TC VSS 20f

* The Schmitt's decision on a slow ramp is fast but tiny in charge: with ngspice's default trtol=7 and
* chgtol=1e-14 the time step does not shrink for it, and T_in comes out up to 15 ns off at a 10 ns step.
* trtol=1 and chgtol=1e-16 with a 2 ns step give T_in within 0.1 ns of a 0.1 ns-step reference.
.options reltol=1e-4 trtol=1 chgtol=1e-16
.tran 0.1n 1.02u 0 2n
.meas tran t5p_s trig v(clk) val={vdd/2} rise=1 targ v(ta) val={vdd/2} fall=1
.meas tran tin0_s trig v(clk) val={vdd/2} rise=1 targ v(tb) val={vdd/2} fall=1
.meas tran tslow_s trig v(clk) val={vdd/2} rise=1 targ v(tc) val={vdd/2} fall=1
.meas tran t5p_ns param='t5p_s*1e9'
.meas tran tin0_ns param='tin0_s*1e9'
.meas tran tin_slow_ns param='tslow_s*1e9'
.end
