LO generator
============

The LO generator turns the 480 MHz clock into six 80 MHz phases at 1/3 duty.
Six static flip-flops form a shift register clocked by a gated copy of CLK, and
the first stage takes D = NOR(Q2, Q3, Q4). The ring holds two adjacent phases
high and falls into that pattern from any of its 64 states. Each LO line has
its own driver, which retimes the ring's state on the common clock edge, so
LO[k] is high for two clock periods starting k periods after LO[0].

The block is one SPICE subcircuit over five xschem leaf cells. It runs from
two logic rails below VDD, made by the rail cell at the top level (see Logic
rails below).

::

   logen VDD VSS CLK SLEEP LO0 LO1 LO2 LO3 LO4 LO5 SCLK VDDO

=========  =====================================  ===========================
Cell       Ports                                  Use
=========  =====================================  ===========================
inv        VDD VSS A Y                            SLEEP inverter, SCLK buffer
clkgate    VDD VSS CLK SLEEPB GCLK GCLKB          clock gate and buffer
flop       VDD VSS CLK D Q                        ring stage
nor3       VDD VSS A B C Y                        feedback gate
lodrv      VDD VSS CLK CLKB D SLEEPB LO           retimed LO driver
rail       VDD VSS PD VDDO VDDL VDDS PDS          logic rails, PD filter
=========  =====================================  ===========================

In the macro, logen's VDD port is the rail VDDL. The drivers, the clock gate
and the SLEEP inverter run from VDDO.

Design
------

The clock gate is a NAND of CLK and SLEEPB followed by one inverter, so the
flops see CLK AND NOT SLEEP on GCLK. The NAND's own output is GCLKB, the
inverted clock of the drivers. The enable device sits at the bottom of the
nmos stack and the clock device next to the output. A gated clock therefore
draws no supply current, and in power-down GCLK rests low and GCLKB high.

The flip-flop is a master-slave pair with transmission gates and a local
clock inverter (16 devices). Each latch holds its state through a plain
inverter and a second transmission gate, so every node is driven through an
on device in both clock phases. There is no node between two off devices for
a clock edge to kick. The flop is static with the clock stopped, so the ring
keeps its state while asleep.

Every Q carries the same load:

- each Q drives one driver's data input and three NOR3 inputs,
- Q1 to Q5 drive the next D, and Q6 drives a dummy flop with its output open,
- five dummy NOR3s take Q1 Q2 Q3, Q3 Q4 Q5, Q4 Q5 Q6, Q5 Q6 Q1 and Q6 Q1 Q2,
  so with the real NOR(Q2, Q3, Q4) every Q sits once at each input position,
  with the same neighbours,
- every NOR's output drives two inverters. On the real NOR the second one
  drives the D of stage 1, so stage 1 is fed by an inverter as the other
  stages are; on the dummies it is open.

The gate charge that a NOR input draws depends on the state of the other two
inputs. With one dummy NOR, Q2 and Q5 alone drove input A, and LO1 and LO4
rose 4 to 9 ps late.

Each driver retimes its phase. A master latch, open while GCLK is low, takes
the Q of stage k (stage 6 for LO0), which holds the phase's next value a whole
clock before the edge that passes it. A clocked stage then sets the driver's
input node x: an nmos pair (GCLK over the data) pulls x down on the rising
GCLK edge, and a pmos pair (GCLKB over the data) pulls it up on the falling
GCLKB edge. The output inverter drives the LO line from x. Every LO edge is
therefore set by one clock device of the driver and by the output stage,
not by the ring's flops. LO[k] keeps the timing that Q[k+1] had.

A weak long-channel keeper (LO back to x) holds x while GCLK is low. While
asleep a small pmos on SLEEPB holds x high, so LO is low and a sleeping path
has two off devices in series. GCLK rests low and GCLKB high then, so the
clocked stage is off and does not fight it.

Because the retiming stage takes the ring's state one clock before the edge,
LO is legal one clock after the ring is.

SCLK is LO0 through two inverters, and LO1 to LO5 carry the same two
inverters with open outputs. These buffers run from VDDO, not VDDL: the
sequencer's clock pins take their charge once an LO period, and from VDDL
that charge left a sawtooth on the ring's rail that moved each phase's edge
by a different amount. GCLK carries an 80 fF wire estimate (seven flops and
six drivers) and GCLKB 50 fF (six drivers).

All pmos devices are pfet_01v8_hvt. The standard pfet_01v8 leaks about
43 nA/um when off at ff and 85 C, which alone would exceed the power-down
budget.

Logic rails
-----------

At ff VDD is 1.98 V, the limit of the 1.8 V devices. Every switching CMOS
node leaves its own rail for a moment, and the kit's flops overshoot theirs
by about 0.25 V. The logic therefore runs from rails below VDD, each fed by a
kit poly resistor and decoupled by MIM capacitors:

=====  ==========================================  =========  ===============  ===============
Rail   Feeds                                       Feed       ff, 1.98 V       ss, 1.62 V
                                                              85 C             -40 C
=====  ==========================================  =========  ===============  ===============
VDDO   LO drivers, clock gate, SLEEP inverter,     65 ohm     1.925 V          1.568 V
       SCLK buffer
VDDL   ring, NOR3                                  475 ohm    1.922 V          1.567 V
VDDS   sequencer                                   8.9 kohm   see doc/seq.rst  see doc/seq.rst
=====  ==========================================  =========  ===============  ===============

The rail voltages are the mean over one LO period in a burst, from
benches/blocks/logen.sp. The drop is the logic's own current through the feed,
so the rails return to VDD when the logic stops drawing current in
power-down. The LO drivers get a small drop because the LO high level is the
switch gate drive of the core, which matters at ss. Their drop covers the LO
line's own overshoot at ff, 85 C.

The clock gate moved to VDDO with the retiming drivers, so VDDO carries about
2.5 times its former current. Its feed went from two 260 ohm units to four,
which keeps its level at ss, -40 C within 12 mV of the former 1.582 V. VDDL
now feeds only the ring and the NORs, and its drop at ff fell from 0.16 V to
63 mV.

The VDDL feed is two 950 ohm units in parallel since the ring was sized for
its drawn wiring (see the design failures). The larger ring draws more charge
each clock, and through one unit VDDL fell to 1.41 V at ss, -40 C on the
extraction. The rail figures in the table are from the schematic after that
change. On the extraction VDDL reads 1.839 V at ff and 1.483 V at ss.

The rail cell also holds the PD filter of the sequencer (9.7 kohm and
0.4 pF), described in doc/seq.rst.

Sizing
------

- Driver output stage 14 um nmos and 37 um pmos into one 120 um switch gate
  plus 150 fF of wire (about 0.45 pF). The hvt pmos makes the LO rise
  slower than a fall through an equal nmos. The nmos was 14.5 um, then 9 um
  to slow the fall toward the rise while the falling edge came from GCLKB
  (over nine runs of the block bench the duty error spanned 41 ps with
  14.5 um and 25 ps with 9 um, NAND drivers), and is 14 um now that both
  edges start at GCLK: in the whole circuit 12, 14 and 16 um put the duty
  error at ss, 85 C at 30.8, 16.4 and 5.2 ps and at ss, -40 C at 14.5,
  -4.6 and -14.0 ps (doc/attempts/logen_skew_3.rst).
- Retiming stage, rising LO edge: nmos pair 9 um (GCLK) over 9 um (data).
  The clock device sets the edge, so it is sized for area against
  mismatch; the data device is on long before the edge and as wide, so its
  mismatch barely moves it. The pair was 8 um until the whole circuit took
  the extraction: with 8 um the burst (one ``signoff sim
  signoff/wethex.toml burst`` run a corner, extracted LO generator and
  core) read duty errors of 16.2, 13.2, 20.6 and 16.7 ps at tt, ss -40 C,
  ss 85 C and ff, and with 9 um 7.0, 2.6, 7.4 and 12.5 ps.
- Retiming stage, falling LO edge: the same rising GCLK discharges a local
  node p through a 6 um nmos over 6 um on the inverse of the data (a 1 and
  2 um inverter), and p drives a 30 um hvt pmos that pulls x up. A 2 um
  pmos precharges p while GCLK is low, and a 0.42/0.5 um keeper holds it
  while x is low. Until attempt 3 the falling edge came from a 17 um pmos
  pair on GCLKB, which falls one inverter before GCLK rises; the pair was
  kept slow to fill that gap, and its current spread set the skew at ss
  (doc/attempts/logen_skew_2.rst). p is small and falls sharply, so the
  30 um pmos sees its whole gate drive at once. On the block bench (device
  sizes edited in the extraction) 17, 30 and 45 um pull-ups read 121, 26
  and 15 ps of duty error at ss and 88, 35 and 32 ps at tt with the 9 um
  output nmos (a 3 um stack under the 17 um pull-up, 6 um under the
  others); 30 um over a 6 um stack kept the duty error within 8 ps across
  the corners.
- Driver latch: master transmission gate 1 um nmos and 2 um pmos, master
  inverter 0.84 and 1.68 um, data buffer 3 um nmos and 6 um pmos. The latch
  is open only while GCLK is low, so its nodes must settle within half a
  clock, and bb carries 17 fF of drawn line besides the 25 um of data
  gates. The hold inverter and hold gate stay at minimum size.
- Keeper 0.42 um wide and 1 um long, so it holds x while GCLK is low and
  barely slows the clocked edge.
- Clock gate NAND 24 um nmos in series and 32 um pmos, GCLK buffer 20 um
  nmos and 40 um pmos. GCLK carries seven flops and six drivers (about 134
  um of gate) and GCLKB the buffer and the six driver latches (about 69
  um). The NAND pmos must bring GCLKB past the buffer's threshold within
  half a clock at ss, -40 C. The pmos that holds the NAND's stack node at VDD while asleep
  is 3 um, against the SLEEPB edge that the 24 um enable nmos couples in.
- Flop output inverter 2.6 um nmos and 4 um pmos into the drawn Q line
  (about 54 fF with its six taps).
- Flop master inverter and slave transmission gate 1.3 um nmos and 2.6 um
  pmos, which drive the larger output inverter.
- Flop master transmission gate 1.26 um nmos and 2.52 um pmos. At ss, -40 C
  the nmos barely passes a high from a VDDL near 1.48 V, so the pmos charges
  the master node alone. Both hold paths stay at minimum size.
- NOR3 pmos 3.78 um, three in series, and every inverter 2 um nmos and 4 um
  pmos, so stage 1's D settles within the clock at ss on the drawn wiring.
  The inverter cell is shared, so the SLEEP inverter and the SCLK buffer
  grew with it. Wider NOR pmos devices load input A by state, which set LO1
  and LO4 skew while the flops set the LO edges. With the retiming drivers
  the ring sets no edge, and the extracted skew stays under 1 ps with
  nominal devices.

Results
-------

All runs use the real LO load (one nfet_01v8 W=120 L=0.15 nf=12 gate with
source and drain at 0.25 V, plus 150 fF of wire), the rail cell, CLK from 0 to
VDD with 100 ps edges through 50 ohm, and 20 fF on SCLK. Edges are 10 to
90 %, and skew and duty are taken at VDD/2 against LO0 and against two clock
periods. Every figure is from the schematic with nominal devices, by
benches/blocks/logen.sp (10 ps time steps) at tt as it stands and at the other
corners through ``benches/crossings.py``'s adapt, which changes its library
section, temperature and vdd, measured 65 ns after the start when the rails
have settled. The ss columns have high resistors and capacitors, the ff
column low ones.

=============================  =============  ===============  ==============  ===============
Figure                         tt, 1.8 V      ss, 1.62 V       ss, 1.62 V      ff, 1.98 V
                               27 C           -40 C            85 C            85 C
=============================  =============  ===============  ==============  ===============
LO rise time (ps)              185            285 - 286        240             163
LO fall time (ps)              161            189              214             156
Skew, rising edges (ps)        0.14           0.34             0.18            0.16
Skew, falling edges (ps)       0.03           0.21             0.09            0.01
Duty error (ps)                6.7 to 6.8     -0.7 to 0.0      3.4 to 3.8      2.9 to 3.0
LO above VDD (mV)              -3.0           -3.0             -9.5            -2.6
LO below VSS (mV)              25.3           29.9             25.9            19.4
Supply power (mW)              1.57           1.22             1.26            1.97
=============================  =============  ===============  ==============  ===============

The table predates the resize of the ring and the driver latch for the drawn
wiring (see the design failures). After it, the same deck on the schematic
reads a duty error of 9.5 to 10.1 ps and 1.72 mW at tt, 6.2 to 7.6 ps and
1.34 mW at ss, 1.62 V, -40 C, and 4.7 to 5.2 ps and 2.17 mW at ff, 1.98 V,
85 C, with skew under 0.8 ps. The other columns were not run again.

Skew is the largest deviation of any phase from its ideal position. A
negative "LO above VDD" means the LO high level stays below VDD. The LO line
overshoots its own rail by about 45 to 55 mV at the start of its fall, when
x rises and couples through the output pair before the 9 um nmos takes over.

At the other crossings of the crossings notes and at ff, 1.98 V, -40 C with
low resistors, the skew stays under 0.2 ps and the duty error between -0.5
and +2.2 ps. Three of them put the LO peak above VDD: 9.9 mV at ss, 1.62 V,
-40 C with low resistors, 3.0 mV at ff, 1.62 V, 85 C with low resistors,
and 4.6 mV at ff, 1.98 V, -40 C with low resistors, which is 1.985 V. The twenty corners of the former drivers'
sizing notes were not run again.

In the whole circuit the burst bench holds the budgets as own rows
(``lo_skew``, ``lo_duty``), each line read at half its own high level over
the eight LO periods of the spectrum window. The ``.ci/run`` pass of commit
4f09b42 (extracted core, no mismatch, the former NAND drivers) gives a skew
of 1.72, 3.54, 2.79 and 1.80 ps and a largest duty error of 4.90, 9.43,
14.30 and 12.75 ps at tt, ss -40 C, ss 85 C and ff. With the retiming
drivers one burst at tt (``signoff sim signoff/wethex.toml burst --corner tt
--at temp=27``, extracted core, schematic of logen) reads 0.69 ps of skew and
3.95 ps of duty error, a worst product of -43.70 dBc, 5.92 dBm of wanted
sideband, 105.7 ns of wake-up, 47.46 mW and 1.960 V of 1.8 V device stress
(in the core at the start of the run, not in logen). At ss, -40 C the burst
reads 1.51 ps of skew, 7.81 ps of duty error, -39.89 dBc, 4.51 dBm, 157.0 ns
and 31.50 mW (3.54 ps, 9.43 ps, -40.25 dBc, 4.53 dBm, 155.0 ns and 31.02 mW in
that pass). The burst at ss, 85 C and at ff was not run. SCLK is still LO0 through two inverters, so the sequencer sees the
LO as before, but every LO edge now comes about 420 ps sooner after the CLK
edge at tt (275 ps against 695 ps from the clock source on the mismatch
bench with nominal devices).

Edge timing under mismatch
--------------------------

Every LO edge used to come from its own flop and driver: the flop's local
clock inverter, slave gate and Q inverter, then the driver NAND and the output
stage. Those devices are small, so their mismatch moved each edge by its own
amount. The block bench ``benches/logen_edges.sp`` measures it. It clocks
logen with its rail cell at 480 MHz from 0 to VDD with 100 ps edges through
50 ohm, and loads the LO lines with the extracted core itself
(``build/extracted/core_merged.spice``), statically biased (VB from 208 uA
into two diodes, baseband at 1.25 V, drains at VDD, mid-scale codes). Each LO
line then sees its own switch gate, its own wire with its coupling to the
neighbouring lines, to BB5 or to VDD, and switch nodes that move as they do
in a burst. A lumped switch and wire estimate would lose the neighbours.
The whole core about doubles the run (45 s against 22 s at tt with nominal
devices), so a corner with two samples takes about 2 CPU-minutes.
``benches/logen_edges_post.py`` reads each line at half its own high
level over two LO periods from 65 ns and prints ``lo_offset_ps``, the
largest rising or falling edge offset against LO0, and ``lo_duty_ps``, the
largest duty error of either sign. The project's row ``logen_skew`` holds
the offset to 10 ps at tt, ss and ff on two fixed samples. Its
configuration simulates the schematic until the layout is drawn, and an
extracted logen drops into the same bench.

Before the change the spread was far over the budget. Runs of
``signoff sim signoff/logen.toml logen_edges --corner C --samples 4 -j 3``
on the schematic:

==========  ==========================  ==========================
Corner      lo_offset_ps, samples 1-4   lo_duty_ps, samples 1-4
==========  ==========================  ==========================
tt          26.2, 16.2, 25.8, 19.9      13.4, 10.7, 19.6, 10.3
ss, -40 C   62.5, 35.6, 64.8, 50.7      36.4, 28.5, 46.6, 41.2
ff, 85 C    17.2, 10.0, 17.7, 11.9      14.5, 12.3, 14.6, 12.0
==========  ==========================  ==========================

With nominal devices the same bench read 2.0 ps at tt. To find the stages
that set the spread, we ran two samples again with every stage node saved
and took each stage's delay from one node's mid-rail crossing to the next's.
The table gives the standard deviation of each stage delay over the six
phases:

=======================================  ==============  ==============  ==============  ==============
Stage                                    tt, sample 1    tt, sample 1    ss, sample 3    ss, sample 3
                                         rising LO       falling LO      rising LO       falling LO
=======================================  ==============  ==============  ==============  ==============
GCLK to slave node (clock inverter,      4.6 ps          3.9 ps          13.2 ps         9.9 ps
slave gate, master inverter)
Slave node to Q (Q inverter)             1.9 ps          2.8 ps          5.7 ps          2.5 ps
Q to x (driver NAND)                     1.7 ps          0.8 ps          3.3 ps          4.5 ps
x to LO (output stage)                   0.5 ps          0.7 ps          1.7 ps          1.8 ps
Whole path                               5.6 ps          2.7 ps          20.7 ps         10.4 ps
=======================================  ==============  ==============  ==============  ==============

The flop's clock path and slave set most of it, then the Q inverter and the
NAND. The output stage, with its 9 um and 37 um devices, adds under 2 ps.

Two fixes were weighed. Sizing the flop's clock-to-Q path and the NAND for a
five times smaller spread takes about 25 times their gate area. We estimated
it from the netlists and did not simulate it. Retiming moves the edge to one
large clock device in each driver, fed by data that settled a clock earlier,
so the six flops set no edge at all. We built and ran the retiming drivers.

=================================  ===================  ===================================  ===========  ===========================
Candidate                          Gate area of logen   Gate on the gated clocks             Power, tt    lo_offset_ps, two samples
=================================  ===================  ===================================  ===========  ===========================
Before (flops set the edges)       92 um2               27 um (GCLK)                         0.88 mW      tt 26.2, 16.2; ss 62.5,
                                                                                                          35.6; ff 17.2, 10.0
Flop path and NAND 25 times the    about 650 um2,       about 460 um on GCLK and 240 um on   about 3 mW,  not run
area                               estimate             the flops' own inverted clocks,      estimate
                                                        estimate
Retiming drivers (chosen)          152 um2              80 um (GCLK), 176 um (GCLKB)         1.57 mW      tt 2.18, 1.64; ss 6.05,
                                                                                                          3.17; ff 1.65, 1.53
=================================  ===================  ===================================  ===========  ===========================

The retiming figures are from ``signoff run signoff/logen.toml`` (schematic of
logen, extracted core as the load), with duty errors of 3.7 and
3.2 ps at tt, 7.8 and 7.2 ps at ss and 3.7 and 3.5 ps at ff on the same
samples. At ss, -40 C the offset fell 10.3 and 11.2 times on the same two
samples. The run took 6.2 CPU-minutes for its six samples. With nominal
devices the same bench reads 1.0, 1.4 and 1.0 ps of offset and 2.0, 4.9 and
3.1 ps of duty error at tt, ss and ff (``signoff sim signoff/logen.toml
logen_edges --corner C --samples 0``). Power is from benches/blocks/logen.sp
at tt. The sized flop path would have loaded GCLK with about 17 times its
former gate and brought the block near its 3 mW budget, and it still leaves
the ring's own spread in the edge, only smaller.

In the whole circuit the trim bench at tt (``signoff sim signoff/wethex.toml
trim --corner tt --samples 2``, extracted core, schematic of logen) reads
rising-edge offsets of at most 2.3 and 1.5 ps on its two samples, against
15.6 and 13.3 ps with the former drivers, and a worst product after trim of
-43.95 and -44.06 dBc (-43.89 and -42.89 dBc in the ``.ci/run`` pass of
commit 4f09b42). At ss, -40 C the same bench reads -38.66 and -41.85 dBc
after trim, against -39.71 and -37.38 dBc in that pass, so the sample that
was worst there gained 4.5 dB and the other lost 1.1 dB. Their worst
products are at 10 MHz (sample 1) and 270 MHz (sample 2). These trims were
run once each, after the last change of the drivers.

Other figures:

==============================================================  ================  ==========================================
Figure                                                          Value             Deck
==============================================================  ================  ==========================================
Clocks to a legal LO at tt from 000000, 111111, 101010, 011100  3, 5, 6, 4        benches/blocks/logen_recover.sp
The same at ss, 1.62 V, -40 C                                   3, 5, 6, 4        benches/blocks/logen_recover.sp
The same on the extraction at ss, 1.62 V, -40 C                  3, 5, 6, 4        benches/blocks/logen_recover.sp, adapted
Power-down current, CLK running, ff, 1.98 V, 85 C               0.074 uA          benches/blocks/logen_sleep.sp
The same with CLK held low                                      0.005 uA          benches/blocks/logen_sleep.sp, CLK at 0 V
Highest LO in power-down, CLK running                           65 uV             benches/blocks/logen_sleep.sp
Clocks to a legal LO after SLEEP falls, from 101101, tt         5                 benches/blocks/logen_wake.sp
First gated edge after SLEEP falls with CLK high                0.38 ns           benches/blocks/logen_wake.sp
Largest terminal pair, logen from VDD, ff, 1.98 V, 85 C          2.178 V           benches/blocks/logen_stress.sp
Largest terminal pair with the sequencer, ff, 1.98 V, 85 C      2.162 V           benches/blocks/logic_stress.sp
==============================================================  ================  ==========================================

The recovery, sleep and wake decks run logen from one rail at VDD. Each
recovery count is one clock longer than with the former drivers, because the
retiming stage passes the ring's state a clock later. The power-down current
is the mean over ten clock periods, so the charge that CLK couples in and out
of the gate cancels. With CLK held low the leakage alone was 0.005 uA before
the ring was resized, so most of the current comes with the running clock,
through the clock gate's larger devices. The former generator read 0.030 uA,
and the retiming drivers 0.077 uA before the resize. With the resized ring
and the 18.5 um retiming pair the deck read 0.203 uA, so the figure moves
by more than the leakage itself with the charge that the running clock
leaves in the window. The held-clock case was not run again. The whole-circuit sleep bench at ff
(``signoff sim signoff/wethex.toml sleep --corner ff``, extracted core, LO
generator schematic with the retiming drivers before the resize) read
4.714 uA against the specification's 5 uA (4.715 uA before).

The recovery on the extraction used the merged extraction in place of the
leaf netlists, the kit's ss models with high resistors and capacitors, and the
``.ic`` nodes renamed as in the extraction (``xlogen.xff1_a``). It gave the
same counts from one rail at VDD and from the rail cell.

Both stress figures are from benches/stress.py on the decks' raw files. From
VDD the worst pair is a retiming stage's clock nmos once the clock has
stopped (see Open problems), 2.149 V before the resize. With the sequencer
it is now the master gate nmos of stage 3, from drain to body, at the first
clock edge after the forced start (2.136 V at the retiming stage before the
resize, 2.088 V with the former generator). That deck ran once, with the
18.5 um retiming pair, and takes about 5 minutes. With the sequencer
GCLKB also rises to about 2.11 V in power-down, because the running CLK
couples through the NAND's 24 and 32 um clock devices against its 1 um hold.

Starting from a legal state
---------------------------

Benches that need a running LO start the ring with LO0 and LO1 high. With CLK
low at time zero, set on an instance ``xlogen``:

=================  =======  =================  =======
Node               Value    Node               Value
=================  =======  =================  =======
xlogen.q1          VDD      xlogen.xff1.a      0
xlogen.q2          VDD      xlogen.xff2.a      VDD
xlogen.q3          0        xlogen.xff3.a      VDD
xlogen.q4          0        xlogen.xff4.a      0
xlogen.q5          0        xlogen.xff5.a      0
xlogen.q6          0        xlogen.xff6.a      0
=================  =======  =================  =======

The ``a`` nodes are the master latches, which are open while CLK is low and
must agree with the D of each stage. Each driver's node x is the inverse of
its LO line, so ``xlogen.xdrv0.x`` and ``xlogen.xdrv1.x`` start at 0 and the
other four at VDD. Without them the operating point can leave a driver's
keeper half-way until the first clock edge. At the first rising edge LO0
falls and LO2 rises.

Layout
------

The block is drawn by ``layout/logen.tcl``, a Magic script that places the
kit's nfet_01v8 and pfet_01v8_hvt generators without guard rings and wires
them with straight lines. ``make layout`` writes build/layout/logen.gds, the
LVS schematic build/lvs/logen.spice (the leaf netlists and spice/logen.spice
without the two clock wire estimates) and the merged extraction
build/extracted/logen_merged.spice. Every device size is a variable at the
top of the script and must equal the leaf schematics. A split or long device
is given as width, fingers and length (``set lodrv(M19) {37 4}``,
``set lodrv(M15) {0.42 1 1}``), so a resize is a one-line edit as long as
each split finger stays 1 um or wider and on the 5 nm grid. The script
stops otherwise.

.. image:: plots/logen_layout.png

Floorplan
~~~~~~~~~

The block is 106.8 um wide and 114.9 um high (12,275 um2 by the layout's
bounding box) since the drivers take both edges from GCLK. With the former
retiming stage it was 94.7 um by 108.4 um (10,270 um2), and before the ring
and the driver latch were resized 95.2 um by 98.6 um (9,105 um2); the y
ranges and the 12.6 um pitch in the table below are from that first layout,
as the rows and slices grew with the larger devices. It is cut into seven
slices, now at a 14.4 um pitch, starting at x = 5.4 um. Slice k holds flip-flop k above a NOR and the driver of LO(k-1).
Each driver is drawn as two cells, its latch above its clocked stage. Slice
7 holds the dummy flop, and the clock cell with the SLEEP inverter sits
under it in the stage row, so it feeds every clock spine from the right.

======================  ==============  ===============================================
Block                   y (um)          x (um)
======================  ==============  ===============================================
LO bus                  1.5 to 11.9     LO lines from 11.4 to the right edge
Driver stages           13.6 to 38.0    5.4 + 12.6 k for LO(k), SCLK buffer included
Clock gate, SLEEP inv   13.6 to 38.0    81.0
Driver latches          39.8 to 55.0    as the stages
NOR3 cells              56.7 to 70.4    the same slices, real NOR in slice 1
Q bundle                71.4 to 81.6    Q lines from 5.3 to 83.8
Flip-flops              82.9 to 97.6    5.4 + 12.6 (k - 1), dummy at 81.0
======================  ==============  ===============================================

Each cell has its nmos devices in a row at the bottom and its pmos devices
in a row at the top, in the order of the leaf netlist, so the devices of one
net share a column. Neighbours keep 0.27 um of diffusion and 0.2 um of metal
apart. Every row has one substrate tap strip under its nmos devices and one
well tap strip over its pmos devices, each under a metal 1 rail, and a
device whose source is on the row's supply is strapped straight to the rail.
The channel between the rows has two halves of metal 3 lines: the lower half
is fed by metal 2 stubs from the nmos row and the upper half from the pmos
row, and a net in both halves is joined by a metal 4 riser 0.46 um wide.
Lines are 0.4 um wide at a 0.8 um pitch and share tracks left to right.

=========  =================================  ===================
Port       Place                              Layer
=========  =================================  ===================
VSS, VDD   left edge, x = 1.0 and 3.0         metal 4
SCLK       left edge, y = 20.9                metal 3
CLK        right edge, y = 20.9               metal 3
SLEEP      right edge, y = 21.7               metal 3
LO0..LO5   right edge, y = 3.2 + 1.4 k        metal 3, 0.6 wide
VDDO       right edge, y = 37.6               metal 3
=========  =================================  ===================

The LO pins have the pitch and order of the core's LO pins, which sit
12.4 um higher in the core's own coordinates, so the macro joins them with
straight lines.

Matching and wiring
~~~~~~~~~~~~~~~~~~~

- The six LO lines run the whole bus, from 1.5 um left of the LO0 riser
  to the right edge, at a 1.4 um pitch with a VSS shield line on both
  sides. Each driver's LO riser runs from the bottom of the bus to its
  stage, so every LO line has the same length, width, vias and
  neighbours.
- Q1 to Q6 run the whole width of a bundle of metal 3 lines between two
  VSS shields. Every Q has six taps (its flop's output, the next D, one
  driver latch and inputs A, B and C of three NORs). Taps from the flops
  run from the bottom of the bundle and taps from below to its top, so
  every tap crosses every line and each Q carries the same set of taps.
  Adjacent Q lines never switch together (Q(k) rises when Q(k-2) falls),
  so a Q neighbour acts as a quiet line, as the shields do. The gated
  clock's riser to the flop row crosses all eight bundle lines once.
- The gated clock runs as one metal 3 spine through the lower channel half
  of each of the flop, latch and stage rows. The inverted clock runs in the
  latch row's lower half and the stage row's upper half, and SLEEPB in the
  latch row's upper half. Every flop and every driver is the same cell at
  the same slice offset, so each taps the spines through the same stubs
  and risers.
- A driver's latch and stage share bb and x through risers at the same
  place in every slice.

Results
~~~~~~~

``signoff run signoff/logen.toml`` passes DRC, LVS, extraction and the
planted fault on the layout of commit 7d96008, whose drivers take both
edges from GCLK: no violation in the kit's KLayout deck or in Magic's full
rules, LVS matches the schematic, the capacitors of the merged extraction
sum to 1,773 fF, and the planted fault (the LO3 riser starts above its bus
line) is refused by LVS. ``signoff extract build/lvs/logen_magic.toml
logen`` is the quick loop while drawing.

Capacitance on each net of the extracted layout of commit 7d96008
(capacitance only), summed by ``python3 layout/net_caps.py
build/extracted/logen_merged.spice NET ...``. Ranges run over the seven flops
or the six drivers.

=====================  ================  =============================================
Net                    Extracted (fF)    Sized for
=====================  ================  =============================================
LO0..LO5               36.47 to 36.92    150 fF of wire, the core's LO line included
Q1..Q6                 55.17 to 56.72    the drawn line (flop output inverter)
gclk                   192.07            the drawn spines (no estimate any more)
gclkb                  89.55             the drawn spines (no estimate any more)
sleepb                 32.44             no wire
SCLK                   8.53              no wire
flop a (master)        7.42 to 7.81      the drawn line (master gate)
flop b                 8.40 to 8.50      the drawn line (master inverter)
flop c (slave)         6.72 to 7.00      the drawn line (slave gate)
flop ckb (local clk)   10.42 to 10.63    no wire
driver x               30.20 to 30.32    no wire
driver p               12.56 to 12.61    no wire (the falling edge's local node)
driver bb              19.01 to 19.08    the drawn line (data buffer)
driver bn, pn, xn      5.25 to 8.29      no wire
=====================  ================  =============================================

With the former retiming stage (layout of commit f46a601) the LO lines
carried 31.91 to 32.25 fF, gclk 161.31 fF, gclkb 104.26 fF, x 22.08 to
22.23 fF and the whole extraction 1,576 fF. GCLK now carries the six
falling-edge stacks and precharge devices, and GCLKB only the latches.

The core's extracted LO lines carry 92.9 to 97.0 fF, so logen and core
together stay under the 150 fF of wire that the drivers were sized for.
On the layout of commit f46a601 the two clocks carried about twice their
former estimates (80 and 50 fF). Before the ring's resize the Q
lines carried 48.21 to 49.76 fF, the flops' inner nodes 4.69 to 9.87 fF,
bb 14.71 to 14.79 fF, gclk 153.03 fF and gclkb 104.02 fF. The larger devices
added their own diffusion and pad area to every net they touch.

We ran benches/blocks/logen.sp by hand on the layout of commit f46a601,
with the merged extraction in place of the leaf netlists and
spice/logen.spice (its ``.ic`` nodes become ``xlogen.xff1_a`` and
``xlogen.xdrv0_x`` and so on), the deck otherwise as it stands. The ss and
ff decks were written by ``adapt`` in benches/crossings.py with the kit's
ss models and high resistors and capacitors, or ff with low ones. The
extracted wiring is not scaled with the corner. The schematic rows are the
same deck on spice/logen.spice and its leaves, at the same commit.

=================  ==========  ================  =================  ================  ========  ========
Corner             Netlist     Rising skew (ps)  Falling skew (ps)  Duty error (ps)   VDDL (V)  VDDO (V)
=================  ==========  ================  =================  ================  ========  ========
tt, 1.8 V, 27 C    extraction  -0.67 to -0.08    -0.51 to -0.42     -4.38 to -3.73    1.659     1.731
                   schematic   -0.58 to 0.05     -0.05 to 0.01      9.48 to 10.12     1.744     1.746
ff, 1.98 V, 85 C   extraction  -0.59 to -0.13    -0.33 to -0.31     -9.76 to -9.30    1.839     1.911
                   schematic   -0.58 to -0.01    -0.02 to 0.01      4.66 to 5.24      1.922     1.925
ss, 1.62 V, -40 C  extraction  -0.65 to 0.58     -1.13 to -0.60     -8.08 to -6.39    1.483     1.553
                   schematic   -0.78 to 0.34     -0.17 to 0.19      6.21 to 7.60      1.567     1.568
ss, 1.58 V, -40 C  extraction  ring fails        ring fails         ring fails        1.448     1.517
=================  ==========  ================  =================  ================  ========  ========

Skew is each phase's edge against LO0's, and the duty error is the high
time against two clock periods. With the retiming drivers every LO edge
comes from the shared clock, so the skew stays under 1.1 ps on the
extraction at 1.62 V and above. The duty error moves by 13 to 15 ps
against the schematic. The gated clocks carry about twice their estimated
wire, and a rising LO edge waits for GCLK, one stage after GCLKB, so the
extra load delays the rising edges more than the falling ones. We have not
confirmed this by a run. At ss, -40 C the extracted ring runs at 1.62 V
with less than 40 mV of supply margin. At 1.58 V LO1 to LO5 come one clock
late against LO0, the sign of a late feedback to stage 1 that the probes
showed (see the design failures). With the former 18.5 um retiming pmos
pair the same run kept its pattern at 1.58 V (VDDL 1.458 V) and lost it at
1.56 V, so the ring sits on the edge there. No other crossing was run on the extraction.

The row ``logen_skew`` ran on the same extraction, one corner at a time,
with ``signoff sim signoff/logen.toml logen_edges --corner C -j 2`` (two
fixed mismatch samples, the extracted core as each LO line's load):

=========  ========================  =====================
Corner     lo_offset_ps              lo_duty_ps
=========  ========================  =====================
tt         3.37 and 5.31             9.83 and 10.93
ff         2.11 and 3.60             12.85 and 14.12
ss         7.97 and 10.77            6.16 and 6.18
=========  ========================  =====================

These are the figures of ``signoff run signoff/logen.toml`` on the layout
of commit f46a601. At ss the row is missed by 0.77 ps on sample 2, whose
falling edges lie between -5.73 and +5.04 ps from their places and whose
rising edges lie within 5.6 ps, so the falling edges set the figure. With
the former 18.5 um retiming pmos pair the row read 7.25 and 10.00 ps at ss,
3.16 and 5.04 ps at tt and 2.08 and 3.42 ps at ff, with a duty error of 30.9,
23.2 and 22.8 ps on the same bench, over the 20 ps duty budget. The 17 um
pair centres the duty error and leaves a smaller pmos with more mismatch on
every falling edge. A 32 um nmos stack in the clock gate, for a faster
GCLKB fall, gave 10.72 ps at ss and was not kept.

With the 9 um retiming nmos pair (see Sizing) the fresh-clone CI pass of
commit 85cc792 read 3.38 and 5.31 ps at tt, 8.73 and 11.51 ps at ss and
2.10 and 3.60 ps at ff, with duty errors of 1.5 and 3.3, 16.2 and 17.3,
and 8.5 and 9.6 ps. The second attempt on the row is
doc/attempts/logen_skew_2.rst.

With both edges started at GCLK (doc/attempts/logen_skew_3.rst) the
fresh-clone CI pass of commit 7d96008 reads 2.87 and 4.60 ps at tt, 5.83
and 9.94 ps at ss and 2.05 and 3.27 ps at ff, with duty errors of 11.2
and 12.8, 4.2 and 7.9, and 13.7 and 14.9 ps: the row is met, by 0.06 ps
on ss sample 2, where the rising edges now spread most (the falling ones
over 7.4 ps). ``signoff run signoff/logen.toml`` ends SIGNOFF PASS.


Layout failures
~~~~~~~~~~~~~~~

**Body ties to the wrong supply.** The first layout had VDD, VDDO and the
substrate shorted in LVS. The body of each nmos row was taken from a
variable that the pmos devices of the same cell had last set, so the
nmos guard rings were wired to VDD. The body is now taken from the
devices of the row itself.

**Pins without vias.** The CLK and SLEEP pin risers started at the middle
of their lines, an overlap too short for a via, and LVS found the clock
gate's inputs unconnected. Every riser now starts at the edge of its line.

**Contacts of shared ring sides.** Rings of unequal height that share a
side each placed their own row of contacts on it, 497 licon spacing
errors in both decks. Each shared side now takes its contacts from the
device on its right only.

**Long Q lines.** The first two floorplans put each cell's devices in one
row, nmos then pmos, and were 318 and 259 um wide. The Q lines carried 112
and 91 fF each, the flop's inner nodes 18 to 20 fF and the LO lines 50 and
58 fF. Cells in two rows at one slice pitch, with 0.8 um channel tracks,
brought the Q lines to 63 to 65 fF, the inner nodes to about 10 fF and the
LO lines to 36 fF. A wider bundle pitch changed the Q lines by less than
3 fF, because most of their capacitance is in the taps and the cell lines.

**SCLK open.** In the two-row cells the SCLK line to the left edge stopped
short of the buffer's output line. LVS found the port unconnected, and the
line now runs over the whole first driver.

**Gate bars of split devices open.** Without guard rings, the near gate bar
of a split device stopped at its last pad and missed the stub's via over
strip 2, and LVS found the gates of every split pmos unconnected. The bar
now runs to the via.

**Poly contacts beside the tap strips.** The first rails sat 0.17 um from
the outer gate contacts of split devices, 100 poly contact spacing errors
in Magic's rules. The rails moved 0.07 um further out.

**Gate bar against the first strip.** The vertical metal 1 bar that joins a
split device's two gate bars was 0.1 um from the via on its first strip,
38 metal 1 spacing errors in the KLayout deck. The bar moved 0.05 um
left.

**Short channel lines.** A net with one stub in a half drew a 0.5 um line,
under the metal 3 area rule in seven places. Lines are now at least
0.7 um long.

**No mobility in one model bin.** The clock gate's 6 um hold pmos, drawn
as two 3 um fingers, stopped the ff, 85 C run with "u0 at current
temperature is not positive" in its model bin. It was drawn as one finger
until the schematic made it 3 um, which runs.

**Inverted clock open in the stage row.** Once the stack-node holds were
gone, the stage cells used the inverted clock on their pmos side only, and
that line had no riser to the row's spine in the nmos half. LVS found it
open, and the stage row's spine is now on the pmos side.

**Two 3 um fingers drawn over the tap strip.** With the falling-edge stack
of the new retiming stage drawn as two-finger 6 um nmos devices ({6 2} in
layout/logen.tcl), the kit's KLayout deck and Magic's rules reported
hundreds of errors around them (poly width and spacing, contacts, nFET
against p-diffusion at the substrate tap strip), and LVS shorted every LO
line to VSS. The placement of the row was as planned (printed from the
script); the cause inside the generated devices was not traced. Drawn as
single 6 um fingers, the cell is clean. The stage row also needed 8 and 6
channel tracks instead of 5 and 4 for the three new nets.

Design failures
---------------

**Ring stuck low.** The first flop used weak long-channel keepers in both
latches. The NOR3, with three 1.26 um pmos in series, could not overdrive the
master keeper of stage 1 through its transmission gate (the master node stopped
at 0.66 V), so the ring emptied and stayed at 000000. We replaced the keepers
with clocked feedback, which is off while the latch is written.

**Duty error of 220 ps.** The falling LO edge came about 220 ps late. The slave
node rose slowly because the keeper fought it and the 0.65 um pmos of the slave
gate turns on only after the local clock inverter. Clocked feedback, a 1.3 um
slave pmos and retuned driver ratios brought it to under 10 ps at tt.

**NOR skew.** While the keepers were still in, 4 um NOR pmos devices made LO1
and LO4 rise 12 ps late. Input A switches the NOR output when it rises, so Q2
and Q5 see more gate charge than the other outputs. Going back to 1.26 um once
the keepers were gone left 4.4 ps.

**Power-down leakage.** With pfet_01v8 the block drew 5.9 uA in power-down at
ff and 85 C, mostly from the 96 um of driver pmos held off. Every pmos is now
pfet_01v8_hvt, and the current fell to 0.029 uA.

**Stacked nodes kicked above VDD.** The clocked feedback of the first flop
left a node between its data and clock devices floating whenever the data
device was off. Clock edges coupled into it and took it about 0.3 V above VDD
at every corner (2.275 V at ff, drain to source of the slave feedback pmos of
the dummy flop). The peaks repeat each period and do not grow, so this is
capacitive coupling, not charge pumping. The flop now holds through an
inverter and a transmission gate, and its largest pair in a burst at ff fell
to 2.09 V, mostly at wake-up and power-down entry.

**Duty error with the LO wire.** Sized for 30 fF of wire, the drivers gave
duty errors of -26 to -15 ps at 150 fF with the new flop. A 31 um output pmos
centred them at one rail. With the NAND on the lower rail VDDL and only the
output stage on VDDO, the NAND's high level fell short of the output pmos
source by 0.1 to 0.15 V, the error spread over 46 ps between ss and ff, and
at ss, -40 C with a 1.3 kohm feed LO0 rose about 100 ps late, a sign that
the first stage no longer met its setup time. The whole
driver now runs from VDDO, the VDDL feed is 950 ohm and the output pmos is
37 um.

**Skew from the NOR positions.** With one dummy NOR, Q2 and Q5 alone drove
input A, whose gate charge depends on the other two inputs. LO1 and LO4 rose
4 to 9 ps late on the block bench, and in the whole-circuit burst at ss,
-40 C LO1 rose 13.6 to 14.0 ps late, over the 10 ps budget. Five dummy NORs
in rotation put every Q once at each position, and the rising-edge skew fell
to at most 2.4 ps, except at ss, -40 C (5.0 and 8.0 ps with low and high
resistors), which the next two entries explain.

**Stage 1 fed by a NOR.** With every Q loaded alike, and no load on SCLK, LO0
still rose 6 to 9 ps later than the other phases at ss, -40 C: stage 1 alone
took its D from three series pmos instead of an inverter. Each NOR's output
now goes through two inverters, and stage 1 takes the second.

**SCLK sawtooth on the ring's rail.** With 20 fF on SCLK the phases drifted
by about 1.7 ps a phase and LO5 rose 7 to 9 ps early at ss, -40 C, also with
5 ps time steps. The SCLK buffer drew its charge from VDDL once an LO period,
which left a sawtooth on the rail that the flops' delays follow. The buffer
and its dummies now run from VDDO, and the largest skew at ss, -40 C fell to
1.9 ps.

**Duty error over the corners.** With the 14.5 um output nmos the duty
error spanned 45 ps over the operating range (-21.1 ps at ss, 85 C, high
resistors, to +24.2 ps at ss, -40 C, low resistors), wider than the 40 ps
that the budget allows, and three attempts at a load or a ratio did not hold
it (doc/attempts/lo_duty_1.rst to _3.rst). The rotated NORs left a span of
41 ps; the 9 um output nmos brought it to 25 ps, and the 3.6 um NAND nmos
centred it (attempt 4, doc/attempts/lo_duty_4.rst).

**Edges read at 50 ps steps.** At the block bench's old 50 ps step limit
the edge crossings moved by up to 6 ps: LO2 at ff, 1.98 V, -40 C with high
resistors read 5.8 ps of skew, and 1.1 ps at 5 ps steps. The bench now runs
at 10 ps steps.

**LO edges set by the ring's own flops.** Under mismatch the block bench read
16.2 to 26.2 ps of edge offset at tt and 35.6 to 64.8 ps at ss, -40 C, against
the 10 ps budget, although nominal devices gave 2.0 ps. Each edge came from
its own flop and driver, built from 0.42 to 2 um devices. The drivers now
retime every edge from the shared clock through one 8 um nmos or 18.5 um pmos
each, and the offset fell to 1.5 to 6.1 ps.

**Inverted clock one stage late.** The first retiming drivers took GCLKB from
a 6 um inverter after GCLK, and every LO line stayed high 184 ps too long at
tt: its fall started one slow stage after the edge that starts its rise. GCLKB
is now the clock gate's NAND itself, one stage ahead of GCLK, and the pmos
pair is sized to make up the difference.

**Clock stopped by a weak NAND pmos.** With an 8 um NAND pmos driving GCLKB
at ss, -40 C, GCLKB rose to only 0.5 to 1 V in half a clock. GCLK never fell,
the ring stopped and every LO line read flat. The NAND pmos is now 32 um.

**Ring rail pulled down by the clock gate.** With the larger clock gate still
on VDDL, its charge every edge pulled VDDL to 1.31 V at ss, -40 C, and the
ring lost its state. The clock gate and the SLEEP inverter now run from VDDO
with the drivers, and the VDDO feed went from 130 to 65 ohm, which holds the
drivers' rail within 12 mV of its former level at ss.

**Duty error from the clock pmos head start.** While GCLKB still swung only
to VDDL, the retiming pmos saw 0.1 V of gate drive while it should have been
off, and with a 12 um pmos pair LO fell 78 ps early at tt. Once the clock
gate ran from VDDO the same pmos pair made LO fall 85 ps late, 160 ps at ss.
We sized the pair by the nominal duty error at tt and at ss, -40 C on the
block bench (18.5 um, then 17 um once the ring was resized, see Sizing).

**Stack nodes kicked past the rails.** The clock gate's stack node took its
enable nmos to 2.35 V at power-down entry at ff in
benches/blocks/logen_stress.sp, with a minimum hold pmos against a 24 um nmos.
A 3 um hold brought it to 2.133 V, level with the ring's own flops in the same
deck. The retiming stage has the same kind of node between its clock and data
nmos, which the last clock edge before sleep leaves at -0.17 V with x at VDD
(2.149 V across the clock nmos in that deck). We tried three holds on it and
on the pmos pair's node. A pmos on GCLK was still on while the pmos pair
switched and widened the offset at ss, -40 C from 6.05 and 3.17 ps to 7.32
and 3.93 ps. An nmos to VDD on GCLKB put a VSS-bodied device on a node that
rises to 2.18 V. An nmos to VSS on GCLKB raised the power-down current to
0.30 uA, because the off clock nmos then leaks across the full supply. None of
them is kept, and the kick stays an open problem.

**Extracted ring too slow.** The first drawn block put every device in its
own guard ring and joined the nmos and pmos rows through long metal 3
channels. The flops' inner nodes carried about 10 fF of wiring (14 fF on the
local clock) against 3 to 5 fF of devices, each Q line 63 to 65 fF and the
gated clock 107 fF. The wiring about doubled VDDL's current through its
950 ohm feed, VDDL sat at 1.52 V instead of 1.66 V, and at tt stage 3
missed the rising Q2 in every period. Devices without guard rings, one tap
strip a row, sources strapped to the rails, shorter lines and narrower
risers cut the inner nodes to 4.7 to 9.9 fF and the Q lines to 48 to 50 fF.
With the retiming drivers, which take every LO edge from the shared clock,
and the clock gate on VDDO, the extracted block runs at tt and at ff, 85 C
with under 0.5 ps of skew (see Layout).

At ss, -40 C it still failed, with VDDL at 1.49 V. On the extraction of
commit ac5f3b7 the ss run passed when every capacitor on the ring's own
nets was scaled to 0.3, and failed with only the flops and Q lines scaled,
with all wiring at 0.5 or with a 475 ohm VDDL feed.

**Extracted ring late at ss, three paths.** We probed the extraction of
commit 19a2ab9 at ss, 1.62 V, -40 C and found three paths late, each by a
few hundred picoseconds:

- Shift. A Q rose through the 2 um output pmos into its 48 fF line in about
  1.2 ns, and the next master node, charged through a minimum transmission
  gate from that Q, stood at 0.91 V when the master closed. The stage went metastable (a, fa
  and b near 0.5 V) and missed the bit.
- Feedback. With the shift fixed in a scaled netlist, Q4 fell 0.6 to 0.8 ns
  after GCLK, the NOR output took 0.7 ns through the 1.26 um pmos, and
  stage 1's D rose 0.2 to 0.3 ns after its master closed, so the ring ran a
  seven-clock pattern.
- Driver latch. The driver latch is open only while GCLK is low. Its data
  buffer (1 and 2 um) took about 0.9 ns to bring bb up through 15 fF of line
  into 26.5 um of data gates, so every LO edge waited for its data and the
  duty error read -185 ps with VDDL held at an ideal 1.62 V.

The rail made each of them worse. With the original sizes an ideal VDDL at
the schematic's 1.562 V still failed, so the rail alone was not the cause,
but every resize drew more charge each clock, and with the resized cells on
one 950 ohm unit VDDL fell to 1.41 V and the ring failed again. We tried
each resize by scaling device widths in the extraction before drawing it.
The fix sizes the ring and the driver latch for the drawn lines (see
Sizing): flop output inverter 2.6 and 4 um, master inverter and slave gate
1.3 and 2.6 um, master gate 1.26 and 2.52 um, NOR pmos 3.78 um, inverters
2 and 4 um, driver latch gate 1 and 2 um, its inverter 0.84 and 1.68 um and
its data buffer 3 and 6 um. VDDL is fed through two 950 ohm units. The
first drawn version with a 1.26 um master pmos and a 1 um latch pmos passed
at 1.62 V but lost its pattern at 1.58 V, where stage 1's master node
reached 0.64 V by the clock edge. The pmos of both master gates was then
doubled, and the ring kept its pattern at 1.58 V until the retiming pmos
pair was narrowed (see the next entry and Layout).

**Duty error moved by the faster latch.** With the resized driver latch the
data reached the retiming pair earlier, and LO fell earlier. On the extraction
the duty error went from -7 to -16.5 ps at tt, and the mismatch bench read
23.2 ps at tt and 30.9 ps at ss, over the 20 ps duty budget. The pmos pair
went from 18.5 to 17 um (see Sizing), and the mismatch bench now reads 6.2
to 14.1 ps. The narrower pair spreads the falling edges more, and
``logen_skew`` at ss rose from 10.00 to 10.77 ps (see Layout).

Open problems
-------------

- Every whole-circuit bench now simulates the extraction, and the SPICE
  level carries no clock wire estimate (it had 80 fF on GCLK and 50 fF on
  GCLKB against the extraction's 161 and 104 fF). The duty error was
  centred for it by the 9 um nmos pair (see Sizing). The largest 1.8 V pair
  of the whole circuit is now inside logen at tt and ff (see the stress row
  in signoff/pending).
- The extracted ring runs at ss, 1.62 V, -40 C but loses its pattern at
  1.58 V. The shift, the feedback and the driver latch are all within a few
  hundred picoseconds of their clock at ss, and every resize draws more
  charge from VDDL. More margin needs less wiring per ring node (the flop
  and NOR drawn with shared poly and local li wiring) or a stiffer VDDL.
- ``logen_skew`` is met with 0.06 ps to spare on ss sample 2 (9.94 ps),
  where the rising edges through the 9 um nmos pair and the 37 um output
  pmos now spread most. A wider nmos pair would cut that spread and move
  the duty error up, and a wider output nmos would bring it back.
- Sizing the ring for its wiring raised the block's power on the extraction
  to 2.45 mW at tt and 3.05 mW at ff (benches/blocks/logen.sp, rail cell
  included), against the 3 mW budget at tt.
- The larger flops raise the largest terminal pair at the first clock edge
  after the forced start to 2.162 V in benches/blocks/logic_stress.sp (2.136 V
  before), over the whole circuit's 2.152 V, which already stands out of
  reach.

- The rails are at VDD when the logic wakes up, so the first edges after PD
  falls still overshoot VDD by some 20 mV at ff (see doc/attempts).
- At ff, 1.98 V, -40 C with low resistors the LO peak is 4.6 mV above VDD on
  the block bench (1.985 V). At the ff corner of the rows (85 C) it stays
  2.6 mV below.
- LO is legal one clock after the ring, so the recovery from 101010 takes six
  clocks (12.5 ns), over the architecture's 10 ns for a legal LO. A wake-up
  from a sleeping legal ring is legal at the first edge.
- The retiming stage's nmos stack node is left at -0.17 V by the last clock
  edge before sleep, which puts 2.178 V across the clock nmos at ff when logen
  runs from VDD (benches/blocks/logen_stress.sp, 2.149 V before the ring was
  resized). With the rails and the sequencer (benches/blocks/logic_stress.sp)
  the resized flops now set the worst pair instead (see above). The ring's
  flops reach 2.172 V in the first deck, and the whole circuit's stress row
  already stands out of reach at 2.152 V.
- GCLKB rises to about 2.11 V in power-down at ff while CLK keeps running.
  A 6 um hold brought it to 2.09 V but raised the power-down current to
  0.109 uA, so the hold stays at 1 um.
- The mismatch row now runs on the extracted layout. The six drivers tap
  GCLK and GCLKB through identical cells, but the spines are fed from the
  clock cell at the right end, so LO0's driver sees each clock edge last.
  On the extraction the nominal skew stays under 0.5 ps at tt and ff.
