* Ripple counter with capture register

* Toggle stage for bit 0, which switches on every RO edge
* Channels of 0.3 um keep its edges softer than those of the stages above. With 0.5 um in bits 0
* and 1 the ripple from 63 to 64 took 4.2 ns at ss against 0.9 ns at ff.
.subckt counter_toggle_first CK QB X RST TOP PRE VDD VSS
XMP1 A QB TOP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 X CK A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 X QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slower than the Y discharge, so a new QB cannot cut it short

XMP3 Y CK PRE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 Y X B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ wide, Y is gone before X falls
XMN3 B CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ as MN2
XMNR Y RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, see the clear below

XMP4 QB Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 C CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ at VSS, so C never floats against the RO edge
XMN5 QB Y C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends counter_toggle_first

* Toggle stage for bits 1 to 6
* Every PMOS on a held node has l=0.25, which leaks about 50 pA at ff 85 C against 4 nA at l=0.15.
.subckt counter_toggle CK QB X RST TOP PRE VDD VSS
XMP1 A QB TOP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 X CK A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 X QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slower than the Y discharge

XMP3 Y CK PRE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 Y X B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 B CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR Y RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, see the clear below

XMP4 QB Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 C CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5 QB Y C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends counter_toggle

* Capture bit, a static latch written through a pass gate while LOAD is high
* QB is read at an inverter's gates, because a count bit whose clock input is low floats and would
* share its charge with a pass gate. The weak feedback inverter is never switched, so the latch is
* not formed again when the pass gate closes. A clocked feedback path that closed in the same 0.5 ns
* time step as the input was found in its other state after the step.
.subckt counter_capture QB C LOAD LOADB VDD VSS
XMPD D QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ wide, writes a 1 against MNF and the gate of MNM at ss
XMND D QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass the bit while LOAD is high
XMNT N LOAD D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT N LOADB D VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ as MPD

* hold it
* The gates of MPM and MNM slow N to about one time step at ff. A minimum inverter let N overshoot
* after the write and lose a new 1 in the next step, when the pass gate closed.
XMPM M N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ about 7 fF on N with MNM, see below
XMNM M N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ as MPM
XMPF N M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, the pass gate overrides it
XMNF N M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as MPF

* drive the code line
XMPO C M VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 10 fF of code line and pin
XMNO C M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends counter_capture

* Delay stage, a weak NMOS discharging a gate capacitor, then a restoring inverter
* Gate capacitors rather than MIM capacitors keep the delays with the transistor corner, like the
* ripple they wait for. With MIM the load opened 1.2 times earlier at ss with cap low than at ss.
* Each capacitor holds at least 15 fF, because smaller slow nodes were timed wrongly at 0.5 ns steps.
.subckt counter_delay IN SLOW OUT VDD VSS params: LPD=4 WCP=1 LCP=1
XMPS SLOW IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS SLOW IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={LPD} ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, sets the delay
XMC VSS SLOW VSS VSS sky130_fd_pr__nfet_01v8 w={WCP} l={LCP} ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ gate capacitor
XMPO OUT SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNO OUT SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends counter_delay

.subckt counter RO CLK C0 C1 C2 C3 C4 C5 C6 VDD VSS params: LPD_DONE=1.1

* time the frozen window from the CLK rise
* OPEN follows CLK by 3.2 ns (ff) to 4.9 ns (ss), then CLOSE, CLEAR and DONE follow in turn.
XD1 CLK OPENB OPEN VDD VSS counter_delay LPD=6 WCP=1.65 LCP=1.65
XD2 OPEN CLOSEB CLOSE VDD VSS counter_delay LPD=1.1 WCP=1.4 LCP=1.4
XD3 CLOSE CLEARB CLEAR VDD VSS counter_delay LPD=2.5 WCP=1.5 LCP=1.5
XD4 CLEAR DONEB DONE VDD VSS counter_delay LPD={LPD_DONE} WCP=1.5 LCP=1.5

* load the capture register from OPEN until CLOSE
XMPO1 OPENN OPEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNO1 OPENN OPEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1 LOADP OPENN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ drives fourteen gates through MPL2
XMPL2 LOAD CLOSE LOADP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as MPL1
XMNL1 LOAD OPENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNL2 LOAD CLOSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPL3 LOADB LOAD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives fourteen gates
XMNL3 LOADB LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clear the counter from CLEAR until DONE
* The clear devices on Y are weak (l=1), so that Y is not stiff against a 0.5 ns time step. A stiff
* node rings from step to step under the trapezoidal rule, and a strong clear left the Y nodes that
* float after it 0.8 to 1.1 V high when it let go. PRE cuts the precharge while RST is high, so the
* weak clear need not override it.
XMPO3 CLEARN CLEAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNO3 CLEARN CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR1 RSTP CLEARN VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62   $ drives seven long reset gates
XMPR2 RST DONE RSTP VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62   $ as MPR1
XMNR1 RST CLEARN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2 RST DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPP PRE RST VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ feeds every precharge device
XMNP PRE RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* count rising RO edges
* X of bit k is high only while bits k and k-1 are both 1, so X2, X4 and X6 are all high at
* 126 and 127 only. Then H floats and X0 cannot rise again, which holds bit 0 at 1.
XMPH1 H X2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long to cut leakage into X0 at 127
XMPH2 H X4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as MPH1
XMPH3 H X6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as MPH1
XT0 RO QB0 X0 RST H PRE VDD VSS counter_toggle_first
XT1 QB0 QB1 X1 RST VDD PRE VDD VSS counter_toggle
XT2 QB1 QB2 X2 RST VDD PRE VDD VSS counter_toggle
XT3 QB2 QB3 X3 RST VDD PRE VDD VSS counter_toggle
XT4 QB3 QB4 X4 RST VDD PRE VDD VSS counter_toggle
XT5 QB4 QB5 X5 RST VDD PRE VDD VSS counter_toggle
XT6 QB5 QB6 X6 RST VDD PRE VDD VSS counter_toggle

* capture the count
XQ0 QB0 C0 LOAD LOADB VDD VSS counter_capture
XQ1 QB1 C1 LOAD LOADB VDD VSS counter_capture
XQ2 QB2 C2 LOAD LOADB VDD VSS counter_capture
XQ3 QB3 C3 LOAD LOADB VDD VSS counter_capture
XQ4 QB4 C4 LOAD LOADB VDD VSS counter_capture
XQ5 QB5 C5 LOAD LOADB VDD VSS counter_capture
XQ6 QB6 C6 LOAD LOADB VDD VSS counter_capture
.ends counter
