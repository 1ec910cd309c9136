# Trim procedure

ragtimecap is trimmed once in production test with two precision capacitors, 1 pF and 4 pF, applied
at the CX pin. The trim sets the full scale with GAIN[7:0] and the offset with OFS[7:0], so that the
mean code at 1 pF equals the target A1 and the mean code at 4 pF equals the target A4. A1 and A4 are
fixed for the product. The nominal line through them defines full scale, offset and tracking for every
figure in the datasheet. The codes hold only at the supply at which they were found, because full scale
moves with VDD, so the macro is run from a regulated supply and trimmed at that supply.

## Measuring a point

Each point is the mean of 40 codes after 10 settling cycles at the 1 MHz clock. The code of a cycle is
read from CODE[6:0] between CLK + 30 ns and the next CLK + 3 ns.

## Search

1. Set GAIN and OFS to 128.
2. Search GAIN bit by bit from the MSB until D(4 pF) - D(1 pF) equals A4 - A1. The offset bank does not
   move this difference, so the gain search needs no offset code.
3. Search OFS bit by bit from the MSB until D(1 pF) equals A1. Keep the nearer of the last two codes.
4. Store both codes.

A larger GAIN code gives more charging current, so a shorter input time and fewer counts per pF. A
larger OFS code adds capacitance to the node, so every code rises by about the same amount.

## Design flow

At each corner the search runs on the behavioural model without noise and with long means, and its
codes are applied to the transistor circuit. The model is not built yet. Until it is, the `function`
bench seeds the codes at each corner from 30-cycle transistor runs at 1 pF and 4 pF at mid codes and
the input-time slopes of the trim pins, prints them with that source, and then runs the circuit at 0,
0.5, 1, 4 and 4.5 pF with them. Codes seeded that way hit A1 and A4 by construction, so they cannot show
the model's error, and the tracking and offset rows wait for the model's codes. `make trim-transistors`
does the same two-point solve on transistors at typical from 50-cycle runs.
