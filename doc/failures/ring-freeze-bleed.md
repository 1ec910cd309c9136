# Ring: phase moves while frozen

The first freeze opened a switch between the supply and the starved sources. A 20 ns freeze in the fast interval then moved the ring by -50 % to +11 % of T_H against an identical ring that was not frozen, depending on where in the cycle it stopped, and the ring nodes drifted by up to 0.9 V while frozen. The open source node let the starved devices keep conducting until their source had moved by about their overdrive, which poured the charge on their gate-to-source capacitance (about 20 fF per side) into the ring nodes. The sources now stay on the rails and their current is steered into a dummy path while frozen, which holds the nodes flat. A release still lands about 9 % of T_H late at tt, because the steered node sits near mid-rail instead of at the rail, and this is not fixed yet.
