LO generator
============

The LO generator turns the 480 MHz clock into six 80 MHz phases at 1/3 duty.
Six static flip-flops form a shift register clocked by a gated copy of CLK, and
the first stage takes D = NOR(Q2, Q3, Q4). The ring holds two adjacent phases
high and falls into that pattern from any of its 64 states. LO[k] is the
output of stage k + 1 through its own driver, so LO[k] is high for two clock
periods starting k periods after LO[0].

The block is one SPICE subcircuit over five xschem leaf cells. It runs from
two logic rails below VDD, made by the rail cell at the top level (see Logic
rails below).

::

   logen VDD VSS CLK SLEEP LO0 LO1 LO2 LO3 LO4 LO5 SCLK VDDO

=========  =====================================  ===========================
Cell       Ports                                  Use
=========  =====================================  ===========================
inv        VDD VSS A Y                            SLEEP inverter, SCLK buffer
clkgate    VDD VSS CLK SLEEPB GCLK                clock gate and buffer
flop       VDD VSS CLK D Q                        ring stage
nor3       VDD VSS A B C Y                        feedback gate
lodrv      VDD VSS Q SLEEPB LO                    LO driver
rail       VDD VSS PD VDDO VDDL VDDS PDS          logic rails, PD filter
=========  =====================================  ===========================

In the macro, logen's VDD port is the rail VDDL and its drivers run from
VDDO.

Design
------

The clock gate is a NAND of CLK and SLEEPB followed by one inverter, so the
flops see CLK AND NOT SLEEP. The enable device sits at the bottom of the nmos
stack and the clock device next to the output. A gated clock therefore draws
no supply current, and the internal clock rests low in power-down.

The flip-flop is a master-slave pair with transmission gates and a local
clock inverter (16 devices). Each latch holds its state through a plain
inverter and a second transmission gate, so every node is driven through an
on device in both clock phases. There is no node between two off devices for
a clock edge to kick. The flop is static with the clock stopped, so the ring
keeps its state while asleep.

Every Q carries the same load:

- each Q drives one driver NAND and three NOR3 inputs,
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

Each driver is a NAND of Q and SLEEPB into an inverter, so LO is forced low
while SLEEP is high. A sleeping path then has two off devices in series. A
small pmos driven by SLEEPB holds the NAND's stack node at the driver's rail
while asleep. The clock gate has the same hold device. Without it the falling
SLEEPB edge pulled the stack node about 0.15 V below VSS.

SCLK is LO0 through two inverters, and LO1 to LO5 carry the same two
inverters with open outputs. These buffers run from VDDO, not VDDL: the
sequencer's clock pins take their charge once an LO period, and from VDDL
that charge left a sawtooth on the ring's rail that moved each phase's edge
by a different amount. The gated clock net carries a 50 fF wire estimate.

All pmos devices are pfet_01v8_hvt. The standard pfet_01v8 leaks about
43 nA/um when off at ff and 85 C, which alone would exceed the power-down
budget.

Logic rails
-----------

At ff VDD is 1.98 V, the limit of the 1.8 V devices. Every switching CMOS
node leaves its own rail for a moment, and the kit's flops overshoot theirs
by about 0.25 V. The logic therefore runs from rails below VDD, each fed by a
kit poly resistor and decoupled by MIM capacitors:

=====  ===================================  =========  ===============  ===============
Rail   Feeds                                Feed       ff, 1.98 V       ss, 1.62 V
                                                       85 C             -40 C
=====  ===================================  =========  ===============  ===============
VDDO   LO drivers                           130 ohm    1.927 V          1.582 V
VDDL   clock gate, ring, NOR3, SCLK buffer  950 ohm    1.824 V          1.508 V
VDDS   sequencer                            8.9 kohm   see doc/seq.rst  see doc/seq.rst
=====  ===================================  =========  ===============  ===============

The rail voltages are the mean over one LO period in a burst, from
benches/blocks/logen.sp. The drop is the logic's own current through the feed,
so the rails return to VDD when the logic stops drawing current in
power-down. The LO drivers get the smallest drop because the LO high level
is the switch gate drive of the core, which matters at ss. Their drop covers
the LO line's own overshoot.

The rail cell also holds the PD filter of the sequencer (9.7 kohm and
0.4 pF), described in doc/seq.rst.

Sizing
------

- Driver output stage 9 um nmos and 37 um pmos into one 120 um switch gate
  plus 150 fF of wire (about 0.45 pF). The hvt pmos makes the LO rise
  slower than a fall through an equal nmos, and how much slower follows
  temperature and the resistor corner. A 9 um nmos slows the fall toward the
  rise, so both edges follow the corners alike. Over nine runs of the block
  bench (tt; the four crossings; ss, 1.62 V, 85 C with low and with high
  resistors and capacitors; ff, 1.98 V with low ones at 85 C and at -40 C)
  the duty error spanned 41 ps with 14.5 um and 25 ps with 9 um (50 ps time
  steps, rotated NORs in both).
- Driver NAND 3.6 um nmos in series and 6.5 um pmos. The series nmos set
  where the duty error is centred: in the same nine runs 3.4 um moved it
  about 8 ps down and 3.8 um about 6 ps up. The NAND's pmos moves it far
  more, some 25 ps a micrometre, through the threshold that the slow Q edge
  crosses, and stays at 6.5 um.
- Flop output inverter 1.3 um nmos and 2 um pmos, so Q rises and falls in
  about the same time into some 25 fF.
- Slave transmission gate 0.65 um nmos and 1.3 um pmos, master transmission
  gate and both hold paths at minimum size.
- NOR3 pmos 1.26 um, three in series. Larger pmos devices add a
  state-dependent gate load on input A and showed up as LO1 and LO4 skew.

Results
-------

All runs use the real LO load (one nfet_01v8 W=120 L=0.15 nf=12 gate with
source and drain at 0.25 V, plus 150 fF of wire), the rail cell, CLK from 0 to
VDD with 100 ps edges through 50 ohm, and 20 fF on SCLK. Edges are 10 to
90 %, and skew and duty are taken at VDD/2 against LO0 and against two clock
periods. Every figure is from the schematic, by benches/blocks/logen.sp (10 ps
time steps) at tt as it stands and at the other corners through
``benches/crossings.py``'s adapt, which changes its library section,
temperature and vdd, measured 65 ns after the start when the rails have
settled. The ss columns have high resistors and capacitors, the ff column low
ones.

=============================  =============  ===============  ==============  ===============
Figure                         tt, 1.8 V      ss, 1.62 V       ss, 1.62 V      ff, 1.98 V
                               27 C           -40 C            85 C            85 C
=============================  =============  ===============  ==============  ===============
LO rise time (ps)              186 - 187      279 - 280        246 - 247       164
LO fall time (ps)              152            177 - 178        201             150
Skew, rising edges (ps)        1.3            1.9              1.4             1.0
Skew, falling edges (ps)       1.0            1.1              1.2             1.0
Duty error (ps)                3.7 to 5.6     -9.2 to -5.1     -15.0 to -12.7  10.8 to 12.6
LO above VDD (mV)              1.0            1.6              -4.5            -0.9
LO below VSS (mV)              19.3           25.5             18.6            15.9
Supply power (mW)              0.88           0.69             0.70            1.12
=============================  =============  ===============  ==============  ===============

Skew is the largest deviation of any phase from its ideal position. A
negative "LO above VDD" means the LO high level stays below VDD. The LO line
overshoots its own rail by 42 to 46 mV, at the start of its fall, when the
NAND's rising output couples through the output pair before the 9 um nmos
takes over. That is about as much as the rail sits below VDD (43 to 46 mV),
so at ff the LO peak comes within 1 mV of VDD.

Over the nine runs of the sizing notes and eleven more (tt at -40 C and
85 C; ss with high resistors at 27 C and at 1.98 V at both temperature ends;
ff with high resistors, 1.98 V, -40 C and with low ones, 1.62 V, -40 C; sf
at 1.62 V, 85 C and at 1.98 V, -40 C; fs at 1.62 V, -40 C and at 1.98 V,
85 C), each run through adapt with its corner added to the table of
crossings, all at 10 ps steps, the largest
skew is 2.7 ps (ss, 1.62 V, -40 C, low resistors) and the duty error lies
between -15.0 ps (ss, 1.62 V, 85 C, high resistors) and +16.9 ps (fs, 1.98 V,
85 C). With 95 fF or 200 fF of wire in place of 150 fF the nine runs of the
sizing notes give at most 2.8 ps of skew and duty errors within -15.1 and
+13.4 ps.

In the whole circuit the burst bench holds the budgets as own rows
(``lo_skew``, ``lo_duty``), each line read at half its own high level over
the eight LO periods of the spectrum window. The ``.ci/run`` pass of commit
4f09b42 (extracted core, no mismatch) gives a skew of 1.72, 3.54, 2.79 and
1.80 ps and a largest duty error of 4.90, 9.43, 14.30 and 12.75 ps at tt,
ss -40 C, ss 85 C and ff.

Other figures:

==============================================================  ================  ==================================
Figure                                                          Value             Deck
==============================================================  ================  ==================================
Clocks to a legal LO at tt from 000000, 111111, 101010, 011100  2, 4, 5, 3        benches/blocks/logen_recover.sp
The same at ss, 1.62 V, -40 C                                   2, 4, 5, 3        benches/blocks/logen_recover.sp
Power-down current, CLK running, ff, 1.98 V, 85 C               0.030 uA          benches/blocks/logen_sleep.sp
Highest LO in power-down, same run                              1.0 uV            benches/blocks/logen_sleep.sp
Clocks to a legal LO after SLEEP falls, from 101101, tt         4                 benches/blocks/logen_wake.sp
First gated edge after SLEEP falls with CLK high                0.70 ns           benches/blocks/logen_wake.sp
Largest terminal pair with the sequencer, ff, 1.98 V, 85 C      2.088 V           benches/blocks/logic_stress.sp
==============================================================  ================  ==================================

The recovery, sleep and wake decks run logen from one rail at VDD. The
power-down current is the mean over ten clock periods, so the charge that
CLK couples in and out of the gate cancels. The stress deck's largest pair
comes at the first clock edge after its forced start, with the rails still at
VDD (slave node of the fifth flop, 2.4 ns). In the whole-circuit burst at ff
the largest pair inside logen is 2.029 V, in the clock gate at wake-up. The
stress figures of the whole circuit are in the attempt records
(doc/attempts).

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
must agree with the D of each stage. At the first rising edge LO0 falls and LO2
rises.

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

The block is 95.2 um wide and 98.6 um high (9,105 um2 by sign-off's area
figure). It is cut into seven slices at a 12.6 um pitch, starting at
x = 5.4 um. Slice k holds flip-flop k above a NOR and the driver of LO(k-1).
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

``signoff run signoff/logen.toml --only drc,lvs,pex,faults`` passes on the
layout of commit ac5f3b7: no violation in the kit's KLayout deck or in
Magic's full rules, LVS matches the schematic of the retiming drivers, the
extraction holds 1,385 fF of wiring, and the planted fault (the LO3 riser
starts above its bus line) is refused by LVS. ``signoff extract
build/lvs/logen_magic.toml logen`` is the quick loop while drawing.

Capacitance on each net of the extracted layout (capacitance only),
summed by ``python3 layout/net_caps.py build/extracted/logen_merged.spice
NET ...``. Ranges run over the seven flops or the six drivers.

=====================  ================  =============================================
Net                    Extracted (fF)    Sized for
=====================  ================  =============================================
LO0..LO5               31.98 to 32.32    150 fF of wire, the core's LO line included
Q1..Q6                 48.21 to 49.76    no wire
gclk                   153.03            the 80 fF estimate in spice/logen.spice
gclkb                  104.02            the 50 fF estimate in spice/logen.spice
sleepb                 28.97             no wire
SCLK                   6.21              no wire
flop a (master)        6.11 to 6.49      no wire
flop b                 6.94 to 7.04      no wire
flop c (slave)         5.79 to 6.06      no wire
flop ckb (local clk)   9.66 to 9.87      no wire
flop fa, fc            4.69 to 6.37      no wire
driver x               22.10 to 22.25    no wire
driver bb              14.71 to 14.79    no wire
driver xp, xn          6.21 to 11.57     no wire
=====================  ================  =============================================

The core's extracted LO lines carry 92.9 to 97.0 fF, so logen and core
together stay under the 150 fF of wire that the drivers were sized for.
The two clocks carry about twice their estimates, and the Q lines and the
flops' inner nodes carry wire that the schematic does not have.

We ran benches/blocks/logen.sp by hand on the layout of commit ac5f3b7,
with the merged extraction in place of the leaf netlists and
spice/logen.spice (its ``.ic`` nodes become ``xlogen.xff1_a`` and
``xlogen.xdrv0_x`` and so on), the deck otherwise as it stands. The ss and
ff decks were written by ``adapt`` in benches/crossings.py with the kit's
ss models and high resistors and capacitors, or ff with low ones. The
extracted wiring is not scaled with the corner. The schematic rows are the
same deck on spice/logen.spice and its leaves.

=================  ==========  ================  =================  ================  ========  ========
Corner             Netlist     Rising skew (ps)  Falling skew (ps)  Duty error (ps)   VDDL (V)  VDDO (V)
=================  ==========  ================  =================  ================  ========  ========
tt, 1.8 V, 27 C    extraction  -0.23 to -0.02    -0.42 to -0.31     -7.22 to -6.83    1.594     1.734
                   schematic   -0.14 to 0.05     -0.02 to 0.03      6.65 to 6.83      1.739     1.748
ff, 1.98 V, 85 C   extraction  -0.24 to -0.15    -0.29 to -0.25     -10.98 to -10.84  1.775     1.914
                   schematic   -0.16 to -0.02    -0.01 to 0.00      2.87 to 3.02      1.917     1.927
ss, 1.62 V, -40 C  extraction  ring fails        ring fails         ring fails        1.492     1.579
                   schematic   -0.15 to 0.34     -0.11 to 0.22      -0.75 to 0.02     1.562     1.570
=================  ==========  ================  =================  ================  ========  ========

Skew is each phase's edge against LO0's, and the duty error is the high
time against two clock periods. With the retiming drivers every LO edge
comes from the shared clock, so the skew stays under 0.5 ps on the
extraction. The duty error moves by about 14 ps against the schematic at
both corners, and we have not traced which wiring moves it. At ss, -40 C
the extracted ring loses its pattern (see the design failures). No other
crossing was run on the extraction.

The row ``logen_skew`` ran on the same extraction, one corner at a time,
with ``signoff sim signoff/logen.toml logen_edges --corner tt -j 2`` (two
fixed mismatch samples, the extracted core as each LO line's load):

=========  ========================  =====================
Corner     lo_offset_ps              lo_duty_ps
=========  ========================  =====================
tt         3.81 and 5.03             13.20 and 14.77
ff         2.02 and 3.44             14.62 and 15.78
ss         no value, LO0 does not    no value
           swing
=========  ========================  =====================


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

At ss, -40 C it still fails, with VDDL at 1.49 V. The ss run on the
extraction of commit ac5f3b7 passes when every capacitor on the ring's own
nets (flops, Q lines, NORs and their inverters) is scaled to 0.3, the clocks
and drivers as extracted, and fails with only the flops and Q lines scaled.
On the layout of commit 9eb8bcc, whose ring is drawn as now, it passes with
all wiring scaled to 0.3 and fails at 0.5, with a 475 ohm VDDL feed, and
with only the Q lines, the two clocks or the flops' inner nodes scaled to
0.3. The ring needs its own wiring cut to about a third, or flops and NORs
sized for it.

Open problems
-------------

- The extracted ring fails at ss, -40 C on the block bench (see the
  design failures). Its wiring has to come down to about a third, for
  example with the flop and the NOR drawn as standard-cell rows with shared
  poly and local wiring in li and metal 1, or the flop has to be sized for
  it. The gated clock carries 153 fF and its inverse 104 fF of wiring,
  against estimates of 80 and 50 fF.

- The rails are at VDD when the logic wakes up, so the first edges after PD
  falls still overshoot VDD by some 20 mV at ff (see doc/attempts).
- At ff the LO peak comes within 1 mV of VDD on the block bench; the
  whole-circuit stress figure at ff is in the attempt records of stress_1v8.
- Under mismatch the LO edges move more than the budget allows: the trim
  run at tt reads rising-edge offsets of up to 15.6 ps (sample 1) and
  13.3 ps (sample 2), against 31 ps and 8 ps before this generator's rework.
  The budget is a nominal one; the rejection row, which takes the mismatch
  share, is met on both samples.
