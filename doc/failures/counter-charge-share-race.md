# Counter: charge-sharing master-slave stages raced at the RO edges

A second static counter held each stage's master state on a 45 to 78 fF MIM node (MB). A transmission gate joined MB to the small slave latch, which MB then overwrote by charge sharing, so a stage needed 11 MOSFETs and no node floated. With sizes tuned at tt it read all 9 codes of `benches/counter.sp` with the trapezoidal rule at trtol 7 (hand runs `m4_tt_trap`, `m5_tt_trap` and `m7_tt_trap`), but it failed at the corners:

- At ss_1v62_0c the master could not charge MB0 within the 2 ns low phase of RO, the shared level reached only 0.64 V, and the count stopped at 2 after 3 edges (`m5_ss_trap`, `d14_ss`).
- With stronger master drivers and gates the count ran away instead, reading 127 for 64 at tt and ff_1v98_85c and 127 in every cycle at ss (`m6_*`, `m8_*`).

RO and its local inverse gate both the master and the slave, so the two paths conduct together for one inverter delay at every RO edge. The MIM charge must outlast that overlap at ss and still be rewritten within half an RO period at ff, and no sizing met both. The design also saved little. It had 158 MOSFETs and 7 MIM capacitors against 177 MOSFETs, took 34 to 44 s of analysis at tt against 37 s for the TSPC counter with the same settings (on a shared machine), and drew 10 uA against 2.2 uA because the MIM nodes switch at the RO rate.

This is open. A race-free static bit 0 needs non-overlapping clock phases or a single-phase latch.
