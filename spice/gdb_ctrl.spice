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


.subckt gdb_ctrl_aoi22 A B C D Y VDD VSS
XMNA Y A NA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ doubled for the two-high stacks
XMNB NA B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC Y C NC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND NC D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA PM A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPB PM B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPC Y C PM VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD Y D PM VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends gdb_ctrl_aoi22

* slow inverter for the reset pulses
.subckt gdb_ctrl_slowinv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long channel sets about 0.4 ns a stage
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends gdb_ctrl_slowinv

* the ring's tap inverter, which reads a stage ramp
.subckt gdb_ctrl_tap A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gdb_ctrl_tap

* ramp stage
* The ring stage's input inverter, clear and current devices, with the load placed outside so that one
* stage can ramp as long as several. The run switch is left out. The output switch takes the inverted
* input in place of RUNB, so both sources are off while IN is low and the stage draws no current
* while it waits.
.subckt gdb_ctrl_ramp IN OUT VBP VDD VSS

* sense the input
XMPA X IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA X IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ soft clear, as in the ring

* gated current
XMPF PF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.2 l=2 ad=3.828 as=3.828 pd=26.98 ps=26.98   $ the ring's fast source, about 8 uA
XMPS PJ VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ kept, because the ring's fast ramp carries the slow current too
XMPT PJ VSS PF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG OUT X PJ VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gdb_ctrl_ramp

* VBN is not used. The pin stays so that existing instances remain valid.
.subckt gdb_ctrl CLK OUT1 OUT2 OUT3 QE VBP VBN EN1 RST1 EN2 RST2 EN3 RST3 GATE VDD VSS

* buffer the clock
Xclkb CLK CLKB VDD VSS gdb_ctrl_inv
Xclk CLKB CLKI VDD VSS gdb_ctrl_inv

* playback of the second buffer
Xd2 OUT2 VDD CLKI D2 D2B VDD VSS gdb_ctrl_latch

* reset pulse of the second buffer
Xw2a D2 W2A VDD VSS gdb_ctrl_slowinv
Xw2b W2A W2B VDD VSS gdb_ctrl_slowinv
Xw2c W2B W2C VDD VSS gdb_ctrl_slowinv
Xr2b D2 W2C CLKB OUT2 RST2B VDD VSS gdb_ctrl_aoi22
Xr2 RST2B RST2 VDD VSS gdb_ctrl_inv

* rest of the wait in one ramp
* A ramp delays only a rising input and clears at once on a falling one, so it takes the delayed
* phase W2B. Six ring loads make the wait about one ring period longer, so the second buffer's reset
* is over long before its store starts, and the earliest release follows T_H.
Xtd W2B TD VBP VDD VSS gdb_ctrl_ramp
XLTD TD VDD TD VSS sky130_fd_pr__nfet_01v8 w=6 l=0.84 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ six ring-stage loads
Xtdb TD TDB VDD VSS gdb_ctrl_inv

* end the wait with the phase
* The undelayed phase gates the wait, so the wait drops at the clock fall with no glitch on EN1 and EN3.
Xd2d D2B TDB D2D VDD VSS gdb_ctrl_nor2
Xd2db D2D D2DB VDD VSS gdb_ctrl_inv

* playback of the first and third buffers
Xd1 OUT1 D2D CLKI D1 D1B VDD VSS gdb_ctrl_latch
Xd3 OUT3 D2D CLKI D3 D3B VDD VSS gdb_ctrl_latch

* reset pulses of the first and third buffers
* Each pulse is timed from the buffer's own phase latch, which stays set after OUT falls, so the
* falling OUT cannot cut it short. While CLK is low, a buffer whose OUT is high is reset as well,
* which clears a buffer left tripped by start-up or a disturbance.
Xw1a D1 W1A VDD VSS gdb_ctrl_slowinv
Xw1b W1A W1B VDD VSS gdb_ctrl_slowinv
Xw1c W1B W1C VDD VSS gdb_ctrl_slowinv
Xr1b D1 W1C CLKB OUT1 RST1B VDD VSS gdb_ctrl_aoi22
Xr1 RST1B RST1 VDD VSS gdb_ctrl_inv
Xw3a D3 W3A VDD VSS gdb_ctrl_slowinv
Xw3b W3A W3B VDD VSS gdb_ctrl_slowinv
Xw3c W3B W3C VDD VSS gdb_ctrl_slowinv
Xr3b D3 W3C CLKB OUT3 RST3B VDD VSS gdb_ctrl_aoi22
Xr3 RST3B RST3 VDD VSS gdb_ctrl_inv

* gate: high from the clock rise to the third buffer's output
Xgate CLKB D3 GATE VDD VSS gdb_ctrl_nor2

* quantization pulse seen, then ended
Xqeb QE QEB VDD VSS gdb_ctrl_inv
Xqs QE D3 CLKI QS QSB VDD VSS gdb_ctrl_latch
Xqd QEB QS CLKI QD QDB VDD VSS gdb_ctrl_latch

* T_0 from the release in one ramp
* The release is the rise of D3. The load is gate oxide of the ring's channel length, so T_0
* follows the ring's stage delay over the transistor corners, as a MIM load would not.
Xt0r D3 T0 VBP VDD VSS gdb_ctrl_ramp
XLT0 T0 VDD T0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.84 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 20 ring-stage loads, about ten ring-stage ramps

* replica of the ring's RO taps and the detector's flip-flop
Xt0ra T0 T0RA VDD VSS gdb_ctrl_tap
Xt0ro T0RA T0RO VDD VSS gdb_ctrl_inv
Xt0 T0RO D3 CLKI T0D T0DB VDD VSS gdb_ctrl_latch

* store window of the first and third buffers
Xwin QDB T0D WIN VDD VSS gdb_ctrl_nor2

* second buffer: playback, then store of the first buffer's playback
* The raw clock gates the store term, so it drops at the clock fall before the latches clear and
* the enables cannot glitch into the hold.
Xe2a CLKI D2B E2A VDD VSS gdb_ctrl_nand2
Xe2b D2D D1B CLK E2B VDD VSS gdb_ctrl_nand3
Xe2 E2A E2B EN2 VDD VSS gdb_ctrl_nand2

* first buffer: playback, then store
Xk1 D1B WIN K1B VDD VSS gdb_ctrl_nor2
Xe1 D2DB K1B CLKB EN1 VDD VSS gdb_ctrl_nor3

* third buffer: playback, then store
Xk3 D3B WIN K3B VDD VSS gdb_ctrl_nor2
Xe3 D2DB K3B CLKB EN3 VDD VSS gdb_ctrl_nor3

* estimate the control wiring
C_GATE GATE VSS 5f
C_EN1 EN1 VSS 3f
C_EN2 EN2 VSS 3f
C_EN3 EN3 VSS 3f
.ends gdb_ctrl
