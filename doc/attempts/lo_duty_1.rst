LO duty error, attempt 1: a flop load on the dummy NOR's output
================================================================

Starting point
--------------

The LO generator's block bench (``benches/blocks/logen.sp``, schematic, 150 fF
of wire and one switch gate on each LO line) at the four crossings of
``benches/crossings.py``. With ss devices, low resistors and capacitors,
1.62 V and -40 C the duty error is +9.7 to +24.2 ps against the 20 ps budget,
with LO5 the largest because its rising edge comes 4 ps early. At slow_cold
it is +0.4 to +13.1 ps, LO5 again the largest.

What was changed
----------------

The real NOR3's output drives the first flop's D, while the dummy NOR3 that
loads q5, q6 and q1 had its output open. A second dummy flop was added with
its D on the dummy NOR's output, so that both NORs switch the same load
(``xffdummy2 VDD VSS gclk ddummy qdummy2 flop`` in a copy of
spice/logen.spice). It also adds one D-flop clock load to the gated clock.

Result
------

Each figure is the block bench adapted to the crossing by
``benches/crossings.py`` and run with ngspice, before and after, schematic.

============================  ==================  ==================  ==================
Crossing                      Duty error before   Duty error after    Largest skew after
============================  ==================  ==================  ==================
slow_devices_fast_passives    +9.7 to +24.2 ps    +0.8 to +15.3 ps    7.6 ps (LO1 rise)
slow_cold                     +0.4 to +13.1 ps    -3.2 to +11.3 ps    10.8 ps (LO5 rise)
fast_hot_low_supply           -8.1 to +1.2 ps     -10.9 to -1.9 ps    8.2 ps (LO1 rise)
fast_devices_slow_passives    -8.9 to -3.0 ps     -8.4 to -2.7 ps     5.8 ps (LO1 rise)
============================  ==================  ==================  ==================

The duty error moved into its budget at every crossing, but mostly as a
common shift of 2 to 12 ps that follows the slower gated clock, not through
LO5: LO5 still rises early, and at slow_cold by 10.8 ps, over the 10 ps skew
budget. Not adopted. The next attempt has to move LO5's rising edge, whose
cause (the ring's sixth stage drives the dummy flop and input B of the dummy
NOR) is not traced yet.
