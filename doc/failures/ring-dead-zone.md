# Ring: starved-inverter period follows the thresholds, not VDD

A starved ring whose sources are copies of the bias unit still ran at 4.91 ns at tt, 5.87 ns at ss_1v62_0c and 3.62 ns at ff_1v98_85c (ring-alone hand run of bias and gsro with TIN held high, input switch at the top of a four-high pull-down stack, schematic), although the targets are 5.0, 4.5 and 5.5 ns. In a starved inverter both switches conduct while the input lies between the NMOS threshold and VDD less the PMOS threshold, so the period is about 3 C (2 VDD - Vtn - |Vtp|) / I and shrinks at low supply and high thresholds. The stacked pull-down made it worse: its current rose over about 0.5 V of input, the nodes swung only between 0.3 V and 1.45 V, and the ring ran as a linear oscillator. A stage whose pull-up runs at I all the time and whose input switches a pull-down of 2 I turns at one threshold, and its period is 3 (Q(VDD) - Q(0)) / I whatever that threshold is. With the input switch at the bottom of the pull-down, so that it alone sets the current, the nodes swing rail to rail and T_H / VDD stays within 1 % over tt, ss_1v62_0c and ff_1v98_85c (7 % at ff 1.62 V 85 C).
