# Counter reset ended before the toggle stages had settled

Once the counter reset was gated by the end of the load pulse, it lasted only about 1.1 ns at tt. Resetting a
bit drives its QB high, which is a rising clock edge for the next stage. When the reset ended, the slow
discharge of that stage's X node (l=1) had not finished, so the stage toggled after the reset and the next
cycle's count started at 2. A 10-cycle hand run at 0.5 pF showed it after a count of 23. The reset-hold
capacitor grew from 2.3 um to 3.2 um square, which gives about 2 ns of reset, and the same run then reads
a count of 0 at 8.5 ns after every clock rise.
