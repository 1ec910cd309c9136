# GDB store of 0.8 T_off tripped at 1.62 V

A first comparator with l=1 devices tripped during the hold after a store of 0.8 T_off at tt and 1.62 V. Its delay was more than 2.5 ns, so HOLD passed the DC threshold well before OUT rose and the store ended above it. The input pair is now w=0.84 l=0.3 with an enabled pull-down, and the longest store that does not trip is within 0.5 ns of T_off at every corner.
