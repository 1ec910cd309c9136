# ragtimecap

ragtimecap is a hard macro for a wearable patch chip on SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 85 C).
It converts the capacitance of a grounded 0 to 5 pF electrode into a 7-bit count per 1 MHz clock
cycle, as a second-order delta-sigma time-to-digital converter built around one gated switched-ring
oscillator. The electrode is charged by a trimmed current, the charging time gates the ring, and three
gated-delay buffers store the ring's residue phase as capacitor voltages and feed it back into the
next cycle's gate. A sinc3 decimator (not yet built) turns the count into 8 kS/s samples.

```
            IREF                 CLK
             |                    |
          +--v--+   VBP,VBPC   +--v------------+  TIN  +-------+  RO  +---------+  CODE[6:0]
          | bias|------------->| ctc_source    |------>| gsro  |----->| counter |----------->
          +-----+--+           | ctc_capbank   |       +---^---+      +---------+
   GAIN[7:0] ------|---------->| ctc_comparator|           | GATE
   OFS[7:0]  ------|---------->+------^--------+           |
                   |                  | CX          +------+-----+   +---------+
                   |                electrode       |  gdb_ctrl  |<--|  qegen  |<-- RO
                   +------------------------------->| gdb_group  |   +---------+
                                                    +------------+
```

## How it works

| block | file | what it does |
|---|---|---|
| bias | `spice/bias.spice` | takes the 20 uA reference into an NMOS diode and makes the PMOS line VBP and its cascode line VBPC |
| ctc_source | `spice/ctc_source.spice` | cascoded PMOS charging current of 22 uA at GAIN 128, 0.15 % of nominal per code |
| ctc_capbank | `spice/ctc_capbank.spice` | 255 unit MIM cells on the node, switched by OFS |
| ctc_comparator | `spice/ctc_comparator.spice` | node reset, Schmitt trigger and the TIN latch (set by CLK, cleared by the crossing) |
| gsro | `spice/gsro.spice` | three ramp-and-clear stages; fast while TIN is high, 1/32 as fast while it is low, frozen while GATE is high |
| qegen | `spice/qegen.spice` | QE from the gate release to the second rising ring edge, from two static flip-flops clocked by RO |
| gdb_group | `spice/gdb_group.spice` | three gated-delay buffers, each a gated PMOS source on a 186 fF MIM capacitor and a comparator, each on a mirror of its own |
| gdb_ctrl | `spice/gdb_ctrl.spice` | sequencing latches, the wait t_d and the T_0 ramp, buffer resets and the gate |
| counter | `spice/counter.spice` | 7-bit ripple counter that holds at 127, static capture register, then the counter reset |

Each ring stage holds its output at VSS until its input crosses an inverter threshold and then charges
a gate-oxide load with a copy of the bias unit, so the ring period follows the charging current. The
wait and T_0 are single ramp stages of the same kind with larger gate-oxide loads, whose sources are off
while they wait. Every buffer reset is a fixed pulse timed from the buffer's own phase latch, and at the
CLK fall any buffer whose output is high is reset. The counter loads its capture register after the
ripple has settled and clears the count about 1 ns later, all while the ring is frozen.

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

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | in | 20 uA reference into an NMOS diode |
| CLK | in | 1 MHz, 50 % duty |
| CX | analog | electrode to VSS, 0 to 5 pF. Every figure assumes 0.5 pF of pin capacitance from CX to VSS beside the electrode, with the electrode behind 200 Ohm. A pin capacitance that differs from 0.5 pF by more than about 0.5 pF leaves the offset trim short: the trim reaches at least 11.0 % FS, 0.55 pF, each side of the mid code (offset_trim_range, schematic, CI run ci-98fa50e) |
| GAIN[7:0] | in | charging current trim, nominal at 128, 0.15 % of nominal per code |
| OFS[7:0] | in | offset capacitor bank of 255 unit cells, nominal at 128 |
| CODE[6:0] | out | count of the last cycle, valid from CLK + 30 ns to the next CLK + 3 ns, holds at 127 |

## Using the repository

The circuits are hand-written SPICE in `spice/`, one block per file, and `spice/ragtimecap.spice`
wires them. Benches are plain ngspice decks in `benches/`. The whole circuit is one plain deck,
`benches/ragtimecap.sp`, with parameters for the electrode, the trim codes, the supply ramp, electrode
events and the simulator settings. The whole-circuit benches (`function`, `startup`, `power`,
`overrange`, `loop`, `trim`) are short Python scripts that write its parameters, run it side by side
with one ngspice thread each, and read its waves. A run waits until fewer ngspice runs than cores are
under way on the machine. You need ngspice, Python 3 and the sky130A PDK under `PDK_ROOT`.

```
make run-tt       # function bench at typical: trim codes, then the code stream at each capacitance
make converge     # bench settings against a 0.1 ns reference, 5 cycles at 4.5 pF after one from rest
make bench BENCH=function CORNER=ss_1v62_0c   # one bench at one corner
bash .ci/run      # installs what is missing and runs the tests (make check)
```

`make check` runs the unit tests of the project's own measurements, then `signoff run` on
`signoff/ragtimecap.toml`, then prints `signoff/pending`.

### signoff

The project needs the `signoff` command, which judges every row of the specification at the corners
of `signoff/ragtimecap.limits.toml` (an exact copy of the locked limits). Its last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`
with its reason, and CI accepts it while the design is unfinished.

## Documents

- `doc/datasheet.md`: operating conditions, timing of a cycle, trim pins and every figure by corner.
- `doc/verification.md`: simulator settings, the convergence check, the cost of a cycle and CI's time,
  with the runs behind them.
- `doc/trim_procedure.md`: the production trim.
- `doc/design_review.rst`: the reviews of the plan and of the landed circuits, with the test or run
  that covers each finding.
- `doc/failures/`: one short note for each design failure met on the way, with its cause and fix.
