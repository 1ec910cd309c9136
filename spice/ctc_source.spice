* CTC charging current

* Every current is a whole number of identical w=0.42 l=2 units, 539 fixed plus the GAIN code,
* so code 128 is exactly nominal and one code is 1/667 of it. The units run from a local gate line
* VBL, because a 33 nA unit copied straight from VBP would need a 35 um channel that tracks the bias
* unit by only 10 % over corners.
.subckt ctc_source G0 G1 G2 G3 G4 G5 G6 G7 VBP VBPC OUT VDD VSS

* reference branch: copy of one 5 uA bias unit, cascoded, into a 1:1 NMOS mirror
XMR RD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ as the bias cell's w=8 l=2 units
XMRC RN VBPC RD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode at the bias cell's current density
XMN1 RN RN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 VBL RN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local diode: 152 units with a replica of the output cascode (5 uA at w=8 as 22 uA at w=35.2)
XML XL VBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=152 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLC VBL VBPC XL VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed part: 539 units
XMF CS VBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=539 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DAC: bit i is 2^i units whose gate GUi is VBL when Gi is high and VDD when Gi is low
XMD0 CS GU0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS0 GU0 G0 VBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU0 GU0 G0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 CS GU1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS1 GU1 G1 VBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU1 GU1 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 CS GU2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS2 GU2 G2 VBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 GU2 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 CS GU3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS3 GU3 G3 VBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU3 GU3 G3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4 CS GU4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS4 GU4 G4 VBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU4 GU4 G4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5 CS GU5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS5 GU5 G5 VBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU5 GU5 G5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD6 CS GU6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS6 GU6 G6 VBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU6 GU6 G6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD7 CS GU7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS7 GU7 G7 VBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU7 GU7 G7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output cascode from the bias line VBPC
XMC OUT VBPC CS VDD sky130_fd_pr__pfet_01v8 w=35.2 l=1 ad=10.208 as=10.208 pd=70.98 ps=70.98   $ 22 uA at the bias cascode's density (5 uA per w=8)
.ends ctc_source
