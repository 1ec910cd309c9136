# ragtimecap datasheet

ragtimecap measures the capacitance of a grounded electrode of 0 to 5 pF and gives a 7-bit count every
cycle of its 1 MHz clock. The electrode, the pin and a trimmable capacitor bank are charged by a
cascoded PMOS current of about 22 uA from the rising clock edge until a Schmitt trigger trips. That
input time runs a three-stage ring oscillator fast, and the rest of the period runs it about 35 times
slower. Each ring stage holds its output low until its input crosses an inverter threshold and then
charges it with a copy of the bias unit, so the ring period follows the charging current. A ripple counter counts the ring's rising edges. The ring's phase left at the
end of a cycle is the quantization residue. Three gated-delay buffers store the last two residues as
capacitor voltages and play them back as the length of the next cycle's gate, during which the ring is
frozen, so the count is shaped to second order. The code is a second-order noise-shaped measure of
the input time, and its mean over many cycles is linear in capacitance.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V. The trim codes hold only at the supply at which they were found, because full scale moves with VDD, so run the macro from a regulated supply and trim it at that supply |
| temperature | 0 to 85 C |
| reference current IREF | 20 uA into an NMOS diode |
| clock | 1 MHz, 50 % duty |
| electrode | 0 to 5 pF to VSS, behind 200 Ohm, beside 0.5 pF of pin capacitance from CX to VSS; every figure assumes both. A pin capacitance that differs from 0.5 pF by more than about 0.5 pF leaves the offset trim short: the trim reaches at least 11.0 % FS, 0.55 pF, each side of the mid code (offset_trim_range, schematic, CI run ci-98fa50e) |

## Timing of a cycle

| event | time after the clock rise |
|---|---|
| ring frozen (GATE high), charging starts (TIN high) | about 1 ns |
| last ring edge has rippled through the counter | 2.8 to 4 ns |
| count loaded into the static capture register | 2.9 to 6.4 ns |
| counter cleared | 4.8 to 9.6 ns |
| ring released (GATE low) | 14 to 30 ns, set by the stored residues |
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

Every figure comes from the schematic (hand-written SPICE with junction areas and estimated wire loads)
in ngspice on the sky130A models; none comes from an extracted layout or from the behavioural model, which
are not built yet. They are CI run `ci-98fa50e`, `bash .ci/run` with an empty HOME on a clean clone of
commit 98fa50e on 2026-12-22, which ran every whole-circuit bench at every corner it names. Corners are tt
(1.8 V, 27 C), ss (ss_1v62_0c, res and cap high) and ff (ff_1v98_85c, res and cap low). The run ended
SIGNOFF FAIL, because function at ff and the two held over-range codes were missed and not yet listed;
they now stand in `signoff/pending` with the other open rows.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| function_tt, function: tracking at 0.5 and 4.5 pF | 2 % FS | 0.315 % | 0.158 % | 6.62 % | missed at ff (one wrong code), pending |
| offset_untrimmed (stretch): 0 pF, mid codes | 10 % FS | 0.24 % | 1.07 % | 1.90 % | met |
| tracking, offset: at model-trim codes | 2 %, 0.5 % FS | | | | pending until the model's search gives the codes |
| ctc_time: 5 pF input time, mid codes | 400 ns | 291.0 ns | 290.5 ns | 278.7 ns | met |
| offset_trim_range, offset_trim_step | 10 %, 0.25 % FS | 14.10, 0.117 % | 17.37, 0.142 % | 11.02, 0.088 % | met |
| gain_trim_range, gain_trim_step | 15 %, 0.25 % FS | 16.10, 0.231 % | 16.24, 0.232 % | 16.10, 0.230 % | met |
| gdb1_sigma to gdb3_sigma: 30 seeds at 1.62 V | 1 % of T_off | 0.170, 0.106, 0.127 % | | | met on the schematic |
| power: 5 pF, 40 cycles | 340 uW | 128.6 uW | | | met |
| startup: ramp, random state, every buffer tripped | 10 cycles | 2 | 2 | 1 | met |
| ctc_slowest_codes, ctc_zero_time (project) | 470 ns, 40 ns | 399.0, 65.1 ns | 408.1, 70.6 ns | 374.5, 57.4 ns | met |
| gdb1_short to gdb3_short (project): store of 0.15 T_off | 1 % of T_off | 0.118, 0.090, 0.104 % | | | met |
| loop (project): largest \|b - 1\| of the two buffer paths | 0.05 | 0.130 | 0.102 | 0.117 | missed, pending |
| loop_residual (project) | 0.5 ns | 0.452 ns | 0.417 ns | 1.088 ns | missed at ff, pending |
| qe_least, qe_span (project) | 0.9, 1.1 T_H | 1.127, 0.831 | 1.283, 0.750 | 1.046, 0.873 | met |
| stuck, undecided, startup_stuck (project) | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | met |
| window (project): counter reset end to release | 1 ns | 5.67 ns | 10.62 ns | 5.49 ns | met |
| gain_spread, offset_spread (project): mid codes | ±12 %, ±8 % FS | -0.1 %, +0.06 % | -9.0 %, -3.3 % | -2.1 %, -2.4 % | met |
| overrange (project): 10 pF, short, recovery | 127, 127, 10 cycles | 124, 124, 0 | | | 10 pF and short missed, pending |
| agreement, sndr, drift, linearity | | | | | pending: no model yet |
| decimator and flow rows | | | | | pending: no decimator yet |

A1 = 21.525 and A4 = 46.8 are the mean codes over cycles 10 to 49 of 50-cycle runs at 1 and 4 pF at mid
codes at tt (hand runs `a3_mid_1p` and `a3_mid_4p`). The trim codes that the function bench seeded were
GAIN 127 and OFS 127 at tt, 64 and 118 at ss, 113 and 145 at ff. At 4.5 pF and tt the ring's fast period
is 5.69 ns and its slow period 204.6 ns. How the settings compare with a converged reference, what a cycle
costs and how long CI takes are in `doc/verification.md`.
