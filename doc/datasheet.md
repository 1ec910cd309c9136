# ragtimecap datasheet

ragtimecap measures the capacitance of a grounded electrode of 0 to 5 pF and gives a 7-bit count every
cycle of its 1 MHz clock. The electrode, the pin and a trimmable capacitor bank are charged by a
cascoded PMOS current of about 22 uA from the rising clock edge until a Schmitt trigger trips. That
input time runs a three-stage current-starved ring oscillator fast, and the rest of the period runs it
at 1/32 of that speed. A ripple counter counts the ring's rising edges. The ring's phase left at the
end of a cycle is the quantization residue. Three gated-delay buffers store the last two residues as
capacitor voltages and play them back as the length of the next cycle's gate, during which the ring is
frozen, so the count is shaped to second order. The code is a second-order noise-shaped measure of
the input time, and its mean over many cycles is linear in capacitance.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| reference current IREF | 20 uA into an NMOS diode |
| clock | 1 MHz, 50 % duty |
| electrode | 0 to 5 pF to VSS |

## Timing of a cycle

| event | time after the clock rise |
|---|---|
| ring frozen (GATE high), charging starts (TIN high) | about 1 ns |
| count loaded into the static capture register | 3 to 4.5 ns |
| counter cleared | 4.5 to 6.5 ns |
| ring released (GATE low) | 10 to 30 ns, set by the stored residues |
| input time ends (TIN low) | 65 ns at 0 pF to 290 ns at 5 pF (tt, mid codes) |
| CODE valid | from 30 ns to 3 ns after the next clock rise |

TIN is a latch that the clock sets and the threshold crossing clears. An electrode that never reaches
the threshold within the high phase (more than about 9 pF, or a short to VSS) keeps the ring fast for
the whole period, and the counter then holds at 127.

## Trim pins

| pin | effect | step |
|---|---|---|
| GAIN[7:0] | charging current, exactly nominal at 128 | 0.15 % of nominal per code (-19.2 % at 0, +19.0 % at 255) |
| OFS[7:0] | capacitor bank of unit MIM cells on the node | one unit cell per code, about 6 fF at tt |

The trim procedure is in `doc/trim_procedure.md`.

## Results

All figures come from the schematic (hand-written SPICE with junction areas and estimated wire
loads) in ngspice on the sky130A models. No figure comes from an extracted layout or from the
behavioural model, which are not built yet. Corners are tt (1.8 V, 27 C), ss (ss_1v62_0c) and ff
(ff_1v98_85c). They were made by CI run `ci-264c4d0`, `bash .ci/run` with an empty HOME on a clean clone
of commit 264c4d0 on 2026-12-21 (exit 0, SIGNOFF OPEN, 68 minutes of wall time on 8 cores beside three low-priority hand runs, 4,084 s in the
spec check). Its function, start-up and over-range code streams and its power figure at tt are identical
to those of `sim-chgtol-1e-15`: `signoff sim signoff/ragtimecap.toml BENCH --corner tt` for those four
benches, run together before that commit with the same files. The block rows (ctc, trim_range, gdb)
repeat the worst and least figures of the earlier CI run `ci-25dd7c2`.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| function_tt, function: tracking at 0.5 and 4.5 pF | 2 % FS | 1.65 % | not run | not run | met at tt; ss and ff pending (not run in CI) |
| offset_untrimmed (stretch): 0 pF, mid codes | 10 % FS | 0.30 % | not run | not run | met at tt |
| ctc_time: 5 pF input time, mid codes | 400 ns | 291.0 ns | 290.5 ns | 278.7 ns | met |
| ctc_slowest_codes (project): 5 pF, GAIN 0, OFS 255 | 470 ns | 399.0 ns | 408.1 ns | 374.5 ns | met |
| ctc_zero_time (project): 0 pF, mid codes | at least 40 ns | 65.1 ns | 70.6 ns | 57.4 ns | met |
| offset_trim_range | at least 10 % FS | 14.10 % | 17.37 % | 11.02 % | met |
| offset_trim_step | 0.25 % FS | 0.117 % | 0.142 % | 0.088 % | met |
| gain_trim_range | at least 15 % FS | 16.10 % | 16.24 % | 16.10 % | met |
| gain_trim_step | 0.25 % FS | 0.231 % | 0.232 % | 0.230 % | met |
| gdb1_sigma, gdb2_sigma, gdb3_sigma: 30 seeds at 1.62 V | 1 % of T_off | 0.131, 0.132, 0.109 % | | | met on the schematic, extracted core pending |
| power: 5 pF, 40 cycles | 340 uW | 113.9 uW | | | met |
| startup | 10 cycles | 2 cycles | not run | not run | met at tt; ss and ff pending (not run in CI) |
| overrange (project): 10 pF and short give 127, recovery | 127, 10 cycles | 127 at 10 pF, 87 shorted, 0 cycles | | | 10 pF and recovery met; short pending: a simulated latch flip |
| tracking, offset (after trim) | 2 %, 0.5 % FS | not run | not run | not run | pending: trim bench not in CI |
| agreement, sndr, drift, linearity | | | | | pending: no model yet |
| decimator and flow rows | | | | | pending: no decimator yet |

The code lines are static, so no code bit is left undecided. With the earlier whole-circuit settings (chgtol
1e-14) closed capture latches changed state within one unchecked 0.5 ns time step of the simulation in a few
cycles of every run, although the counter counted every ring edge, and function_tt read 7.68 % FS in CI run
`ci-25dd7c2`. chgtol 1e-15 puts the ring's capacitors under truncation-error control, so the steps shorten
at every ring edge, where the counter and the latches switch. Flips are now rarer but not gone: in
`sim-chgtol-1e-15`, 5 of 250 function codes stand outside their run's spread (30 among 21 to 24 at 0.5 pF in
a settling cycle, 31 among 26 to 29 at 1 pF, 48 and 63 among 55 to 59 at 4 pF, 30 among 60 to 63 at 4.5 pF),
and one of the nine held codes with the electrode shorted reads 87. Reruns with the counter saved show two
causes: in three of the four cases looked at, closed capture latches flip in the one time step in which the
load ends and the counter reset starts, one NOR delay later; in the fourth, a ring edge that completes after
the freeze ripples through the counter while the load is open. Both point to the order of the frozen window
(about 1 ns between load end and reset start, and the load after the ripple has settled), which is not built
yet. The run means are 17.375, 22.325, 27.350, 56.625 and 60.700 at 0, 0.5, 1, 4 and 4.5 pF. Dropping the
three codes more than 5 from their run's median leaves 56.684 at 4 pF and 61.487 at 4.5 pF and a tracking of
0.28 % FS; that analysis is not a sign-off figure (`doc/failures/counter-capture-glitches.md`). A1 and A4
stay at their provisional values until a run without flips sets them.
