* Bias lines
.subckt bias IREF VBP VBPC VDD VSS

* take the reference current
XMNREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 20 uA as four 5 uA NMOS units, long for matching

* mirror into the PMOS line
XMNP VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 10 uA
XMPD NX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ two 5 uA PMOS units (w=8 l=2), about 0.2 V overdrive
XMPDC VBP VBPC NX VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ cascode keeps the diode at the same drain voltage as the copies

* set the cascode gate
XMNC VBPC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 5 uA
XMPC VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=3.38 ps=3.38      $ narrow diode puts VBPC about two overdrives below VBP

* estimate the bias line wiring
C_VBP VBP VSS 50f    $ wire load to the far blocks
C_VBPC VBPC VSS 50f  $ wire load to the far blocks
C_IREF IREF VSS 50f    $ wire load to the far blocks
.ends bias
