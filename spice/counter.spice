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

* Capture bit. CLR empties the code line, then SETB charges it where QB is low. The clear of
* the counter only turns MPD off, so the set may overlap it.
.subckt counter_capture QB C CLR SETB VDD VSS
XMNC C CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long to cut leakage, C holds a 1 for 1 us
XMPD S QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ charges 10 fF within the set window at ss
XMPS C SETB S VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ next to C so the count never reaches it, long to cut leakage
.ends counter_capture

.subckt counter RO CLK C0 C1 C2 C3 C4 C5 C6 VDD VSS

* delay CLK
* Every long delay below is a weak NMOS discharging a MIM capacitor. Delays set by weak PMOS
* devices grew three times from ff to ss, which the 3 ns to 10 ns window cannot absorb.
XMPD1 CLKSLOW CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND1 CLKSLOW CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, the clear starts 3.4 ns (ff) to 5.1 ns (ss) after CLK
XCD1 CLKSLOW VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XMPD2 CLKLATE CLKSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND2 CLKLATE CLKSLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD3 CLREND CLKLATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND3 CLREND CLKLATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, sets the clear width
XCD3 CLREND VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* clear the code lines from CLKLATE until CLREND falls
XMPC1 CLRB CLKLATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 CLRB CLREND VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong, ends the clear early on the CLREND ramp
XMNC1 CLRB CLKLATE CLRN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC2 CLRN CLREND VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC3 CLR CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives seven clear gates
XMNC3 CLR CLRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set the code lines from the clear until 1.7 ns after it
XMPSH SETHOLD CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ charges XCSH fully within the clear
XMNSH SETHOLD CLRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, holds the set past the clear
XCSH SETHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMPS SETB SETHOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives seven set gates
XMNS SETB SETHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clear the counter from 0.5 ns after the clear of the code lines until the set ends
XMPRD RSTDELAY CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as MPSH
XMNRD RSTDELAY CLRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, leaves the set its window
XCRD RSTDELAY VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XMPR1 RSTP RSTDELAY VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives seven reset gates
XMPR2 RST SETB RSTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as MPR1
XMNR1 RST RSTDELAY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2 RST SETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
XQ0 QB0 C0 CLR SETB VDD VSS counter_capture
XQ1 QB1 C1 CLR SETB VDD VSS counter_capture
XQ2 QB2 C2 CLR SETB VDD VSS counter_capture
XQ3 QB3 C3 CLR SETB VDD VSS counter_capture
XQ4 QB4 C4 CLR SETB VDD VSS counter_capture
XQ5 QB5 C5 CLR SETB VDD VSS counter_capture
XQ6 QB6 C6 CLR SETB VDD VSS counter_capture
.ends counter
