# Counter: one RO edge read as 2 at ss

At ss a cycle with a single RO edge captured 2, because the reset before it had left QB0 at 0.45 V. With RO low, Y0 was precharged again as soon as RST fell, and the 0.84 um pull-up of QB0 had not yet charged the long-channel gates of bit 1. The reset device of bits 0 and 1 went to w=0.84, l=0.3, their QB pull-up to w=1.26, and the reset pulse is 1.8 ns long at ss.
