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

«RESULTS»

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | in | 20 uA reference into an NMOS diode |
| CLK | in | 1 MHz, 50 % duty |
| CX | analog | electrode to VSS, 0 to 5 pF |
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
