LO duty error and skew, attempt 4: loads made equal, then a slower fall
=======================================================================

Starting point
--------------

After attempts 1 to 3 the duty error of the present drivers spanned 45 ps over
the operating range, -21.1 ps at ss, 1.62 V, 85 C with high resistors and
capacitors to +24.2 ps at ss, 1.62 V, -40 C with low ones, against a budget
of 20 ps either side. In the whole-circuit burst at ss, -40 C LO1 rose 13.6 to
14.0 ps late against the skew budget of 10 ps.

Attempt 3's analysis took the span for a property of the drivers. Part of it
was not: each corner's duty errors also spread over the six phases by up to
15 ps, because the phases did not see equal loads.

What was changed
----------------

In the LO generator (spice/logen.spice) and its driver (xschem/lodrv.sch),
four changes, each run on the block bench as it was made. The driver sizes
were swept after the first change and set after the third:

1. Five dummy NOR3s in rotation in place of one, so that every Q drives each
   input position once, with the same neighbours as on the real NOR.
2. Two inverters after every NOR; the real NOR's second inverter drives the
   first stage's D, as an inverter drives every other stage's D.
3. The SCLK buffer and its five dummies from VDDO instead of VDDL.
4. Driver output nmos 14.5 um to 9 um, NAND nmos 4.4 um to 3.6 um.

Steps 1 to 3 removed the differences between phases; step 4 narrowed and
centred what is left, which is common to all six. The doc/logen.rst design
failures give each step's cause and reading.

Result
------

Block bench ``benches/blocks/logen.sp`` at 10 ps steps, schematic, at tt and,
through ``benches/crossings.py``'s adapt, at the four crossings and fifteen
more corners of device, resistor, supply and temperature (listed in
doc/logen.rst, Results). Before: the generator as it stood after attempt 3,
run at 50 ps steps.

============================  ==================  ==================  ==================  ==================
Run                           Skew before         Skew after          Duty before         Duty after
============================  ==================  ==================  ==================  ==================
tt, 1.8 V, 27 C               5.3 ps              1.3 ps              -6.5 to -0.5 ps     3.7 to 5.6 ps
slow_devices_fast_passives    9.1 ps              2.7 ps              +9.7 to +24.2 ps    1.1 to 5.4 ps
slow_cold                     6.5 ps              1.9 ps              +0.4 to +13.1 ps    -9.2 to -5.1 ps
fast_hot_low_supply           8.2 ps              1.6 ps              -8.1 to +1.2 ps     4.2 to 6.7 ps
fast_devices_slow_passives    5.4 ps              1.1 ps              -8.9 to -3.0 ps     5.7 to 7.5 ps
ff, 1.98 V, 85 C              5.8 ps              1.0 ps              -5.5 to +1.0 ps     10.8 to 12.6 ps
ss, 1.62 V, 85 C              8.4 ps              1.4 ps              -21.1 to -10.3 ps   -15.0 to -12.7 ps
============================  ==================  ==================  ==================  ==================

Over all twenty runs the largest skew is 2.7 ps and the duty error lies
between -15.0 and +16.9 ps. With 95 fF or 200 fF of wire on every LO line in
place of 150 fF, the nine runs of the sizing notes give at most 2.8 ps of
skew and duty errors of -14.9 to +11.9 ps and -15.1 to +13.4 ps.

Whole circuit
-------------

The burst bench reads each LO line in its spectrum window at half the line's
own high level, averaged over eight LO periods (``lo_skew`` and ``lo_duty``,
own rows of ``signoff/wethex.toml``), extracted core, in the ``.ci/run`` pass
of commit 4f09b42. Before: LO1 rose 13.6 to 14.0 ps late at ss, -40 C.

============================  ==================  ==================
Corner                        Skew                Duty error
============================  ==================  ==================
tt, 1.8 V, 27 C               1.72 ps             4.90 ps
ss, 1.62 V, -40 C             3.54 ps             9.43 ps
ss, 1.62 V, 85 C              2.79 ps             14.30 ps
ff, 1.98 V, 85 C              1.80 ps             12.75 ps
============================  ==================  ==================

The duty errors at ss, -40 C are -9.4 to -3.1 ps and at ss, 85 C -14.3 to
-10.7 ps, so the block bench's sign and size carry over. Against the
``.ci/run`` pass of commit cbe8fe3, before the rework: output power moved by
at most 0.01 dB, wake-up by at most 4.9 ns (shorter), the worst product at
mid-scale by at most 0.41 dB, the worst product after trim at ss in sample 2
from -38.66 to -37.38 dBc, the power-down current from 4.715 to 4.769 uA,
and stress_1v8 at ff from 2.140 V to 2.152 V.

Adopted.
