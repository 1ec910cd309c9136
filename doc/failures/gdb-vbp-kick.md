# GDB source start kicks the VBP line

The first source, a w=20 l=2 PMOS mirror, started at 33 uA and took more than 15 ns to settle to 12 uA, and VBP dipped by 20 mV. The mirror drain rises to VDD while the buffer is idle, so at each start the gate gives up channel charge into VBP, which recovers slowly through the bias diode. The mirror was cut to w=8 l=1 and a 2 pF gate capacitor was placed on VBP inside the group, which leaves a dip of about 2 mV. From 1 ns after the start the current then stays within 1 % of its final value.
