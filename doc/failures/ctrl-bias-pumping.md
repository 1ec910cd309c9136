# Delay chain pumped the shared bias during the store

With thirteen ring-stage copies on VBP, the loop fit of `benches/sequencer.sp` read 0.87 and 0.78 at tt with Gear's rule (runs `base_tt` and `base2_tt`, the second with only a supply probe added). Each copy's source sat in saturation while its input was low and went into triode once its output reached VDD. The ten T_0 stages did so one after another after the release and gave up gate charge into VBP while GDB1 and GDB3 stored. VBP stood at 596 mV while those buffers played back and averaged 614 mV over their store window, so they stored at a lower current than they played back with. A fit of T_g on the store windows themselves gave 0.89 and 0.78 for the two buffer paths.

T_0 and the wait are now one gated ramp stage each, whose sources are off until the input rises. The store and playback levels of VBP now differ by 3.5 mV at ss_1v62_0c, 4.9 mV at tt and 6.4 mV at ff_1v98_85c (runs `n3_ss_t`, `n3_tt_t` and `n3_ff_t`). With the ramps moved to a bias block of their own the difference at tt is 6.4 mV (run `dctl_tt_t`), so the sequencer no longer sets it. Over the eight corner runs the slope reads 0.89 to 1.10 and 0.994 ± 0.017 pooled.

Two things are open. The remaining difference comes from the ring and the buffers, whose sources pull VBP down at the clock rise. Gear's rule at trtol 10 reads the slope lower than the trapezoidal rule at trtol 7 (0.947 ± 0.021 against 1.028 ± 0.025, pooled over the four corners), and one 20-cycle run resolves the slope only to about ± 0.05.
