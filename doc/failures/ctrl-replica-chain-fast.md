# T_0 chain ran ten times fast

A chain of fifteen starved inverters with minimum loads gave 0.8 ns instead of about 12 ns. Each stage's starved
source node sat at the rail before the edge arrived, and its junction charge switched the small output at once,
so the current devices never set the delay. The chain is now five copies of the ring stage's current devices and
inverter, each with four of the ring's MIM loads. It gives 12.7 ns at tt (2.6 T_H) from the gate release.
