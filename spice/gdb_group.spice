* Gated-delay buffer group

.subckt gdb_group_unit EN RST OUT IREF VBPC VDD VSS

* mirror IREF into a gate line of its own
* Only this buffer's own switching then moves its source's gate, and it does so alike in the store
* and in the playback. On a line shared by the three buffers, the second buffer's store began with
* the playbacks of the first and third, and the larger kick lowered their playback current by a few
* percent against the store, which showed as a loop gain of about 1.05.
XMNB VB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 5 uA, one quarter of the IREF diode
XMPB NB VB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ one 5 uA bias unit
XMPBC VB VBPC NB VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode as in the bias cell
XDEC VDD VB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ about 2 pF of gate keeps the kick of a start small and slow

* gate the cascode source
* The switch sits between mirror and cascode, where the swing is small, so
* its charge and the cascode's stay out of HOLD as far as possible.
XMSRC SRC VB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ about 12 uA; l=1 as in the ring, small gate charge into VB
XMSW CAS ENB SRC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum switch, little channel charge
XMCAS HOLD VBPC CAS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ short cascode, little channel charge to drain into HOLD

* hold and reset
* HOLD is the one node here that floats, by design: it keeps the stored time on its MIM capacitor
* from the store to the playback, so no keeper may touch it.
XCHOLD HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5   $ 186 fF sets T_off to 12.5 ns at tt; bottom plate on VSS, so no plate parasitic
XMRST HOLD RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clears HOLD well inside a 2 ns reset at ss

* drive the switch
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sense the threshold
* The pull-down conducts only while EN or OUT is high. A held level near the
* threshold then draws no current, and a store that ends past the threshold
* trips as soon as the buffer is woken.
XMTHP TRIP HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 4x minimum area halves the threshold spread
XMTHE TRIP ENX NTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ enable above the input, so the input source stays on VSS
XMTHN NTH HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches the PMOS area

* enable while EN or OUT is high
XMENAP ENX ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMENBP ENX OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMENAN ENX ENB NENA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMENBN NENA OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* buffer the output
XMB1P MID TRIP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB1N MID TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB2P OUTB MID VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB2N OUTB MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3P OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives 10 fF of logic
XMB3N OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gdb_group_unit

.subckt gdb_group EN1 RST1 OUT1 EN2 RST2 OUT2 EN3 RST3 OUT3 IREF VBPC VDD VSS

* place three matched buffers
XU1 EN1 RST1 OUT1 IREF VBPC VDD VSS gdb_group_unit
XU2 EN2 RST2 OUT2 IREF VBPC VDD VSS gdb_group_unit
XU3 EN3 RST3 OUT3 IREF VBPC VDD VSS gdb_group_unit
.ends gdb_group
