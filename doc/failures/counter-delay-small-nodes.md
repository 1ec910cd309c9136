# Counter: delay stages mistimed at 0.5 ns steps

A delay stage whose slow node held a 0.5 um square gate capacitor (about 2 fF plus wiring) gave a 1.8 ns load
window at ss in a run with a 0.05 ns maximum step, but only about 0.5 ns at the whole-circuit settings. LOAD
then never passed 0.1 V and every code of `benches/counter.sp` at ss_1v62_0c read 0. That node holds less
charge than the truncation-error tolerance allows as error, so its ramp was not resolved. Every slow node now
holds a gate capacitor of at least 1.4 um square (about 15 fF).

Even so, a restored edge lands in a whole time step, so at the 0.5 ns step the load opens up to 0.45 ns
earlier than in a 0.05 ns run (2.95 to 3.23 ns against 3.29 ns at ff). The margins of the frozen window are
sized for that.

Gates that took a slow node directly also failed. A NAND fed by the slow node of the close delay ended the load
1.8 ns late at ss, and a NOR fed by the slow node of the open delay never raised LOAD at ss. Both gates now
take restored edges.
