# CTC Schmitt threshold does not scale with VDD

The conversion gain goes as the comparator's upper threshold over VDD once the ring period is proportional to VDD. The Schmitt trigger's threshold over VDD measured 0.553 at tt, 0.572 at ss_1v62_0c (+3.5 %), 0.522 at ff_1v98_85c (-5.6 %) and 0.549 at ff 1.62 V 85 C (hand run with a 2 us input ramp, schematic). Its upper threshold is (VDD + r Vtn) / (1 + r), with r the root of the input-to-feedback strength ratio, so the NMOS threshold term does not scale. A plain inverter of l=1 devices (PMOS w=0.84, NMOS w=0.42) held 0.394, 0.393, 0.403 and 0.398 of VDD, within 2.2 %, because its NMOS and PMOS threshold terms nearly cancel. An inverter with a stronger PMOS, placed ahead of the Schmitt trigger so that the trigger only squares its output, can give the same tracking at 0.55 VDD; its sizes are not yet chosen.
