# Ring: l=2 sources at the bias unit's density are too slow

With the ring's sources drawn as l=2 copies at the bias unit's own density (PMOS 0.625 uA/um from VBP, NMOS 2.5 uA/um from IREF) and tied to the stage output, the single-threshold ring ran at T_H = 22.0 ns at tt with 7.5 uA a stage and no load capacitor (ring-alone hand run of bias and gsro with TIN held high, schematic), against 5 ns. The period needs C / I = T_H / (3 VDD) = 0.93 fF/uA, and the drain junction and overlap of an l=2 source at that density alone come to about 1 fF/uA, so raising the current cannot help: every microampere brings its own capacitance. The ring now keeps its sources behind the PMOS run and fast switches, whose gates sit at VSS, and times only the ramp of each node from VSS to an inverter threshold below the switch threshold. The drains then rest about 1.1 V above VSS, the sources stay saturated, and their capacitance stays off the node for the timed part of the period.
