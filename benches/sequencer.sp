* Sequencer loop bench: ring, QE pulse, buffers and their sequencer over 20 cycles
.param start_tripped=0

.include spice/bias.spice
.include spice/gsro.spice
.include spice/qegen.spice
.include spice/gdb_group.spice
.include spice/gdb_ctrl.spice

* supply ramp, or full supply from the start for the tripped start
VDD VDD 0 PWL(0 {start_tripped*vdd} 100n {vdd})

* reference current and bias lines
IREF 0 IREF 20u
RIREF IREF 0 1meg
CIREF IREF 0 2p
XB IREF VBP VBPC VDD 0 bias

* clock, 1 MHz from 50 Ohm
VCLK CLKS 0 PULSE(0 {vdd} 500n 1n 1n 499n 1u)
RCLK CLKS CLK 50

* input time from 3 ns after each clock rise, pseudo-random from 80 to 300 ns
VTINN TINN 0 PWL(0 {vdd} 503n {vdd} 503.15n 0 654n 0 654.15n {vdd}
+ 1503n {vdd} 1503.15n 0 1616n 0 1616.15n {vdd} 2503n {vdd} 2503.15n 0 2726n 0 2726.15n {vdd}
+ 3503n {vdd} 3503.15n 0 3599n 0 3599.15n {vdd} 4503n {vdd} 4503.15n 0 4701n 0 4701.15n {vdd}
+ 5503n {vdd} 5503.15n 0 5663n 0 5663.15n {vdd} 6503n {vdd} 6503.15n 0 6596n 0 6596.15n {vdd}
+ 7503n {vdd} 7503.15n 0 7695n 0 7695.15n {vdd} 8503n {vdd} 8503.15n 0 8591n 0 8591.15n {vdd}
+ 9503n {vdd} 9503.15n 0 9678n 0 9678.15n {vdd} 10503n {vdd} 10503.15n 0 10598n 0 10598.15n {vdd}
+ 11503n {vdd} 11503.15n 0 11603n 0 11603.15n {vdd}
+ 12503n {vdd} 12503.15n 0 12676n 0 12676.15n {vdd}
+ 13503n {vdd} 13503.15n 0 13765n 0 13765.15n {vdd}
+ 14503n {vdd} 14503.15n 0 14610n 0 14610.15n {vdd}
+ 15503n {vdd} 15503.15n 0 15632n 0 15632.15n {vdd}
+ 16503n {vdd} 16503.15n 0 16721n 0 16721.15n {vdd}
+ 17503n {vdd} 17503.15n 0 17791n 0 17791.15n {vdd}
+ 18503n {vdd} 18503.15n 0 18710n 0 18710.15n {vdd}
+ 19503n {vdd} 19503.15n 0 19670n 0 19670.15n {vdd})
XMPT TIN TINN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT TIN TINN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* blocks under test
XR TIN GATE VBP IREF RO VDD 0 gsro
XQ GATE RO CLK QE VDD 0 qegen
XG EN1 RST1 OUT1 EN2 RST2 OUT2 EN3 RST3 OUT3 IREF VBPC VDD 0 gdb_group
XS CLK OUT1 OUT2 OUT3 QE VBP IREF EN1 RST1 EN2 RST2 EN3 RST3 GATE VDDS 0 gdb_ctrl

* probe the sequencer's supply
VIS VDD VDDS 0

* wiring between blocks, and the counter on RO
C_CLK CLK 0 40f
C_TIN TIN 0 10f
C_GATE GATE 0 10f
C_RO RO 0 15f
C_QE QE 0 5f
C_VBP VBP 0 30f
C_VBPC VBPC 0 30f
C_IREF IREF 0 30f
C_OUT1 OUT1 0 10f
C_OUT2 OUT2 0 10f
C_OUT3 OUT3 0 10f

* tripped start: every buffer above its trip point with its output high
.ic v(xg.xu1.hold)={start_tripped*vdd} v(xg.xu2.hold)={start_tripped*vdd} v(xg.xu3.hold)={start_tripped*vdd}
+ v(out1)={start_tripped*vdd} v(out2)={start_tripped*vdd} v(out3)={start_tripped*vdd}

.options interp reltol=2e-3 abstol=1e-10 chgtol=1e-15 vntol=1e-4 method=trap trtol=7

.control
save v(vdd) v(clk) v(tin) v(gate) v(ro) v(qe) v(en1) v(en2) v(en3) v(rst1) v(rst2) v(rst3)
+ v(out1) v(out2) v(out3) v(xg.xu1.hold) v(xg.xu2.hold) v(xg.xu3.hold) vis#branch
tran 0.5n 20.5u uic
rusage time tranpoints traniter
meas tran vddv find v(vdd) at=400n
let half = vddv/2

* fast ring period in cycle 18, the longest input time
let tha = -1
let thb = -1
meas tran tha when v(ro)=$&half rise=3 td=17.51u
meas tran thb when v(ro)=$&half rise=23 td=17.51u
let th_ns = (thb - tha)/20*1e9
echo "t_h_ns = $&th_ns"

* mean supply current of the sequencer from cycle 3 on
meas tran ictrl avg i(vis) from=2.495u to=20.495u
let ictrl_ua = ictrl*1e6
echo "i_ctrl_ua = $&ictrl_ua"

* measure each cycle
echo "cycle columns: k tg_ns trel_ns tqm_ns qe_pulses out_high_ns(1-3) rst_ns(1-3) stuck(1-3) hold_before_store_mv(1-3) t0_ns store_ns reset_gap_ns(1-3)"
let k = 1
while k le 20
  let ts = 495n + (k - 1)*1u
  let tcf = ts + 500n
  let tclk = -1
  let tgr = -1
  let tgf = -1
  let tqr = -1
  let tqf = -1
  let tqr2 = 1
  meas tran tclk when v(clk)=$&half rise=1 td=$&ts
  meas tran tgr when v(gate)=$&half rise=1 td=$&ts
  meas tran tgf when v(gate)=$&half fall=1 td=$&tgr
  meas tran tqr when v(qe)=$&half rise=1 td=$&ts
  meas tran tqf when v(qe)=$&half fall=1 td=$&tqr
  * the last cycle has no next pulse to look for
  if k lt 20
    meas tran tqr2 when v(qe)=$&half rise=1 td=$&tqf
  end
  let tg_ns = (tgf - tgr)*1e9
  let trel_ns = (tgf - tclk)*1e9
  let tqm_ns = (tqf - tqr)*1e9
  let pulses = 1 + (tqr2 lt tcf)

  * store window of the first buffer
  let ts1 = -1
  let tw1 = -1
  meas tran ts1 when v(en1)=$&half rise=2 td=$&ts
  meas tran tw1 when v(en1)=$&half fall=2 td=$&ts
  let t0_ns = (tw1 - tgf)*1e9
  let store_ns = (tw1 - ts1)*1e9

  * each buffer's output against its reset
  * Pulse widths are taken as integrals, because the output grid is as coarse as the pulses.
  foreach unit 1 2 3
    let trr = -1
    let trf = -1
    let tst = -1
    let outi = -1
    let rsti = -1
    let late = 2
    let res = -1
    meas tran trr when v(rst{$unit})=$&half rise=1 td=$&ts
    meas tran trf when v(rst{$unit})=$&half fall=1 td=$&ts
    meas tran tst when v(en{$unit})=$&half rise=2 td=$&ts
    meas tran outi integ v(out{$unit}) from=$&ts to=$&tcf
    meas tran rsti integ v(rst{$unit}) from=$&ts to=$&tcf
    let tlate = trf + 0.5n
    meas tran late max v(out{$unit}) from=$&tlate to=$&tcf
    let tend = tst - 0.6n
    meas tran res find v(xg.xu{$unit}.hold) at=$&tend
    let outhigh{$unit} = outi/vddv*1e9
    let rstw{$unit} = rsti/vddv*1e9
    let stuck{$unit} = (trr lt ts) | (trf lt trr) | (late gt half)
    let resmv{$unit} = res*1000
    let gap{$unit} = (tst - trf)*1e9
  end
  echo "cycle $&k $&tg_ns $&trel_ns $&tqm_ns $&pulses $&outhigh1 $&outhigh2 $&outhigh3 $&rstw1 $&rstw2 $&rstw3 $&stuck1 $&stuck2 $&stuck3 $&resmv1 $&resmv2 $&resmv3 $&t0_ns $&store_ns $&gap1 $&gap2 $&gap3"
  let k = k + 1
end
.endc
.end
