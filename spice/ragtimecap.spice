* ragtimecap core
.subckt ragtimecap VDD VSS IREF CLK CX G0 G1 G2 G3 G4 G5 G6 G7 O0 O1 O2 O3 O4 O5 O6 O7 C0 C1 C2 C3 C4 C5 C6

* bias and capacitance-to-time converter
Xbias IREF VBP VBPC VDD VSS bias
Xsource G0 G1 G2 G3 G4 G5 G6 G7 VBP VBPC CX VDD VSS ctc_source
Xbank O0 O1 O2 O3 O4 O5 O6 O7 CX VDD VSS ctc_capbank
Xcomparator CX CLK TIN VDD VSS ctc_comparator

* ring, quantization error and count
Xring TIN GATE VBP IREF RO VDD VSS gsro
Xqe GATE RO CLK QE VDD VSS qegen
Xcounter RO CLK C0 C1 C2 C3 C4 C5 C6 VDD VSS counter

* residue loop
Xbuffers EN1 RST1 OUT1 EN2 RST2 OUT2 EN3 RST3 OUT3 IREF VBPC VDD VSS gdb_group
Xsequencer CLK OUT1 OUT2 OUT3 QE VBP IREF EN1 RST1 EN2 RST2 EN3 RST3 GATE VDD VSS gdb_ctrl

* estimate the long nets between blocks
C_CLK CLK VSS 40f
C_TIN TIN VSS 10f
C_GATE GATE VSS 10f
C_RO RO VSS 10f
C_QE QE VSS 5f
C_VBP VBP VSS 30f
C_VBPC VBPC VSS 30f
C_IREF IREF VSS 30f
.ends ragtimecap
