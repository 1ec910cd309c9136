* Gated-delay buffer sequencer

* static gates
.subckt gdb_ctrl_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the NMOS for balanced edges
.ends gdb_ctrl_inv

.subckt gdb_ctrl_nand2 A B Y VDD VSS
XMNA Y A NS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ doubled for the two-high stack
XMNB NS B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends gdb_ctrl_nand2

.subckt gdb_ctrl_nand3 A B C Y VDD VSS
XMNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ tripled for the three-high stack
XMNB N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMNC N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends gdb_ctrl_nand3

.subckt gdb_ctrl_nor3 A B C Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62   $ tripled for the three-high stack
XMPB P2 B P1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPC Y C P2 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends gdb_ctrl_nor3

.subckt gdb_ctrl_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA PS A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ doubled for the two-high stack
XMPB Y B PS VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends gdb_ctrl_nor2

* phase latch
* Set while CLK and both set inputs are high, cleared while CLK is low. The clear wins because
* CLK sits in the set stack, so a late set input can never hold a phase across the clock fall.
.subckt gdb_ctrl_latch S1 S2 CLK Q QB VDD VSS
XMN1 QB S1 N1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1    $ three-high stack must beat the keeper
XMN2 N1 S2 N2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN3 N2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPR QB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ weak keeper, overridden by set and clear
XMPK QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout QB Q VDD VSS gdb_ctrl_inv
.ends gdb_ctrl_latch

* replica delay stage
* The ring stage's current devices and inverter with four times its load, so five stages give
* 2.5 T_H and follow the ring over corners. The ring's mode switches are left out.
.subckt gdb_ctrl_stage IN OUT VBP VBN VDD VSS
XMPS PJ VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ ring's slow source
XMPF PJ VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3.85 l=0.5 ad=1.1165 as=1.1165 pd=8.28 ps=8.28    $ ring's fast source
XMPI OUT IN PJ VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58          $ ring's inverter
XMNI OUT IN NJ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS NJ VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.4 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ ring's slow source
XMNF NJ VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=0.5 ad=1.131 as=1.131 pd=8.38 ps=8.38        $ ring's fast source
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 m=4   $ four ring loads, since the mode switches are left out
.ends gdb_ctrl_stage

.subckt gdb_ctrl CLK OUT1 OUT2 OUT3 QE VBP VBN EN1 RST1 EN2 RST2 EN3 RST3 GATE VDD VSS

* buffer the clock
Xclkb CLK CLKB VDD VSS gdb_ctrl_inv
Xclk CLKB CLKI VDD VSS gdb_ctrl_inv

* playback of the second buffer
Xd2 OUT2 VDD CLKI D2 D2B VDD VSS gdb_ctrl_latch

* reset wait of the second buffer
Xtd1 D2 TD1 VDD VSS gdb_ctrl_slowinv
Xtd2 TD1 TD2 VDD VSS gdb_ctrl_slowinv
Xtd3 TD2 TD3 VDD VSS gdb_ctrl_slowinv
Xtd4 TD3 TD4 VDD VSS gdb_ctrl_slowinv

* end the wait with the phase
* The undelayed phase gates the wait, so the wait drops at the clock fall with no glitch on EN1 and EN3.
Xd2db D2 TD4 D2DB VDD VSS gdb_ctrl_nand2
Xd2d D2DB D2D VDD VSS gdb_ctrl_inv

* playback of the first and third buffers
Xd1 OUT1 D2D CLKI D1 D1B VDD VSS gdb_ctrl_latch
Xd3 OUT3 D2D CLKI D3 D3B VDD VSS gdb_ctrl_latch

* quantization pulse seen, then ended
Xqeb QE QEB VDD VSS gdb_ctrl_inv
Xqs QE D3 CLKI QS QSB VDD VSS gdb_ctrl_latch
Xqd QEB QS CLKI QD QDB VDD VSS gdb_ctrl_latch

* replica chain from the gate release
Xt0_1 D3 T1 VBP VBN VDD VSS gdb_ctrl_stage
Xt0_2 T1 T2 VBP VBN VDD VSS gdb_ctrl_stage
Xt0_3 T2 T3 VBP VBN VDD VSS gdb_ctrl_stage
Xt0_4 T3 T4 VBP VBN VDD VSS gdb_ctrl_stage
Xt0_5 T4 T0B VBP VBN VDD VSS gdb_ctrl_stage
Xt0 T0B T0D VDD VSS gdb_ctrl_inv

* store window of the first and third buffers
Xwin QDB T0D WIN VDD VSS gdb_ctrl_nor2

* gate: high from the clock rise to the third buffer's output
Xgate CLKB D3 GATE VDD VSS gdb_ctrl_nor2

* second buffer: playback, reset pulse, then store of the first buffer's playback
* The raw clock gates the store term, so it drops at the clock fall before the latches clear and
* the enables cannot glitch into the hold.
Xe2a CLKI D2B E2A VDD VSS gdb_ctrl_nand2
Xe2b D2D D1B CLK E2B VDD VSS gdb_ctrl_nand3
Xe2 E2A E2B EN2 VDD VSS gdb_ctrl_nand2
Xr2 D2B D2D RST2 VDD VSS gdb_ctrl_nor2

* first buffer: playback, reset, store
Xk1 D1B WIN K1B VDD VSS gdb_ctrl_nor2
Xe1 D2DB K1B CLKB EN1 VDD VSS gdb_ctrl_nor3
Xr1 D1B QD RST1 VDD VSS gdb_ctrl_nor2

* third buffer: playback, reset, store
Xk3 D3B WIN K3B VDD VSS gdb_ctrl_nor2
Xe3 D2DB K3B CLKB EN3 VDD VSS gdb_ctrl_nor3
Xr3 D3B QD RST3 VDD VSS gdb_ctrl_nor2

* estimate the control wiring
C_GATE GATE VSS 5f
C_EN1 EN1 VSS 3f
C_EN2 EN2 VSS 3f
C_EN3 EN3 VSS 3f
.ends gdb_ctrl

* slow inverter for the reset wait
.subckt gdb_ctrl_slowinv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long channel sets about 0.4 ns a stage
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends gdb_ctrl_slowinv
