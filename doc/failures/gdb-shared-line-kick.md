# Buffers on a shared gate line stored at a higher current than they played back with

With the buffers moved off the ring's VBP onto one line of their own (a 5 uA mirror and diode with the
group's 2 pF gate capacitor), the 20-cycle `benches/sequencer.sp` runs read loop slopes of 1.054, 1.015,
1.076 and 1.068 at tt, ss_1v62_0c, ff_1v98_85c and ss with passives low (hand runs `seq_all_*`, Gear's
rule), and a 16-cycle hand run of the function bench gave path coefficients of 1.045 and 1.048 (`smoke2`).
GDB2 starts its store at the moment GDB1 and GDB3 start their playbacks, so three sources kick the line
then, against two when GDB1 and GDB3 start their stores. The larger dip lowers the playback current, and
a played-back time then scales with I_store / I_play.

A line four times as stiff (8 pF of gate) broke the loop at tt and ff (slopes near 0, `seqv_bigdec_*`),
because the line then still recovered from one cycle's kicks in the next. Each buffer now mirrors IREF
into a diode of its own with its own 2 pF, so only its own start moves its gate, the same way in the store
and the playback. The three mirrors draw 15 uA.
