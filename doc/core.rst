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
