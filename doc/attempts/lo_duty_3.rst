LO duty error, attempt 3: both loads, with a minimum gate on q6
===============================================================

What was changed
----------------

Attempt 1's flop on the dummy NOR's output, which shifts every duty error
down, together with one minimum nfet gate on q6 (0.42/0.15, source, drain and
body at VSS), about a seventh of attempt 2's inverter, to move LO5's rising
edge late by the few picoseconds it is early at the slow corners. Both in a
copy of spice/logen.spice.

Result
------

The block bench ``benches/blocks/logen.sp`` at tt and, adapted by
``benches/crossings.py``, at the four crossings and at the corners ff (low
resistors and capacitors, 1.98 V, 85 C) and ss at 85 C (high resistors and
capacitors, 1.62 V), schematic. Largest skew magnitude and the span of the
duty error over the six phases.

============================  ==================  ==================  ==================  ==================
Run                           Skew before         Skew after          Duty before         Duty after
============================  ==================  ==================  ==================  ==================
tt, 1.8 V, 27 C               5.3 ps              6.0 ps              -6.5 to -0.5 ps     -9.2 to -3.5 ps
slow_devices_fast_passives    9.1 ps              7.5 ps              +9.7 to +24.2 ps    +0.7 to +11.5 ps
slow_cold                     6.5 ps              6.5 ps              +0.4 to +13.1 ps    -3.7 to +7.0 ps
fast_hot_low_supply           8.2 ps              8.2 ps              -8.1 to +1.2 ps     -11.0 to -4.4 ps
fast_devices_slow_passives    5.4 ps              5.8 ps              -8.9 to -3.0 ps     -8.4 to -3.5 ps
ff, 1.98 V, 85 C              5.8 ps              5.6 ps              -5.5 to +1.0 ps     -4.7 to +0.1 ps
ss, 1.62 V, 85 C              8.4 ps              7.0 ps              -21.1 to -10.3 ps   -25.3 to -18.7 ps
============================  ==================  ==================  ==================  ==================

Every skew is now within 10 ps and the crossing's duty error within budget,
but ss at 85 C, which the earlier runs had not covered, is already -21.1 ps
before the change and -25.3 ps after it. Not adopted.

Analysis
--------

Across the operating range the duty error of the present drivers spans
-21.1 ps (ss, 85 C, high resistors) to +24.2 ps (ss, -40 C, low
resistors), 45 ps, wider than the 40 ps that a budget of 20 ps either side
allows. A load or a fixed ratio only moves the whole span, as attempts 1 and
3 did, so no choice of one of them holds the budget everywhere. The duty
error follows temperature and the resistor corner, which set the drivers'
rail, so what can
still bring it in is a driver whose rise and fall track each other over
temperature and the resistor corners, for example a final stage with its own
rail clamped by a device rather than a resistor, which is a change of the LO
generator's plan.
