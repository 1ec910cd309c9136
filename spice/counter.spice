* Ripple counter with capture register

* Toggle stage for bits 0 and 1, which switch most often. The long channels soften every
* edge, which saves simulator iterations on each RO edge; bit 0 still counts a 4 ns RO at ss.
.subckt counter_toggle_slow CK QB X RST TOP VDD VSS
XMP1 A QB TOP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, soft edge and low leakage into X
XMP2 X CK A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, soft edge and low leakage into X
XMN1 X QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slower than the Y discharge, so a new QB cannot cut it short

XMP3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, Y holds for up to 1 us at ff
XMN2 Y X B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ wide, Y is gone before X falls
XMN3 B CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ as MN2
XMNR Y RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ overrides MP3 when CK is low

XMP4 QB Y VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ QB must be high before RST ends at ss
XMN4 C CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ at VSS, so C never floats against the RO edge
XMN5 QB Y C VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends counter_toggle_slow

* toggle stage for bits 2 to 6, shorter to keep the ripple from 63 to 64 short
.subckt counter_toggle CK QB X RST TOP VDD VSS
XMP1 A QB TOP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long to cut leakage into X
XMP2 X CK A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long to cut leakage into X
XMN1 X QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slower than the Y discharge

XMP3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long to cut leakage, Y holds for up to 1 us
XMN2 Y X B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 B CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR Y RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ overrides MP3 when CK is low

XMP4 QB Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ long to cut leakage, QB holds for up to 1 us
XMN4 C CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5 QB Y C VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends counter_toggle

* Capture bit, a static latch open while LOAD is high
* QB is read at an inverter's gates, because a count bit whose clock input is low floats and would
* share its charge with a pass gate. Pass gates rather than clocked inverters keep every internal
* node driven by an inverter.
.subckt counter_capture QB C LOAD LOADB VDD VSS
XMPD D QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND D QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass the bit while LOAD is high
XMNT N LOAD D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT N LOADB D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the code line
XMPM M N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNM M N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPO C M VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 10 fF of code line and pin
XMNO C M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold the bit from the code line while LOAD is low
XMNF N LOADB C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF N LOAD C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends counter_capture

.subckt counter RO CLK C0 C1 C2 C3 C4 C5 C6 VDD VSS

* delay CLK
* Every long delay below is a weak NMOS discharging a MIM capacitor. Delays set by weak PMOS
* devices grew three times from ff to ss, which the 3 ns to 10 ns window cannot absorb.
XMPD1 CLKSLOW CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND1 CLKSLOW CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, the load starts 3.4 ns (ff) to 5.1 ns (ss) after CLK
XCD1 CLKSLOW VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XMPD2 CLKLATE CLKSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND2 CLKLATE CLKSLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD3 LOADEND CLKLATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND3 LOADEND CLKLATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, sets the load width
XCD3 LOADEND VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* load the capture register from CLKLATE until LOADEND falls
XMPC1 LOADB CLKLATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 LOADB LOADEND VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong, ends the load early on the LOADEND ramp
XMNC1 LOADB CLKLATE LOADN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC2 LOADN LOADEND VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC3 LOAD LOADB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives seven load gates
XMNC3 LOAD LOADB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold the reset window open for about 2 ns after the load
XMPRH RSTHOLD LOADB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ charges XCRH fully within the load
XMNRH RSTHOLD LOADB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, sets the reset width
XCRH RSTHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2   $ about 2 ns of reset, so every toggle stage settles before it ends
XMPRB RSTHOLDB RSTHOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNRB RSTHOLDB RSTHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clear the counter once the load has ended
* LOAD itself gates the reset, so the count cannot change before the register has closed.
XMPR1 RSTP LOAD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives seven reset gates
XMPR2 RST RSTHOLDB RSTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as MPR1
XMNR1 RST LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2 RST RSTHOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* count rising RO edges
* X of bit k is high only while bits k and k-1 are both 1, so X2, X4 and X6 are all high at
* 126 and 127 only. Then H floats and X0 cannot rise again, which holds bit 0 at 1.
XMPH1 H X2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long to cut leakage into X0 at 127
XMPH2 H X4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as MPH1
XMPH3 H X6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as MPH1
XT0 RO QB0 X0 RST H VDD VSS counter_toggle_slow
XT1 QB0 QB1 X1 RST VDD VDD VSS counter_toggle_slow
XT2 QB1 QB2 X2 RST VDD VDD VSS counter_toggle
XT3 QB2 QB3 X3 RST VDD VDD VSS counter_toggle
XT4 QB3 QB4 X4 RST VDD VDD VSS counter_toggle
XT5 QB4 QB5 X5 RST VDD VDD VSS counter_toggle
XT6 QB5 QB6 X6 RST VDD VDD VSS counter_toggle

* capture the count
XQ0 QB0 C0 LOAD LOADB VDD VSS counter_capture
XQ1 QB1 C1 LOAD LOADB VDD VSS counter_capture
XQ2 QB2 C2 LOAD LOADB VDD VSS counter_capture
XQ3 QB3 C3 LOAD LOADB VDD VSS counter_capture
XQ4 QB4 C4 LOAD LOADB VDD VSS counter_capture
XQ5 QB5 C5 LOAD LOADB VDD VSS counter_capture
XQ6 QB6 C6 LOAD LOADB VDD VSS counter_capture
.ends counter
