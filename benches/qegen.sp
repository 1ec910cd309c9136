* QE pulse bench: second-edge detector alone, ring edges from a source
.param th={5n*vdd/1.8}

.include spice/qegen.spice

VDD VDD 0 {vdd}

* clock, gate and ring sources
* Each 50 ns cycle holds the ring frozen low (cycles 1 to 9) or high (cycles 10 to 18) under
* GATE, then starts it with its first edge a fraction -0.03, 0.01, 0.03, 0.1, 0.3, 0.5, 0.7, 0.9
* or 0.99 of a half period after the release. The sources are inverted by the drivers below.
VCLKS CLKS 0 PWL(
+ 0 {vdd} 2n {vdd} 2.05n 0 35n 0 35.05n {vdd} 52n {vdd}
+ 52.05n 0 85n 0 85.05n {vdd} 102n {vdd} 102.05n 0 135n 0
+ 135.05n {vdd} 152n {vdd} 152.05n 0 185n 0 185.05n {vdd} 202n {vdd}
+ 202.05n 0 235n 0 235.05n {vdd} 252n {vdd} 252.05n 0 285n 0
+ 285.05n {vdd} 302n {vdd} 302.05n 0 335n 0 335.05n {vdd} 352n {vdd}
+ 352.05n 0 385n 0 385.05n {vdd} 402n {vdd} 402.05n 0 435n 0
+ 435.05n {vdd} 452n {vdd} 452.05n 0 485n 0 485.05n {vdd} 502n {vdd}
+ 502.05n 0 535n 0 535.05n {vdd} 552n {vdd} 552.05n 0 585n 0
+ 585.05n {vdd} 602n {vdd} 602.05n 0 635n 0 635.05n {vdd} 652n {vdd}
+ 652.05n 0 685n 0 685.05n {vdd} 702n {vdd} 702.05n 0 735n 0
+ 735.05n {vdd} 752n {vdd} 752.05n 0 785n 0 785.05n {vdd} 802n {vdd}
+ 802.05n 0 835n 0 835.05n {vdd} 852n {vdd} 852.05n 0 885n 0
+ 885.05n {vdd})
VGATES GATES 0 PWL(
+ 0 0 12n 0 12.05n {vdd} 54n {vdd} 54.05n 0 62n 0
+ 62.05n {vdd} 104n {vdd} 104.05n 0 112n 0 112.05n {vdd} 154n {vdd}
+ 154.05n 0 162n 0 162.05n {vdd} 204n {vdd} 204.05n 0 212n 0
+ 212.05n {vdd} 254n {vdd} 254.05n 0 262n 0 262.05n {vdd} 304n {vdd}
+ 304.05n 0 312n 0 312.05n {vdd} 354n {vdd} 354.05n 0 362n 0
+ 362.05n {vdd} 404n {vdd} 404.05n 0 412n 0 412.05n {vdd} 454n {vdd}
+ 454.05n 0 462n 0 462.05n {vdd} 504n {vdd} 504.05n 0 512n 0
+ 512.05n {vdd} 554n {vdd} 554.05n 0 562n 0 562.05n {vdd} 604n {vdd}
+ 604.05n 0 612n 0 612.05n {vdd} 654n {vdd} 654.05n 0 662n 0
+ 662.05n {vdd} 704n {vdd} 704.05n 0 712n 0 712.05n {vdd} 754n {vdd}
+ 754.05n 0 762n 0 762.05n {vdd} 804n {vdd} 804.05n 0 812n 0
+ 812.05n {vdd} 854n {vdd} 854.05n 0 862n 0 862.05n {vdd})
VROS ROS 0 PWL(
+ 0 {vdd} {12n-0.015*th} {vdd} {12.05n-0.015*th} 0 {12n+0.485*th} 0 {12.05n+0.485*th} {vdd} {12n+0.985*th} {vdd}
+ {12.05n+0.985*th} 0 {12n+1.485*th} 0 {12.05n+1.485*th} {vdd} {12n+1.985*th} {vdd} {12.05n+1.985*th} 0 {12n+2.485*th} 0
+ {12.05n+2.485*th} {vdd} {12n+2.985*th} {vdd} {12.05n+2.985*th} 0 42n 0 42.05n {vdd} {62n+0.005*th} {vdd}
+ {62.05n+0.005*th} 0 {62n+0.505*th} 0 {62.05n+0.505*th} {vdd} {62n+1.005*th} {vdd} {62.05n+1.005*th} 0 {62n+1.505*th} 0
+ {62.05n+1.505*th} {vdd} {62n+2.005*th} {vdd} {62.05n+2.005*th} 0 {62n+2.505*th} 0 {62.05n+2.505*th} {vdd} {62n+3.005*th} {vdd}
+ {62.05n+3.005*th} 0 92n 0 92.05n {vdd} {112n+0.015*th} {vdd} {112.05n+0.015*th} 0 {112n+0.515*th} 0
+ {112.05n+0.515*th} {vdd} {112n+1.015*th} {vdd} {112.05n+1.015*th} 0 {112n+1.515*th} 0 {112.05n+1.515*th} {vdd} {112n+2.015*th} {vdd}
+ {112.05n+2.015*th} 0 {112n+2.515*th} 0 {112.05n+2.515*th} {vdd} {112n+3.015*th} {vdd} {112.05n+3.015*th} 0 142n 0
+ 142.05n {vdd} {162n+0.05*th} {vdd} {162.05n+0.05*th} 0 {162n+0.55*th} 0 {162.05n+0.55*th} {vdd} {162n+1.05*th} {vdd}
+ {162.05n+1.05*th} 0 {162n+1.55*th} 0 {162.05n+1.55*th} {vdd} {162n+2.05*th} {vdd} {162.05n+2.05*th} 0 {162n+2.55*th} 0
+ {162.05n+2.55*th} {vdd} {162n+3.05*th} {vdd} {162.05n+3.05*th} 0 192n 0 192.05n {vdd} {212n+0.15*th} {vdd}
+ {212.05n+0.15*th} 0 {212n+0.65*th} 0 {212.05n+0.65*th} {vdd} {212n+1.15*th} {vdd} {212.05n+1.15*th} 0 {212n+1.65*th} 0
+ {212.05n+1.65*th} {vdd} {212n+2.15*th} {vdd} {212.05n+2.15*th} 0 {212n+2.65*th} 0 {212.05n+2.65*th} {vdd} {212n+3.15*th} {vdd}
+ {212.05n+3.15*th} 0 242n 0 242.05n {vdd} {262n+0.25*th} {vdd} {262.05n+0.25*th} 0 {262n+0.75*th} 0
+ {262.05n+0.75*th} {vdd} {262n+1.25*th} {vdd} {262.05n+1.25*th} 0 {262n+1.75*th} 0 {262.05n+1.75*th} {vdd} {262n+2.25*th} {vdd}
+ {262.05n+2.25*th} 0 {262n+2.75*th} 0 {262.05n+2.75*th} {vdd} {262n+3.25*th} {vdd} {262.05n+3.25*th} 0 292n 0
+ 292.05n {vdd} {312n+0.35*th} {vdd} {312.05n+0.35*th} 0 {312n+0.85*th} 0 {312.05n+0.85*th} {vdd} {312n+1.35*th} {vdd}
+ {312.05n+1.35*th} 0 {312n+1.85*th} 0 {312.05n+1.85*th} {vdd} {312n+2.35*th} {vdd} {312.05n+2.35*th} 0 {312n+2.85*th} 0
+ {312.05n+2.85*th} {vdd} {312n+3.35*th} {vdd} {312.05n+3.35*th} 0 342n 0 342.05n {vdd} {362n+0.45*th} {vdd}
+ {362.05n+0.45*th} 0 {362n+0.95*th} 0 {362.05n+0.95*th} {vdd} {362n+1.45*th} {vdd} {362.05n+1.45*th} 0 {362n+1.95*th} 0
+ {362.05n+1.95*th} {vdd} {362n+2.45*th} {vdd} {362.05n+2.45*th} 0 {362n+2.95*th} 0 {362.05n+2.95*th} {vdd} {362n+3.45*th} {vdd}
+ {362.05n+3.45*th} 0 392n 0 392.05n {vdd} {412n+0.495*th} {vdd} {412.05n+0.495*th} 0 {412n+0.995*th} 0
+ {412.05n+0.995*th} {vdd} {412n+1.495*th} {vdd} {412.05n+1.495*th} 0 {412n+1.995*th} 0 {412.05n+1.995*th} {vdd} {412n+2.495*th} {vdd}
+ {412.05n+2.495*th} 0 {412n+2.995*th} 0 {412.05n+2.995*th} {vdd} {412n+3.495*th} {vdd} {412.05n+3.495*th} 0 {462n-0.015*th} 0
+ {462.05n-0.015*th} {vdd} {462n+0.485*th} {vdd} {462.05n+0.485*th} 0 {462n+0.985*th} 0 {462.05n+0.985*th} {vdd} {462n+1.485*th} {vdd}
+ {462.05n+1.485*th} 0 {462n+1.985*th} 0 {462.05n+1.985*th} {vdd} {462n+2.485*th} {vdd} {462.05n+2.485*th} 0 {462n+2.985*th} 0
+ {462.05n+2.985*th} {vdd} 492n {vdd} 492.05n 0 {512n+0.005*th} 0 {512.05n+0.005*th} {vdd} {512n+0.505*th} {vdd}
+ {512.05n+0.505*th} 0 {512n+1.005*th} 0 {512.05n+1.005*th} {vdd} {512n+1.505*th} {vdd} {512.05n+1.505*th} 0 {512n+2.005*th} 0
+ {512.05n+2.005*th} {vdd} {512n+2.505*th} {vdd} {512.05n+2.505*th} 0 {512n+3.005*th} 0 {512.05n+3.005*th} {vdd} 542n {vdd}
+ 542.05n 0 {562n+0.015*th} 0 {562.05n+0.015*th} {vdd} {562n+0.515*th} {vdd} {562.05n+0.515*th} 0 {562n+1.015*th} 0
+ {562.05n+1.015*th} {vdd} {562n+1.515*th} {vdd} {562.05n+1.515*th} 0 {562n+2.015*th} 0 {562.05n+2.015*th} {vdd} {562n+2.515*th} {vdd}
+ {562.05n+2.515*th} 0 {562n+3.015*th} 0 {562.05n+3.015*th} {vdd} 592n {vdd} 592.05n 0 {612n+0.05*th} 0
+ {612.05n+0.05*th} {vdd} {612n+0.55*th} {vdd} {612.05n+0.55*th} 0 {612n+1.05*th} 0 {612.05n+1.05*th} {vdd} {612n+1.55*th} {vdd}
+ {612.05n+1.55*th} 0 {612n+2.05*th} 0 {612.05n+2.05*th} {vdd} {612n+2.55*th} {vdd} {612.05n+2.55*th} 0 {612n+3.05*th} 0
+ {612.05n+3.05*th} {vdd} 642n {vdd} 642.05n 0 {662n+0.15*th} 0 {662.05n+0.15*th} {vdd} {662n+0.65*th} {vdd}
+ {662.05n+0.65*th} 0 {662n+1.15*th} 0 {662.05n+1.15*th} {vdd} {662n+1.65*th} {vdd} {662.05n+1.65*th} 0 {662n+2.15*th} 0
+ {662.05n+2.15*th} {vdd} {662n+2.65*th} {vdd} {662.05n+2.65*th} 0 {662n+3.15*th} 0 {662.05n+3.15*th} {vdd} 692n {vdd}
+ 692.05n 0 {712n+0.25*th} 0 {712.05n+0.25*th} {vdd} {712n+0.75*th} {vdd} {712.05n+0.75*th} 0 {712n+1.25*th} 0
+ {712.05n+1.25*th} {vdd} {712n+1.75*th} {vdd} {712.05n+1.75*th} 0 {712n+2.25*th} 0 {712.05n+2.25*th} {vdd} {712n+2.75*th} {vdd}
+ {712.05n+2.75*th} 0 {712n+3.25*th} 0 {712.05n+3.25*th} {vdd} 742n {vdd} 742.05n 0 {762n+0.35*th} 0
+ {762.05n+0.35*th} {vdd} {762n+0.85*th} {vdd} {762.05n+0.85*th} 0 {762n+1.35*th} 0 {762.05n+1.35*th} {vdd} {762n+1.85*th} {vdd}
+ {762.05n+1.85*th} 0 {762n+2.35*th} 0 {762.05n+2.35*th} {vdd} {762n+2.85*th} {vdd} {762.05n+2.85*th} 0 {762n+3.35*th} 0
+ {762.05n+3.35*th} {vdd} 792n {vdd} 792.05n 0 {812n+0.45*th} 0 {812.05n+0.45*th} {vdd} {812n+0.95*th} {vdd}
+ {812.05n+0.95*th} 0 {812n+1.45*th} 0 {812.05n+1.45*th} {vdd} {812n+1.95*th} {vdd} {812.05n+1.95*th} 0 {812n+2.45*th} 0
+ {812.05n+2.45*th} {vdd} {812n+2.95*th} {vdd} {812.05n+2.95*th} 0 {812n+3.45*th} 0 {812.05n+3.45*th} {vdd} 842n {vdd}
+ 842.05n 0 {862n+0.495*th} 0 {862.05n+0.495*th} {vdd} {862n+0.995*th} {vdd} {862.05n+0.995*th} 0 {862n+1.495*th} 0
+ {862.05n+1.495*th} {vdd} {862n+1.995*th} {vdd} {862.05n+1.995*th} 0 {862n+2.495*th} 0 {862.05n+2.495*th} {vdd} {862n+2.995*th} {vdd}
+ {862.05n+2.995*th} 0 {862n+3.495*th} 0 {862.05n+3.495*th} {vdd})

* drivers with real edges
XMPC CLK CLKS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC CLK CLKS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG GATE GATES VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNG GATE GATES 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR RO ROS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR RO ROS 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* block under test
XQ GATE RO CLK QE VDD 0 qegen

* wiring and the QE load in gdb_ctrl
C_CLK CLK 0 40f
C_GATE GATE 0 10f
C_RO RO 0 15f
C_QE QE 0 5f
XMPL1 QEB QE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL1 QEB QE 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL2 QEX QE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL2 QEX QE 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.options reltol=2e-3 abstol=1e-10 chgtol=1e-15 vntol=1e-4 method=trap trtol=7

.control
save v(vdd) v(clk) v(gate) v(ro) v(qe)
tran 0.5n 900n
rusage all
meas tran vddv find v(vdd) at=1n
let half = vddv/2
let th = 5e-9*vddv/1.8
echo "t_h_ns = $&th"

* measure each cycle against the release
echo "cycle columns: k frozen_high first_rise_ns second_rise_th qe_th d_ns qe_delay_ns pulses"
let least = 100
let most = -100
let bad = 0
let k = 1
while k le 18
  let ts = (k - 1)*50n + 5n
  let te = ts + 40n
  let tgf = -1
  let tr1 = -1
  let tr2 = -1
  let tqr = -1
  let tqf = -1
  let tqr2 = 1
  meas tran tgf when v(gate)=$&half fall=1 td=$&ts
  meas tran tr1 when v(ro)=$&half rise=1 td=$&ts
  meas tran tr2 when v(ro)=$&half rise=2 td=$&ts
  meas tran tqr when v(qe)=$&half rise=1 td=$&ts
  meas tran tqf when v(qe)=$&half fall=1 td=$&tqr
  if k lt 18
    meas tran tqr2 when v(qe)=$&half rise=1 td=$&tqf
  end
  let level = k gt 9
  let first_ns = (tr1 - tgf)*1e9
  let second_th = (tr2 - tgf)/th
  let qe_th = (tqf - tqr)/th
  let d_ns = (tqf - tr2)*1e9
  let delay_ns = (tqr - tgf)*1e9
  let pulses = 1 + (tqr2 gt tqf)*(tqr2 lt te)
  if (tgf lt ts) | (tr2 lt ts) | (tqr lt ts) | (tqf lt tqr)
    let bad = bad + 1
  end
  if qe_th lt least
    let least = qe_th
  end
  if qe_th gt most
    let most = qe_th
  end
  echo "cycle $&k $&level $&first_ns $&second_th $&qe_th $&d_ns $&delay_ns $&pulses"
  let k = k + 1
end
let span = most - least
echo "qe_least_th = $&least"
echo "qe_span_th = $&span"
echo "failed_measures = $&bad"
.endc
.end
