# Counter: load pulse lost where slow nodes fed the NOR

In the charge-sharing counter of `counter-charge-share-race.md`, the first window chain fed each delay stage straight from the slow node of the stage before, and LOAD was the NOR of two slow nodes. The second node began to rise while the first was still falling, so LOAD peaked at 0.22 V at tt and no code was captured (hand runs `m1_tt_trap` and `d7_tt`). A restoring inverter after each slow node, as in the TSPC counter's chain, fixed it at tt.

At ss_1v62_0c LOAD then peaked at 1.18 V (`d13_ss`). The capture keepers in that design returned their NMOS device to LOAD, so that a 1 written through an NMOS pass device was not held down, and the seven keepers loaded the NOR. That is the likely cause, though it was not separated from the NOR's own drive. This is open with that design, and the committed capture register is unchanged.
