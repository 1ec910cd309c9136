# GDB threshold inverter draws current during a hold

With a plain inverter reading HOLD, the group drew 11 uA for the whole 1 us hold at ff 1.98 V and 85 C. A stored level near 0.8 of the threshold turns on both devices of the inverter. The pull-down is now enabled only while EN or OUT is high (a NAND of ENB and OUTB drives a series NMOS), so a hold draws no current at any stored level.
