# CTC Schmitt threshold does not scale with VDD

With a ring period proportional to VDD, the conversion gain goes as the comparator's upper threshold over VDD. The Schmitt trigger's threshold over VDD measured 0.553 at tt, 0.572 at ss_1v62_0c (+3.5 %), 0.522 at ff_1v98_85c (-5.6 %) and 0.549 at ff 1.62 V 85 C (hand run with a 2 us input ramp, schematic), because its upper threshold is (VDD + r Vtn) / (1 + r), with r the root of the input-to-feedback strength ratio. A plain inverter of l=1 devices (PMOS w=0.84, NMOS w=0.42) held 0.394, 0.393, 0.403 and 0.398 of VDD, within 2.2 %, but only near 0.4 VDD: a stronger PMOS (0.43 VDD) moved +5.6 % at ff, and an NMOS stacked on a diode (0.60 VDD) moved +14 % at ss, while the 64-count full scale needs about 0.55 VDD. The comparator was therefore left as it is, and the ring was made to follow it: the ring's period, like this threshold, falls less than VDD at ss, and the untrimmed gain stays within -10 % to 0 % of tt.
