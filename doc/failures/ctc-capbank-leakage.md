# CTC capacitor-bank switches leak at ff 85 C

With w=0.42 l=0.15 bottom-plate switches, the off switches' subthreshold leakage at ff 1.98 V and 85 C pulled the floating bottom plates toward VSS, and an off unit still added 31 % of its capacitance at 1 MHz (12 % at tt), so one code step fell from 4.3 fF to 3.4 fF there. The unit switch is now l=0.5. An off unit then keeps about 12 % at every corner (its series bottom-plate parasitic and junction), a code step is 5.5 fF at tt, 6.9 fF at ss and 4.3 fF at ff, and the unit switch's RC (about 4 kOhm and 7.6 fF at ss) stays near 30 ps.
