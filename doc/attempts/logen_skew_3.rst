LO edge skew under mismatch, attempt 3: both edges from GCLK
============================================================

Starting point
--------------

Attempt 2 (logen_skew_2.rst) traced the falling edges' spread at ss,
-40 C to the retiming pmos pair: GCLKB starts it one inverter before GCLK
starts the rising edge, so the pair was kept slow to fill that gap, and its
small current set the spread. ``logen_skew`` read 11.51 ps at ss on sample 2
in the CI pass of commit 85cc792.

What was changed
----------------

In each LO driver (xschem/lodrv.sch and layout/logen.tcl together), the
falling edge now starts at the rising GCLK as the rising edge does:

- A node p is precharged high through a 2 um pmos while GCLK is low.
- When GCLK rises and the driver's data says LO falls, an nmos stack (6 um
  on GCLK over 6 um on the inverse of the data) discharges p.
- p drives a 30 um hvt pmos that pulls x up, so LO falls. It replaces the
  17 um pmos pair on GCLKB and the data. A small inverter (1 and 2 um) gives
  the inverse of the data, and a weak keeper (0.42/0.5 um) holds p high
  while x is low.
- The output nmos went from 9 to 14 um, which brings the falling edge
  earlier to centre the duty error.

p is a small local node with a sharp edge, and the 30 um pmos sees its full
gate drive at once, so its mismatch moves the edge little. GCLKB now only
closes the driver's latch. In power-down x is held high and p precharged,
so the new pmos carries no current and the stack's leakage is that of one
more off nmos stack.

Runs
----

The design was first tried on CI's ``logen_edges`` decks of commit 85cc792
(ss samples 1 and 2, tt and ff sample 2) with the devices edited in the
extracted netlist, the new ones appended at the end of the block so that
every other instance keeps its draw. Skew and signed duty error in ps:

===========================================  ==============  ==============  ==============  ==============
Variant                                      ss, sample 2    ss, sample 1    tt, sample 2    ff, sample 2
===========================================  ==============  ==============  ==============  ==============
As drawn before (CI pass of 85cc792)         11.51, +17.3    8.73, +16.2     5.31, +3.3      3.60, -9.6
17 um pull-up, 3 um stack                    3.70, +121.2    8.37, +122.3    2.47, +87.9     1.98, +74.3
10 um pull-up, 3 um stack                    6.56, +209.6    12.25, +211.3   3.07, +125.6    3.36, +178.2
30 um pull-up, 6 um stack                    4.56, +26.4     5.18, +27.3     2.25, +34.5     1.81, +34.7
45 um pull-up, 6 um stack                    4.75, +15.3     4.87, +16.1     2.13, +31.5     1.72, +33.4
Standard-Vt 17 um pull-up, 6 um stack        6.30, +17.8     4.34, +18.3     3.54, +33.6     2.61, +30.3
30 um, 6 um stack, output nmos 12 um         not run         4.74, -5.3      1.70, +13.0     not run
30 um, 6 um stack, output nmos 13.5 um       not run         4.71, -13.9     not run         1.13, +9.2
===========================================  ==============  ==============  ==============  ==============

The 30 um pull-up with the 6 um stack keeps the duty error within 8 ps
across the corners on this bench, where every earlier design moved by 20 ps
or more, and the output nmos shifts it as a whole.

Drawn, the stack's two nmos are single 6 um fingers: drawn as two 3 um
fingers by the kit's generator in this cell, they gave hundreds of DRC
errors around them and LVS shorted every LO line to VSS (cause not
traced). The stage row needed 8 and 6 tracks instead of 5 and 4. The block
grew from 95.2 by 110.9 um to 107.3 by 116.4 um.

Drawn and extracted, the block was run with the output nmos at 12, 14 and
16 um: the whole circuit's burst (one ``signoff sim signoff/wethex.toml
burst`` run a corner, extracted LO generator and core, nominal devices)
for ``lo_duty``, and ``logen_edges`` under mismatch for ``logen_skew``.
The drawn wiring delays the falling edge by about 8 to 14 ps more than the
edited extraction predicted.

=====================  ==============  ==============  ==============  ==============  ==========================
Output nmos            lo_duty tt      ss, -40 C       ss, 85 C        ff, 85 C        logen_skew, ss samples
=====================  ==============  ==============  ==============  ==============  ==========================
12 um                  18.49           14.45           30.80           21.41           5.87, 9.85
14 um                  8.81            4.58            16.42           11.68           5.83, 9.94
16 um                  not run         13.98           5.18            not run         not run
=====================  ==============  ==============  ==============  ==============  ==========================

The output nmos is 14 um. ``lo_duty`` then holds at every corner with
3.6 ps to spare at ss, 85 C, and ``logen_skew`` holds with 0.06 ps to
spare on ss sample 2, where the rising edges now spread most (the falling
edges over 7.4 ps there). Results of the sign-off pass are in the LO
generator notes.
