# Counter: static current at ff after long holds

At ff (1.98 V, 85 C) the counter drew about 45 uA through the slow part of the cycle, against 2 uA at tt. The input-stage PMOS of the TSPC flops had l=0.15, which leaks about 4 nA at 85 C, so a held-low X node rose to 0.3 V, half opened the Y discharge path and left Y and QB between the rails. Every PMOS on a dynamic node of the counter and qegen flops now has l=0.25 (about 50 pA).
