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

## Results

RESULTS_TABLE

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
wires them. Benches are plain ngspice decks in `benches/`, and the whole-circuit benches are short
Python scripts that write and run ngspice decks. You need ngspice, Python 3 and the sky130A PDK under
`PDK_ROOT`.

On a fresh machine, these two commands do the set-up and the work:

```
make run-tt     # whole circuit at typical, prints the code stream at each capacitance
bash .ci/run    # installs what is missing and runs the tests (make check)
```

`make check` runs the unit tests of the project's own measurements, then `signoff run` on
`signoff/ragtimecap.toml`, then prints `signoff/pending`. Use `make bench BENCH=ctc CORNER=tt` to run
one bench at one corner while you design.

### signoff

The project needs the `signoff` command, which judges every row of the specification at the corners
of `signoff/ragtimecap.limits.toml` (an exact copy of the locked limits). Its last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`
with its reason, and CI accepts it while the design is unfinished.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/failures/`: one short note for each design failure met on the way, with its cause and fix.
