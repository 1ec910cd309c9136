# Ring: no room for PMOS cascodes or pass gates at 1.62 V

The l=1 and l=2 PMOS devices have a threshold of about 1.05 V at tt and 1.10 V at ss_1v62_0c (operating point of the bias diode, schematic), so at 1.62 V a PMOS cascode biased from VBPC (0.17 V at ss) leaves its source at 0.15 to 0.2 V across. A stage that switched a cascoded 2 I PMOS pull-up lost 16 % of that current at ss_1v62_0c against 3 % at tt (DC stage current at VDD/2, hand run, schematic), and its period moved +15 % against VDD. A mid-rail pass device fails as well: an NMOS with its gate at VDD passes up to about 0.87 V and a PMOS with its gate at VSS only above about 1.07 V, so at ss a transmission gate has a dead band and a ring with NMOS run and fast switches stopped. The ring therefore keeps its starved nodes below the PMOS pass floor, where the PMOS switches act as cascodes with their gates at VSS.
