LO duty error, attempt 2: a balancing gate load on q6
=====================================================

What was changed
----------------

Attempt 1 left LO5's rising edge early at the slow crossings, so q6, the
ring's sixth stage, looked lighter than the others. On top of the design as
it stands (attempt 1 not applied), one logen inverter (``inv``, 1/0.15 nmos
and 2/0.15 pmos) was hung on q6 with its output open, in a copy of
spice/logen.spice (``xq6load VDD VSS q6 q6load inv``).

Result
------

The block bench ``benches/blocks/logen.sp`` at tt and at the four crossings
of ``benches/crossings.py``, schematic.

============================  ======================  ======================  ===================
Run                           LO5 rising edge before  LO5 rising edge after   LO5 duty after
============================  ======================  ======================  ===================
tt, 1.8 V, 27 C               -0.6 ps                 +24.4 ps                -13.0 ps
slow_devices_fast_passives    -4.0 ps                 +42.2 ps                -8.2 ps
slow_cold                     -5.9 ps                 +40.8 ps                -20.7 ps
fast_hot_low_supply           -0.7 ps                 +29.9 ps                -17.2 ps
fast_devices_slow_passives    -0.8 ps                 +20.5 ps                -14.6 ps
============================  ======================  ======================  ===================

The load is far too large: one small inverter moves q6's rising edge by 21 to
47 ps, so the 4 to 6 ps that LO5 is early at the slow corners is worth well
under a tenth of it, about one minimum gate. It is also early only at the
slow corners (tt -0.6 ps), so a fixed load that centres the slow corners
would make tt and the fast corners late by a few picoseconds. Not adopted.

What we learned for the next attempt: q6's edge is that sensitive because
the ring flops drive their outputs weakly, so the difference between q6 and
the other stages is a femtofarad or a state-dependent gate charge, most
likely at input B of the dummy NOR, whose output is open. Balancing it by
load alone cannot also remove the common offset of about +15 ps at
slow_devices_fast_passives, which follows the driver rail.
