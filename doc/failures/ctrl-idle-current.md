# Delay stages drew current while idle

The T_0 and wait chains were copies of the ring stage, whose source drives the output while the clear holds it at VSS. Each copy drew about 8 uA while its input was low, and the sequencer drew 55.2 uA on average at tt (run `base2_tt`) against a budget of 5 uA.

The ramp stage now takes its inverted input on the output switch, so both sources are off while the input is low and their drains rest at VDD. The sequencer draws 1.1 uA at tt and 2.6 uA at ff_1v98_85c (runs `n3_tt_t` and `n3_ff_t`).
