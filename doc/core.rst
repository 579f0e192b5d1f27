Mixer core
==========

The core contains the six mixer paths, their tail banks, one shared
g5v0d10v5 cascode pair and the common-mode damper. Each path is a
degenerated nfet_01v8 pair under the cascode, switched onto its own tail
bank by its LO phase at 1/3 duty. The six path currents sum on the
cascode sources (SP, SN), so the cascode carries two tails at every
instant of a burst. The leaf cells are xschem schematics and the core is
the SPICE subcircuit ``core`` that wires them together.

Cells
-----

=========  ==========================================  ==========================
Cell       Ports                                       Contents
=========  ==========================================  ==========================
cascode    VDD OUTP OUTN SP SN                         4 x 1000/0.5 g5v0d10v5 a side, body at source
path       VDD VSS SP SN BBP BBN LO EN TAIL            pair, degeneration, dump pair, LO switch, enable inverter
dac        VDD VSS VB TAIL T0 T1 T2 T3                 216 base fingers, binary groups 1 2 4 8, trim switches
damper     VSS OUTP OUTN                               2 x 1 kohm high_po, 10.9 pF MIM to VSS
core       VDD VSS OUTP OUTN VB BB0..BB5 LO0..LO5      six paths, six dacs, cascode, damper, wire estimates
           EN0..EN5 TRIM0_0..TRIM5_3
=========  ==========================================  ==========================

Sizing
------

- The cascode is 4000 um wide a side (two 1000 um devices with m=2 each,
  since the model bins stop at 1000 um). At 13 mA a side this is about
  3.5 uA/um, so vgs stays close to threshold and the source sits as high
  as the gate at VDD allows. The first cut used half the width and left the
  pair 2 to 28 mV short of its margin at ss (headroom table below).
- The pair devices are 640/0.15 (128 fingers). The width keeps vgs low so
  the tail node stays near 0.3 V at tt, and the pair stays saturated at
  the baseband peak.
- The degeneration is 6 ohm of n-diffusion (20/1) a side, the same
  resistor type as the bias, so gm times R (about 0.5) tracks over
  corners.
- The dump pair matches the input pair and shares its drain and source
  nodes, so a disabled path keeps its common-mode current in the chokes.
- The LO switch is 120/0.15 in 12 fingers, as the LO driver expects.
- The tail is built from 8/0.5 fingers. The base is nine instances of 24
  fingers (1728 um) and one trim unit is four fingers (32 um), so bit k
  switches 2^k units and code 8 gives 1984 um. The first cut had 1000 um at
  code 8, which ran the tail near 13 uA/um and left it 0 mV of margin at
  ss, 85 C. Twice the width at the same current lowers its overdrive, and
  the VB diode in the bias doubled with it.
- One unit is 1.6 % of the tail at code 8. The path gain moves by about
  0.6 of the tail's share, so a code is 0.97 % of path gain at tt
  (``benches/review/dac_step.sp``: the first harmonic of one path's current
  over a 0.125 V peak baseband, from operating points with the LO switch
  on). Code 15 gives +6.8 % and code 0 -8.7 %. The first cut's unit was
  0.8 % of the tail and gave 0.42 to 0.65 % of gain a code.
- In this cut each binary group is one instance, so the groups do not
  mismatch unit by unit.
- A bit's gate line is joined to VB by a pass gate and held at VSS by a
  1 um pull-down when the bit is off. The pass nmos is an nfet_01v8_lvt of
  2/0.35, 7 kohm at ss, -40 C and 1.62 V with VB near 0.79 V. The pmos
  beside it (1 um hvt) conducts there hardly at all.
- The enable inverter drives EN_B, the gates of both dump devices (about
  1.3 pF). Its nmos is 48 um in 20 fingers, because the first LO edge of a
  wake-up drops the dump sources by about 0.5 V in 0.2 ns and the nmos must
  hold EN_B near VSS against that kick (stress_1v8, attempt 4). Its pmos is
  a 2 um hvt device, since it is the one that leaks in power-down with EN
  high.

Baseband drive
--------------

We use VCM = 1.25 V and a = 0.125 V peak on each BB pin (0.25 V peak
differential on a pair). A DC sweep of one path at tt gave a first
harmonic of 10.4 mA of differential current with the 5th harmonic near
-80 dBc at this amplitude, which is the current the six-path sum needs
for 5 dBm. A larger amplitude drives the conducting device out of
saturation at the peak, because the cascode source sits only about
0.8 V up at tt. A lower VCM drops the tail node below the saturation
voltage of the DAC units.

Results
-------

These figures are from the schematic netlists with estimated wire loads,
with the first cut's sizes (half the cascode and DAC width of today).

=================================  ==========  ==================================
Figure                             Value       Deck
=================================  ==========  ==================================
Wanted sideband, 90 MHz            5.09 dBm    benches/blocks/core.sp, tt
Worst product (270 MHz)            -40.5 dBc   benches/blocks/core.sp, tt
fLO - 5fBB (30 MHz)                -45.2 dBc   benches/blocks/core.sp, tt
fLO + 7fBB (150 MHz)               -47.4 dBc   benches/blocks/core.sp, tt
Power from VDD                     42.2 mW     benches/blocks/core.sp, tt
Choke current, all paths enabled   23.44 mA    benches/blocks/core.sp, tt
Choke current, EN5 low             23.78 mA    benches/blocks/core.sp, tt, enable5=0
CPU time, 100 ns transient         36.5 s      benches/blocks/core.sp, tt, tstop 100 ns
=================================  ==========  ==================================

The CPU time includes about 8 s of model loading. The other products are below -65 dBc except 210 MHz (-48.2 dBc), which
with 270 MHz is a 3fLO sideband that the 1/3 duty removes only as far as
the 100 ps edges allow.

Headroom at the slow corner (benches/review/r1_headroom.sp, ss devices
with resistors and capacitors high, 1.62 V, two conducting paths at the
same baseband peak, the bias block at full ramp, chokes as 0.5 ohm at DC).
Each entry is vds minus vdsat, in mV, for the side that carries the peak
current. All figures are from the schematic.

===========  ==========  ========  ========  ======  ====
Temperature  Cascode     Cascode   Pair      Switch  Tail
             source (V)
===========  ==========  ========  ========  ======  ====
-40 C        0.574       942       52        -129    172
85 C         0.663       792       51        -171    78
===========  ==========  ========  ========  ======  ====

Every device that must stay saturated keeps at least 50 mV, and the cascode
source is above 0.5 V. The switch is meant to work in triode, so its
negative margin is expected. The first cut, run with an ideal 208 uA into
the VB diode, gave -25 and -42 mV on the pair and 67 and 0 mV on the tail.
With the bias block and the first cut's core the pair was at -2 and -28 mV
and the tail at 164 and 69 mV after the DAC was widened; doubling the
cascode then lifted the cascode source by about 60 mV. Lowering VCM to
1.20 V instead would have moved the pair to 37 and 10 mV and cost the tail
the same 50 mV, so VCM stays at 1.25 V.

Layout
------

The core is drawn by ``layout/core.tcl``, a Magic script that places the
kit's own device generators (nfet_01v8, pfet_01v8_hvt, nfet_g5v0d10v5,
res_generic_nd, res_high_po_1p41, cap_mim_m3_1 and the deep n-well
ring) and wires them with straight lines. ``make layout`` writes
build/layout/core.gds and a plot (below) is made from it by
``layout/plot.py``. Every size is a variable at the top of the script
and must equal the leaf schematics.

.. image:: plots/core_layout.png

Floorplan
~~~~~~~~~

The core is 481.4 um wide and 240.6 um high (0.116 mm2). From the
bottom edge up:

- A bundle of horizontal metal 3 lines: the three VB star tracks,
  BB0 to BB5, LO0 to LO5, VDD and VSS. The EN and TRIM pins sit at the
  bottom edge on metal 4, VB at its centre, and LO, BB, VDD and VSS at
  the left edge.
- Six columns at a 76.4 um pitch, one a path. Each column holds, from the
  bottom, the trim switches and enable inverter, the tail bank, the
  degeneration resistors with the LO switch, the dump pair and the input
  pair.
- The cascode: eight 1000/0.5 devices, each in its own isolated p-well
  over deep n-well, in two rows of four. The lower row is P N | N P and
  the upper row N P | P N about the two output trunks, so each side has
  its centroid on the trunks.
- The damper: the two high_po resistors beside the trunks and the six
  30 x 30 um MIM units above them. OUTP and OUTN leave at the top edge on
  metal 4.

Matching and wiring
~~~~~~~~~~~~~~~~~~~

- Each pair device is 8 segments of 16 fingers (5/0.15). The segments
  run ABBAABBA along one row and BAABBAAB along the next, for the input
  pair and for the dump pair.
- The tail bank is three rows of 92 unit fingers (8/0.5) under one
  generator each. The 60 bit fingers are spread evenly along every row,
  and each row ends in a dummy finger between two VSS strips.
- Pair and tail rows end in dummy segments at both ends of the row of
  six columns. A dummy has every terminal on VSS, so LVS drops it.
- Strips of one net are joined by a metal 2 bar over the fingers, and
  the bars reach metal 3 lines that run over the rows. Metal 4 risers
  join the lines of one net, with vias wherever a riser crosses a line
  of its own net.
- The six LO lines run the full width of the core, so they have equal
  length and each crosses all six columns. VB runs from its pin to a star
  point and then on its own track to each column.

Extraction
~~~~~~~~~~

Magic writes one device a finger, so the extracted core has 5,816
devices (with the dummies). The whole circuit then ran a 100 ns burst
at tt about 18 times slower than with the schematic core (table
below), so the simulated netlist is ``build/extracted/core_merged.spice``, made by
``layout/merge_fingers.py`` from Magic's netlist: fingers with the same
nets and length become one device (with nf and summed areas), devices
over the model's 1000 um width limit are split evenly, shorted dummies
are dropped and every wiring capacitor is kept. It has 226 devices and
17.6 pF of wiring capacitance, equal to Magic's.

A 100 ns run of the burst bench (700 ns cut to 100 ns, only OUTP and
OUTN saved) at tt, the other blocks as schematics, ngspice CPU time
of one run on one thread:

================================  ==========  ============
Core netlist                      Devices     CPU time (s)
================================  ==========  ============
Schematic, with wire estimates    about 240   63
Magic's extraction, per finger    5,816       1160
Merged extraction (signed off)    226         57
================================  ==========  ============

A full 700 ns burst at tt on the merged extraction ran in about 290 s
of wall time (signoff sim of the burst bench).

Wiring capacitance of the main nets, Magic's extraction of the layout,
total from the net to every other net:

==============  ==========  ==========================================
Net             fF          Note
==============  ==========  ==========================================
OUTP, OUTN      828, 835    503 fF of OUTP is to SP, under the P wells
SP, SN          3397, 3461  910 and 933 fF of it to VDD (well, gates)
VB              2107        tail-bank gate lines and stubs
LO0 to LO5      93 to 97    each line crosses the whole core
TAIL0 to TAIL5  422         lines over three tail-bank rows
BB0 to BB5      263 to 274
==============  ==========  ==========================================

Sign-off
~~~~~~~~

``signoff run signoff/core.toml`` passes: DRC (the kit's KLayout deck
and Magic's full rules), LVS against the core with its leaf cells and
without the estimated capacitors, the extraction (17,618 fF of wiring,
115,579 um2), and the row below on the merged extraction. The planted
fault (the SP risers stop short of the cascode source line) is refused
by LVS.

==============  ==========  ==========  ==========  ==========
Row             Limit       tt 27 C     ss -40 C    ff 85 C
==============  ==========  ==========  ==========  ==========
core_function   -30 dBc     -41.26      -42.76      -40.82
==============  ==========  ==========  ==========  ==========

After the enable nmos and the DAC's pass gates changed (commit 26c38e3),
``signoff run signoff/core.toml --only drc,lvs,pex`` passes with the same
area and 17,739 fF of wiring. The core bench alone (``signoff sim
signoff/core.toml core --corner CORNER``) then gave:

==============  ==========  ==========  ==========
Figure          tt 27 C     ss -40 C    ff 85 C
==============  ==========  ==========  ==========
core_function   -41.30      -45.32      -40.67
dac_step (%)    1.507       1.479       1.345
==============  ==========  ==========  ==========

At ss the worst product moved by 2.6 dB from the table above. The same
deck with the core netlist before the pass gates changed (24 um enable
nmos) gives -42.71 dBc, so the move comes with the pass gates. We have not
traced how.
The full core configuration, with its planted faults, was not run on this
commit.

The wanted sideband of the core alone at tt is 5.98 dBm. The bench
(``benches/core.sp``) drives VB from 208 uA into two 16/0.5 diodes, the
LO through 10 ohm with 100 ps edges and the baseband through 100 ohm,
with the chokes and the 100 ohm load. Devices are nominal.

Isolated well capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts the p-well to deep n-well capacitance as a linear area
term of 0.12 fF/um2 (the kit's extraction rules), with no junction model.
The isolated wells cover 4,875 um2 a side, which gives 0.59 pF, and the
whole extracted capacitance from SP and SN to VDD is 0.91 and 0.93 pF.
The schematic estimate (1.8 pF a side at 6,000 um2) assumed about
0.3 fF/um2 of junction capacitance, so the extracted netlist carries
about half of it. No device was added to the layout to make up the
difference.

Design failures
---------------

The first transient at tt stopped near 100 ns with a timestep too small.
The default trapezoid integration with ngspice's tight default
tolerances could not step through an LO edge with every switch and tail
node moving at once. The bench now uses Gear integration with
reltol 0.003, and the run completes.

The cascode as one 2000 um device had no valid model, because the
g5v0d10v5 bins end at 1000 um. Each side is now two 1000 um devices in
parallel, which the layout wants anyway to split the cascode about the
output trunks.

With a 160 um pair and VCM 1.2 V the tail node sat at 0.15 V, deep in
triode, and the pair went into triode at the peak. Widening the pair to
640 um and cutting the degeneration to 6 ohm fixed tt, but the same
stack is short by about 50 to 70 mV at the slow corner.

The first extraction missed the joins of the LO switch gates and of the
degeneration resistors to the switch. Two risers ended at the centre of
their target line, which left less overlap than the 0.32 um a via needs,
so no via was drawn there. LVS found it. Risers now end at the far edge
of their line.

The first pair segments were 16 times too wide, because the generator's
width is that of one finger and the script passed the segment's width.
LVS reported 10,240 um against 640 um, and the script now passes the
finger width.

The first DRC run found three rules broken in the trim switches and
channels: half of an integer width rounded to zero, which put the source
and drain vias on the gate pads (metal 1 spacing); the unused bottom
gate pad of a single-finger device was under the metal 1 minimum area;
and the metal 3 pads at riser crossings of the gate channels were under
the metal 3 minimum area. All three were fixed in the script and DRC
passes.

The first merged netlist failed in ngspice with no valid model, because
the 216 base fingers of a tail bank merged into one 1728 um device and
the kit's bins end at 1000 um. The merge now splits such a device evenly.

At ss, -40 C the trim bench chose codes 10 and 10 for paths 0 and 1 with
nominal devices, where all six should sit at 8. We ran the trim's paths run
with path 0 alone for 700 ns (ngspice with signoff's start-up file). Its
90 MHz amplitude in the window that the trim reads, from 220 ns, was still
1.5 % below its level at 590 ns, while the bit 3 gate line crept from 27 mV
below VB to 7 mV above it with a time constant near 250 ns. The pass gates
were a 1 um standard nfet and a 1 um hvt pfet, and with VB near 0.79 V at
1.62 V and -40 C both sat near or below threshold (about 220 kohm for the
nfet). The line then followed VB slowly after the operating point, and the
tail's LO swing pumped it above VB. The nfet is now an lvt device of 2/0.35
(7 kohm there). The same deck then settles within 0.3 % by 60 ns and stays
flat, and the trim at ss, -40 C chooses code 8 for every path. The bursts
moved with it (stress_1v8, attempt 4).

The enable inverter first had a 1 um nmos, and EN_B went 0.17 V below VSS
at wake-up at ff, the largest pair of the whole circuit. Its nmos is 48 um
now (stress_1v8, attempt 4).

With the 48 um nmos the logic row needs 75.1 um, and the column width was
set by the widest tail-bank row alone (75.4 um). The planted DAC fault
halves bit 3, which narrows the column to 72.2 um, so its layout broke the
metal 3 spacing to the next column and the fault no longer built. The
column is now as wide as the wider of the two rows. The drawn core is
unchanged, and ``signoff run signoff/core.toml --only drc,lvs,pex,faults``
passes with both faults caught.

Known problems
--------------

- With EN5 low the choke current rises by 0.34 mA (1.5 %), because the
  dump pair, with its gates at VDD, keeps the tail node higher than the
  input pair does. The dump pair may need a lower gate drive.
- The wider cascode adds drain capacitance on OUTP and OUTN, which tunes
  the chokes toward fLO. Against the 50 ohm a side of the load it costs
  little, and the burst bench gives 4.47 dBm at
  ss, -40 C and 4.44 dBm at ss, 85 C on the schematic with the new sizes
  (first cut 4.15 and 3.50 dBm).
- The binary DAC groups are single instances, so unit mismatch is not
  modelled independently yet.
- The gate line of a bit that is off is held by a 1 um pull-down, and the
  tail's LO swing kicks it about 43 mV below VSS in a burst and in the
  ramp-down at ff, 85 C. The
  hvt pmos of that bit's pass gate then sees 2.023 V from source to body,
  the core's largest pair after attempt 4 of stress_1v8.
