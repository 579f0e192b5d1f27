LO edge skew under mismatch, attempt 2: the falling edge's stages
=================================================================

Starting point
--------------

The first attempt is in the LO generator notes (Design failures): the
retiming pmos pair at 18.5 um met ``logen_skew`` with no margin (10.00 ps at
ss, sample 2) but put the duty error over 20 ps, and at 17 um the row read
10.77 ps. In the fresh-clone CI pass of commit b5ee890 it read 11.34 ps at
ss, -40 C on sample 2 against 10 ps, and the six falling edges set it: they
spread over 11.3 ps, the rising edges over 5.6 ps.

How it was run
--------------

Every figure below is from ``benches/logen_edges.sp`` on the extracted LO
generator of commit b5ee890 into the extracted core, the deck and netlist
that CI wrote for that row, with signoff's start-up file, one ngspice run
each. Each variant edits the devices in the extracted netlist (width,
fingers' areas, model) and keeps the drawn wiring, so it shows a direction
and not a drawn result. The mismatch draws follow the instances in order;
variants that add or wrap instances draw other numbers, and those are
marked. Skew is ``lo_offset_ps``, duty the duty error of largest magnitude
(``lo_duty_ps`` with its sign).

Where the falling spread comes from
-----------------------------------

We saved each driver's node x and the gated clocks on sample 2 at ss. A
falling LO edge starts when GCLKB falls, 175 ps before GCLK rises (GCLK is
the inverse of GCLKB), and runs through the pmos pair into x, then through
the 9 um output nmos into the LO line. The rising edge starts at GCLK
through the nmos pair and ends through the 37 um output pmos.

==================================  ==================  ==================
Stage, ss, -40 C, sample 2          Spread, six drivers  Delay (ps)
==================================  ==================  ==================
GCLK rise to x rise (pmos pair)     4.4 ps              72.7 to 77.1
x rise to LO fall (output nmos)     7.4 ps              185.8 to 193.2
GCLK rise to x fall (nmos pair)     3.4 ps              94.6 to 98.0
x fall to LO rise (output pmos)     2.4 ps              176.7 to 179.1
==================================  ==================  ==================

The two falling stages move together: the drivers whose x rises first also
pull their line down fastest, so the pmos pair's current sets x's slope and
through it the output nmos's delay.

Variants
--------

=====================================================  ===============  ===============
Variant (drivers unless named)                         ss, sample 2     tt, sample 2
=====================================================  ===============  ===============
As drawn                                               11.34, -6.5      5.24, -11.0
A. Output nmos 9 to 13.5 um                            9.70, -35.1      4.07, -38.4
B. A, and output pmos 37 to 55 um                      10.65, +54.9     not run
C. A, and nmos pair 8 to 10 um                         10.02, -11.6     4.25, -21.7
D. pmos pair standard Vt, 17 um                        7.47, -128.4     4.32, -56.8
E. pmos pair standard Vt, 12 um                        10.62, -43.4     5.57, -9.1
F. pmos pair standard Vt, 9 um                         13.79, +81.2     6.74, +53.8
L1. pmos pair 28/0.25 um                               12.20, +102.4    5.47, +25.4
L2. pmos pair 34/0.3 um                                12.82, +149.1    5.58, +41.9
T1. GCLKB through a transmission gate 16/32 um from     11.01, +47.6     4.08, +32.7
    the NAND, aligned with GCLK (draws differ)
T2. T1 and D                                           8.81, -92.7      3.69, -20.1
T3. T1 with a 30/60 um gate                            11.25, +23.7     4.14, +13.2
I1. GCLKB from a 20/40 um inverter after GCLK           9.06, +258.2     2.87, +137.1
    (draws differ)
I2. I1 and D                                           7.92, +140.0     3.20, +96.8
I3. I1 and E                                           12.65, +221.3    4.72, +138.9
N10. nmos pair 8 to 10 um                              11.67, +28.0     5.36, +10.5
N11. nmos pair 8 to 11 um                              11.80, +37.3     5.39, +16.6
=====================================================  ===============  ===============

Each cell gives skew and signed duty error in ps. N10 and N11 also ran ff,
85 C sample 2 (3.62 and -8.0; 3.65 and +2.7) and ss sample 1 (8.87 and
+26.8; 9.05 and +36.1).

After the nmos pair went to 9 um (see Result), three more variants ran on
CI's decks of commit 85cc792, with the transmission gate's two devices
appended at the end of the block so that every other instance keeps its
draw. Each cell gives skew and signed duty error in ps:

=====================================  ==============  ==============  ==============  ==============
GCLKB through a 30/60 um gate, and     ss, sample 2    ss, sample 1    tt, sample 2    ff, sample 2
=====================================  ==============  ==============  ==============  ==============
V3. pmos pair 17 um                    11.92, +33.3    9.23, +32.3     not run         3.73, +12.7
V1. pmos pair 21 um                    9.99, -38.6     7.39, -39.0     4.86, -11.7     3.40, -11.4
V2. pmos pair 24 um                    8.96, -70.9     6.54, -71.6     4.53, -27.0     3.21, -22.4
=====================================  ==============  ==============  ==============  ==============

With the clocks aligned, a pair wide enough to hold the skew at ss still
moves the falling edges 30 to 70 ps early there, and the duty error at ss
swings by 18 ps a micrometre of pmos against 4 ps at tt.

What it shows
-------------

Every variant that brings the skew at ss under 10 ps moves the duty error
by 30 to 260 ps, at one corner or across them (V1 holds 9.99 ps with the
duty error at -38.6 ps). The falling edge is started
by GCLKB one inverter before GCLK starts the rising edge, and the pmos pair
is kept slow so that the two edges stay two clock periods apart; its small
current at ss, -40 C, where the hvt pmos has the least overdrive, sets the
spread. A faster pair (D) holds the skew and needs some 90 to 130 ps of
delay on GCLKB at ss and 20 to 60 ps at tt, and neither an aligned GCLKB
(T) nor one inverter later (I) gives that across the corners. Longer
devices (L) spread more, since the slower x ramp weighs each threshold
more. Neither the output stage alone (A to C) nor the nmos pair (N) moves
the falling spread.

Result
------

Not met. The row stays in signoff/pending with its best figure on the drawn
block. The nmos pair went from 8 to 9 um in the schematic and the layout to
centre the duty error of the whole circuit (LO generator notes, Sizing),
which leaves the skew where it was.

A third attempt would start both LO edges from the same clock edge, for
example a retiming stage that sets and resets the driver through two nmos
stacks on GCLK, so that no delay has to fill the gap between GCLKB and GCLK.
