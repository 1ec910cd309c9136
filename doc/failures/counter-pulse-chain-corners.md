# Counter: clear and reset pulses lost at the corners

The first timing chain made each pulse from the one before through skewed inverters, and at ss and ff the clear pulse never reached mid-rail while at tt the counter reset started before the clear of the code lines had ended, so no code was captured. A pulse shrinks on every slow edge it passes, and the delays set by weak PMOS devices stretched three times more from ff to ss than those set by weak NMOS devices. Each window is now a NAND or NOR of two delayed levels, and every long delay is a weak NMOS discharging a MIM capacitor.
