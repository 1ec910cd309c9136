* Gated switched-ring oscillator

* ring stage, also used by the T_0 replica chain
.subckt gsro_stage IN OUT RUN RUNB FAST FASTB VBP VBN VDD VSS

* pull up through the starved sources
* While frozen, the source current is steered off the ring into VSS, so the source
* and gate charge of the current devices stays where it was.
XMPS PJ VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slow current, about 1/32 of the fast one (narrow PMOS runs strong)
XMPF PF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3.85 l=0.5 ad=1.1165 as=1.1165 pd=8.28 ps=8.28   $ adds 31 slow currents
XMPT PJ FASTB PF VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ drain side, so the fast source never degenerates
XMPD VSS RUN PJ VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ takes the source current while frozen
XMPG PK RUNB PJ VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPI OUT IN PK VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ long for stage gain, wide to stay a switch

* pull down through the starved sources
XMNS NJ VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.4 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ slow current, about 1/32 of the fast one
XMNF NF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=0.5 ad=1.131 as=1.131 pd=8.38 ps=8.38   $ adds 31 slow currents
XMNT NJ FAST NF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drain side, as MPT
XMND VDD RUNB NJ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ takes the source current while frozen
XMNG NK RUN NJ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI OUT IN NK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ long for stage gain

XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0   $ sets T_H, keeps the switch-node charge small against OUT
.ends gsro_stage

.subckt gsro TIN GATE VBP VBN RO VDD VSS

* buffer the controls
XMPR RUN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR RUN GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB TINB TIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB TINB TIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* close the ring
XS1 N3 N1 RUN GATE TIN TINB VBP VBN VDD VSS gsro_stage
XS2 N1 N2 RUN GATE TIN TINB VBP VBN VDD VSS gsro_stage
XS3 N2 N3 RUN GATE TIN TINB VBP VBN VDD VSS gsro_stage

* square up N3 with a Schmitt trigger
XMP1 SP N3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 ST N3 SP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 SP ST VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 SN N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 ST N3 SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 SN ST VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive RO
XMPO RO ST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 100 ps into the counter and qegen
XMNO RO ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends gsro
