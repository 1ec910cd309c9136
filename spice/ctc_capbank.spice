* Offset trim capacitor bank

* Bit i is 2^i unit cells of 1.6 um square with 2^i unit switches, so the bit weights are exact.
* The switches are l=0.5 because l=0.15 leaks enough at ff 85 C to keep a third of an off cell's
* capacitance on the node.
* The bottom plates B0 to B7 of bits that are off float, by design, on their own MIM capacitors.
* Tying them off would turn the bit on.
.subckt ctc_capbank O0 O1 O2 O3 O4 O5 O6 O7 TOP VDD VSS

* bits of 2^i unit cells
XC0 TOP B0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6   $ unit cell, about 6 fF
CB0 B0 VSS 0.35f   $ bottom plate and strap estimate per cell
XS0 B0 O0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ RC near 30 ps with one cell
XC1 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=2
CB1 B1 VSS 0.7f
XS1 B1 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=4
CB2 B2 VSS 1.4f
XS2 B2 O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3 TOP B3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
CB3 B3 VSS 2.8f
XS3 B3 O3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=16
CB4 B4 VSS 5.6f
XS4 B4 O4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=32
CB5 B5 VSS 11.2f
XS5 B5 O5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC6 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=64
CB6 B6 VSS 22.4f
XS6 B6 O6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC7 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=128
CB7 B7 VSS 44.8f
XS7 B7 O7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CTOP TOP VSS 10f
.ends ctc_capbank
