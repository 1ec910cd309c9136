# Ring: a MIM load moves with the cap corner

The conversion gain goes as the electrode capacitance over the ring's node capacitance, and the electrode does not move with the kit's cap corner. A 2 um square MIM capacitor, as loaded on every stage, measured +21.6 % at cap high and -18.7 % at cap low (hand run ramping each load from 0 V to VDD over 2 us and integrating its current, schematic), because the corner moves both the density and the edge term; a 6 um square moved +15.0 % and -13.7 %. A PMOS gate over an accumulated n-well (gate on the node, source, drain and well at VSS) moved +0.7 % at ss_1v62_0c, -2.6 % at ff_1v98_85c and -6.8 % at ff 1.62 V 85 C, and an NMOS gate moved -4.8 %, +4.7 % and +0.3 %. The ring load is therefore a gate capacitor rather than MIM. Because the timed ramp only runs from VSS to about 0.42 VDD, the load is an NMOS whose channel is the node and whose gate is at VDD, which stays inverted over that range and moves only with the oxide thickness (about ±4 %).
