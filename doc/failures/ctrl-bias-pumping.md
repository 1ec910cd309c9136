# Delay chain pumped the shared bias during the store

With thirteen ring-stage copies on VBP, the loop fit of `benches/sequencer.sp` read 0.87 and 0.78 at tt (runs `base_tt` and `base2_tt`, the second with only a supply probe added). Each copy's source sat in saturation while its input was low and went into triode once its output reached VDD, so the ten T_0 stages, rising one after another after the release, gave up gate charge into VBP while GDB1 and GDB3 stored. VBP stood at 596 mV while those buffers played back and averaged 614 mV over their store window, so they stored at a lower current than they played back with. Fitting T_g on the store windows themselves gave coefficients of 0.89 and 0.78 for the two buffer paths.

T_0 and the wait are now one gated ramp stage each, whose source is off until its input rises. VBP then differs by about 5 mV between the two phases, and the coefficients read 0.94 to 1.01 (runs `n3_tt_g` and `n3_tt_t`).

The rest is open and lies outside the sequencer. The ring's fast switches close at the CLK rise and pull VBP down by about 14 mV, and VBP recovers through the bias diode over the next 100 ns, so the stores still fall later on the recovery than the playbacks.
