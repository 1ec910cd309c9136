# QE missed a ring rise that came during the gate fall

The first master is cleared while GATE and RO are both high. In the first rebuild, an RO rise 0.06 ns before
GATE crossed half the supply at ff_1v98_85c cleared it before the first slave could set, so QE ran to the third
rise (2.03 T_H instead of 1.04 T_H). The netlist with MIM capacitors counted a rise 0.13 ns early there. A clear
device with l=2 made it worse (at tt the earliest counted rise moved from 0.07 to 0.03 ns early), because its
gate slowed GATE itself.

Each slave now takes the slowly rising node of its master, and a rise up to 0.14 ns early counts at ff_1v98_85c
(0.13 to 0.17 ns, the earliest tried, at tt, ss_1v62_0c and ff_1v62_85c). In 2,400 ring-driven releases at four
corners, the ring's first rise never came earlier than 0.59 ns after the crossing.
