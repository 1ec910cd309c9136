# Ring: a hard clear costs Newton iterations

With the clear device at w=0.42 l=0.15, the fast-running ring alone took 7.6 Newton iterations a time point (ring-alone hand run at tt with the project's settings, op start, 250 ns), because each clear pulls a node from near VDD to VSS in about 50 ps. A clear device of l=0.6 takes about 0.3 ns and brings the ring down to 4.8 iterations a point. The slower clear lengthens the fixed part of the period more at ss than at tt, which moved the ss gain from -8.4 % to -10.0 % of tt; l=0.4 sits between them (5.7 iterations a point, -8.5 %).
