Whole-circuit integration notes
===============================

These are the failures we met when the blocks were first simulated
together, each with its cause and fix. The block design notes keep the
failures met inside each block.

Transient stalls on the deep n-well diode
-----------------------------------------

The first whole-circuit run stopped with "timestep too small" about 9 ns
after the supply came up, with every node quiet and only the supply current
jumping between time points. Removing blocks one at a time narrowed it to
the cascode cell, and removing the two p-well to deep n-well diodes
(``sky130_fd_pr__model__parasitic__diode_pw2dn``, 3000 um2 estimate on each
cascode source) made it run. The kit's ``diode_pw2nd_05v5`` in their place
stalled as well. The cascode sources float while the tails are off, and
the diode models do not converge there.

Fix: the diodes are left out of the cascode schematic. The junction
capacitance they stood for (a few pF on each cascode source) is missing
from the schematic figures until the drawn core is extracted.

Transient stalls when SLEEP shuts the bias loop
-----------------------------------------------

The burst stopped with "timestep too small" at the moment SLEEP rose, on
the bias node ``ngate``. The bias block alone reproduced it once its SLEEP
edge was as sharp as the sequencer's flop output and the time step was
held at 5 ps. The 1/0.15 pull-down on ``ngate`` dropped the multiplier's
gate so fast that its source node ``nsrc`` was kicked about 0.1 V below
VSS, into the forward region of the n-diffusion resistor's junction model.

Fix: the pull-down is a weak 0.42/4 device. It still holds the loop off in
power-down, which comes 300 ns after the ramp-down starts, and the bias
bench now runs through SLEEP.

Whole circuit three times slower than planned
---------------------------------------------

The first burst runs took about 40 CPU-minutes a simulated microsecond.
ngspice limits its step to the print step when no maximum step is given,
and the decks gave 5 ps. With a 50 ps print step and the KLU solver the
burst bench takes about 9 minutes for 700 ns at tt on one core. That is
still above the plan's 6 CPU-minutes a microsecond, see the review table
(R5).

Default tolerances abort the core
---------------------------------

With ngspice's default trapezoidal integration and tolerances the core
aborts on its switched tails. Every whole-circuit deck uses gear
integration with ``reltol=3e-3 vntol=1e-5 abstol=1e-10``.

Power-down current over the limit at ff
---------------------------------------

The sleep bench gave 5.15 uA at ff, 1.98 V, 85 C against the 5 uA limit.
The enable and trim-bit inverters and the trim pass gates of the core used
standard-Vt pfets, which leak about 40 nA/um at that corner.

Fix: they are ``pfet_01v8_hvt`` now, like the LO generator's. The sleep bench then
gave 4.27 uA.
