* Gated switched-ring oscillator

* ring stage, copied by gdb_ctrl for its delay chains
* A stage holds OUT at VSS while IN is below the inverter threshold and ramps it with the
* starved current once IN crosses it, so a rising edge takes C V_M / I and a falling one a few
* gate delays. VBN is not used; the pin stays so that existing instances remain valid.
.subckt gsro_stage IN OUT RUN RUNB FAST FASTB VBP VBN VDD VSS

* sense the input
XMPA X IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ same inverter as the loop tap
XMNA X IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long for a soft clear, which costs the simulator far fewer iterations

* starved current
* The run and fast switches are PMOS with their gates at VSS, so PJ rests about one PMOS
* threshold above VSS while OUT ramps below it. The sources then stay saturated and their
* drain capacitance stays off OUT for the whole ramp.
XMPF PF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.2 l=2 ad=3.828 as=3.828 pd=26.98 ps=26.98   $ 1.65 bias units, about 8 uA
XMPS PJ VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slow current, about 1/32 of the fast one
XMPT PJ FASTB PF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD VSS RUN PJ VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same size as XMPG, so PJ keeps its level while frozen
XMPG OUT RUNB PJ VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load
* Gate oxide over an inverted channel moves about 4 % over the corners, against 15 to 20 % for
* a small MIM capacitor, and the electrode does not move at all.
XML OUT VDD OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.84 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gsro_stage

.subckt gsro TIN GATE VBP VBN RO VDD VSS

* buffer the controls
XMPR RUN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR RUN GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB TINB TIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB TINB TIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* close the ring through one inversion
XMPL L N3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNL L N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1 L N1 RUN GATE TIN TINB VBP VBN VDD VSS gsro_stage
XS2 N1 N2 RUN GATE TIN TINB VBP VBN VDD VSS gsro_stage
XS3 N2 N3 RUN GATE TIN TINB VBP VBN VDD VSS gsro_stage

* drive RO from the first stage
* RO rises when N1 is cleared, an edge as sharp in the slow phase as in the fast one. Two small
* inverters keep the RO load from pulling on the N1 ramp.
XMPT ST N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT ST N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU SU ST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNU SU ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPO RO SU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 100 ps into the counter and qegen
XMNO RO SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends gsro
