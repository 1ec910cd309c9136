* gsro block bench: ring, QE pulse and counter over two clock cycles
.param vdd=1.8

.include spice/bias.spice
.include spice/gsro.spice
.include spice/qegen.spice
.include spice/counter.spice

* supplies, one per block for the current figures
VDDB VDDB 0 {vdd}
VDDR VDDR 0 {vdd}
VDDQ VDDQ 0 {vdd}
VDDC VDDC 0 {vdd}
VDDX VDDX 0 {vdd}

* reference current and bias lines
IREF 0 IREF 20u
RREF IREF 0 1meg
CREF IREF 0 2p
XB IREF VBP VBPC VDDB 0 bias

* clock, 1 MHz from 50 Ohm
VCLK CLKS 0 PULSE(0 {vdd} 5n 1n 1n 499n 1000n)
RCLK CLKS CLK 50

* Drive GATE and TIN as inverted bench waveforms through kit inverters.
* Cycle 1 is a normal cycle. Cycle 2 stays fast until 1900 ns, so the count saturates,
* and freezes the ring under test a second time (1100 to 1120 ns) for the phase check.
VGATEN GATEN 0 PWL(0 0 20.5n 0 20.65n {vdd} 1005.5n {vdd} 1005.65n 0 1020.5n 0 1020.65n {vdd}
+ 1100n {vdd} 1100.15n 0 1120n 0 1120.15n {vdd} 2005.5n {vdd} 2005.65n 0 2020.5n 0 2020.65n {vdd})
VGATERN GATERN 0 PWL(0 0 20.5n 0 20.65n {vdd} 1005.5n {vdd} 1005.65n 0 1020.5n 0 1020.65n {vdd}
+ 2005.5n {vdd} 2005.65n 0 2020.5n 0 2020.65n {vdd})
VTINN TINN 0 PWL(0 {vdd} 7n {vdd} 7.15n 0 200n 0 200.15n {vdd}
+ 1007n {vdd} 1007.15n 0 1900n 0 1900.15n {vdd} 2007n {vdd} 2007.15n 0)
XMPG GATE GATEN VDDX VDDX sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNG GATE GATEN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPGR GATER GATERN VDDX VDDX sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGR GATER GATERN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT TIN TINN VDDX VDDX sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT TIN TINN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* blocks under test
XR TIN GATE VBP IREF RO VDDR 0 gsro
XQ GATE RO CLK QE VDDQ 0 qegen
XC RO CLK C0 C1 C2 C3 C4 C5 C6 VDDC 0 counter

* reference ring without the second freeze
XREF TIN GATER VBP IREF ROREF VDDX 0 gsro

* start both rings from the same defined frozen state
.ic v(xr.n1)=1.8 v(xr.n2)=0 v(xr.n3)=1.8 v(xref.n1)=1.8 v(xref.n2)=0 v(xref.n3)=1.8

* loads
C_RO RO 0 5f
C_ROREF ROREF 0 15f
C_QE QE 0 10f
C_C0 C0 0 10f
C_C1 C1 0 10f
C_C2 C2 0 10f
C_C3 C3 0 10f
C_C4 C4 0 10f
C_C5 C5 0 10f
C_C6 C6 0 10f

* Use the project's whole-circuit tolerances; interp is left out so that the edge measures use
* the simulator's own time points.
.options reltol=2e-3 abstol=1e-10 chgtol=1e-15 vntol=1e-4 method=trap trtol=7

.control
save v(ro) v(roref) v(gate) v(qe) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(xc.qb0) v(xc.qb1) v(xc.qb2) v(xc.qb3) v(xc.qb4) v(xc.qb5) v(xc.qb6) i(vddr) i(vddq) i(vddc)
tran 0.2n 2045n 0 0.5n
rusage time tranpoints traniter

* preset every figure so that a failed measure shows
let th = -1
let tl = -1
let qew = -1
let trel = -1
let t2 = -1
let wg = -1
let td0 = -1
let tr0 = -1
let td1 = -1
let tr1 = -1
let code = -1
let code_sat = -1
let count_reset = -1
let ir = 1
let iq = 1
let ic = 1

* ring periods
meas tran th trig v(ro) val=0.9 rise=1 td=60n targ v(ro) val=0.9 rise=21 td=60n
meas tran tl trig v(ro) val=0.9 rise=1 td=300n targ v(ro) val=0.9 rise=3 td=300n
let t_h_ns = th/20*1e9
let t_l_ns = tl/2*1e9
let t_ratio = tl/2/(th/20)

* QE against the release and the second ring rise
meas tran qew trig v(qe) val=0.9 rise=1 td=10n targ v(qe) val=0.9 fall=1 td=10n
meas tran trel when v(gate)=0.9 fall=1 td=10n
meas tran t2 when v(ro)=0.9 rise=2 td=$&trel
let qe_ns = qew*1e9
let tqm_ns = (t2 - trel)*1e9
let qe_err_ps = (qew - (t2 - trel))*1e12

* phase across the second freeze, against the reference ring
meas tran wg trig v(gate) val=0.9 rise=1 td=1050n targ v(gate) val=0.9 fall=1 td=1050n
meas tran td0 when v(ro)=0.9 rise=1 td=1080n
meas tran tr0 when v(roref)=0.9 rise=1 td=1080n
meas tran td1 when v(ro)=0.9 rise=1 td=1200n
let tfrom = td1 - wg - th/40
meas tran tr1 when v(roref)=0.9 rise=1 td=$&tfrom
let freeze_jump_pct = ((td1 - tr1 - wg) - (td0 - tr0))/(th/20)*100

* captured codes and the cleared counter
let codev = (v(c0) gt 0.9) + 2*(v(c1) gt 0.9) + 4*(v(c2) gt 0.9) + 8*(v(c3) gt 0.9) + 16*(v(c4) gt 0.9) + 32*(v(c5) gt 0.9) + 64*(v(c6) gt 0.9)
let countv = (v(xc.qb0) lt 0.9) + 2*(v(xc.qb1) lt 0.9) + 4*(v(xc.qb2) lt 0.9) + 8*(v(xc.qb3) lt 0.9) + 16*(v(xc.qb4) lt 0.9) + 32*(v(xc.qb5) lt 0.9) + 64*(v(xc.qb6) lt 0.9)
meas tran code find codev at=1500n
meas tran code_sat find codev at=2040n
meas tran count_reset find countv at=2018n

* mean supply currents over cycle 1
meas tran ir avg i(vddr) from=5n to=1005n
meas tran iq avg i(vddq) from=5n to=1005n
meas tran ic avg i(vddc) from=5n to=1005n
let i_gsro_ua = -ir*1e6
let i_qegen_ua = -iq*1e6
let i_counter_ua = -ic*1e6

echo "t_h_ns = $&t_h_ns"
echo "t_l_ns = $&t_l_ns"
echo "t_ratio = $&t_ratio"
echo "code = $&code"
echo "code_sat = $&code_sat"
echo "count_reset = $&count_reset"
echo "freeze_jump_pct = $&freeze_jump_pct"
echo "qe_ns = $&qe_ns"
echo "tqm_ns = $&tqm_ns"
echo "qe_err_ps = $&qe_err_ps"
echo "i_gsro_ua = $&i_gsro_ua"
echo "i_qegen_ua = $&i_qegen_ua"
echo "i_counter_ua = $&i_counter_ua"
.endc
.end
