# CTC DAC units copied straight from VBP drift by 10 % over corners

The gain DAC needs 667 identical units of 33 nA (539 fixed, 128 at mid code) so that the bit weights and the 0.15 % step are exact ratios. Copied straight from VBP, a 33 nA unit is a w=0.42 device about 35 um long (two l=17 devices in series), and its current against the bias cell's w=8 l=2 unit moved by +8 % at ss 1.62 V 0 C and -10 % at ff 1.98 V 85 C (narrow-width and length bins of the kit differ). A scan of single devices found none that both tracks within 2 % and fits 33 nA below the kit's 20 um length limit. The units (w=0.42 l=2) now run from a local gate line: a cascoded copy of one 5 uA bias unit feeds a 1:1 NMOS mirror into a diode of 152 units with a replica of the output cascode. The output current is then 667/152 of the bias unit's current at every corner, and the 80 pF of gate area that long units would have put on VBP stays off the bias line (VBL carries about 6 pF).
