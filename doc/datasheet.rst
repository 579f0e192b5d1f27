Wethex datasheet
================

Wethex is a six-path polyphase upconverter for a burst-mode transmitter in
SKY130. A 480 MHz clock drives a six-phase LO generator at 80 MHz with 1/3
duty. Each of six switched-transconductor paths multiplies its phase of a
10 MHz baseband by its LO phase, and the path currents sum in one shared
g5v0d10v5 cascode pair into a 100 ohm differential load fed through 1 uH
chokes. The wanted sideband is at 90 MHz. A four-bit tail DAC in each path
trims the path gains, and a sequencer ramps the tail currents on every
power-down and wake-up.

Every whole-circuit figure below simulates the drawn core's extraction
(fingers merged, all of Magic's wiring capacitance) in ngspice, with the
bias, LO generator, logic rails and sequencer as schematics and the
sequencer's kit cells extracted from the kit's layouts. The figures come
from the ``.ci/run`` pass of commit 209f66c in a fresh clone.

Operating conditions
--------------------

==========================  ===================  ==============================
Parameter                   Value                Note
==========================  ===================  ==============================
Supply VDD                  1.62 to 1.98 V
Temperature                 -40 to 85 C
Clock CLK                   480 MHz, 0 to VDD    100 ps edges, 50 ohm source
Baseband common mode        1.25 V               every BB pin
Baseband amplitude          0.125 V peak         each pin, full scale
Baseband source             100 ohm              each pin
PD and EN sources           100 ohm              each pin
Load                        100 ohm              differential, 1 uH chokes with
                                                 0.5 ohm and Q 30 from each
                                                 output to VDD
==========================  ===================  ==============================

Performance
-----------

Mid-scale trim codes, every path enabled. Runs of the burst bench
(``benches/burst.sp``), the sleep bench and the startup bench by
``signoff run signoff/wethex.toml``, extracted core.

==============================  =========  =========  =========  =========  ===========
Figure                          tt 27 C    ss -40 C   ss 85 C    ff 85 C    Limit
==============================  =========  =========  =========  =========  ===========
Worst product, DC to 330 MHz    -43.8 dBc  -39.7 dBc  -44.0 dBc  -45.4 dBc  -30 dBc
Wanted sideband, 90 MHz         5.94 dBm   4.53 dBm   4.59 dBm   5.88 dBm   3 dBm at ss
Wake-up to within 1 dB          107.1 ns   159.9 ns   143.3 ns   84.0 ns    200 ns
Supply power in a burst         46.9 mW    31.1 mW    37.8 mW    57.8 mW    55 mW at tt
Largest 1.8 V device voltage    1.940 V    see note   1.781 V    2.143 V    1.98 V
Largest 5 V device voltage      1.303 V    1.335 V    1.263 V    1.288 V    5.5 V
Power-down current                                               4.71 uA    5 uA at ff
Bias loop current at start-up   10.3 uA    8.2 uA                12.5 uA    1 uA
==============================  =========  =========  =========  =========  ===========

The worst product is the 3fLO sideband at 270 MHz, which the 1/3 duty
removes only as far as the LO edges allow. The 1.8 V device row is missed
at ff, where the supply equals the limit. The largest pair is the core's
enable inverter at wake-up, then the bias and the clock gate, after three
recorded attempts (logic rails below VDD among them). At ss, -40 C the
bench reads 72.66 V, which is no circuit voltage: the operating point
fails with PD high from time zero and two inner nodes of the sequencer's
extracted flops spike within the first 6 ns.

The drawn core alone (``benches/core.sp``, nominal devices, LO and
baseband from the bench) gives -41.3, -42.8 and -40.8 dBc at tt, ss and
ff and 5.98 dBm at tt. It measures 481.4 by 240.6 um.

Modes
-----

- Power-down (PD high): RAMP_EN falls at once and the tail currents ramp
  down over about 90 to 110 ns, to 1 % of full within 200 to 270 ns at
  every corner. SLEEP rises 24 SCLK cycles (about 290 ns) after PD, which
  gates the clock, forces every LO low and shuts the bias loop; under
  0.5 % of the tail is left then.
- Wake-up (PD low): SLEEP and every delay stage clear at once, the LO is
  legal within 5 clock cycles, the bias loop starts and the tails ramp up.
- Trim: EN selects one path, the other five dump their tails into their
  dump pairs, so the common-mode current in the chokes stays the same.

Gain trim
---------

The trim bench (``benches/trim.py``) measures each path alone at 27 C and
1.8 V with the other five dumping their tails, picks the codes and holds
them for a burst at the corner. On the extracted core with two fixed
mismatch samples the worst product after trim is -43.40 and -43.34 dBc at
tt, -40.19 and -39.39 dBc at ss and -44.72 and -44.73 dBc at ff, with every
code 7 to 9. ``make trim`` runs it at tt and prints the worst product
before and after.

Each path's tail at code 8 is 1984 um of 8/0.5 fingers. One code is a
unit of 32 um (1.6 % of the tail), which moves the path gain by 0.97 % at
tt (``benches/review/dac_step.sp``, schematic), so codes 15 and 0 reach
+6.8 % and -8.7 %. On one mismatch sample the trim did not improve the
worst product, see the integration notes.

Plots
-----

The plots are generated by ``doc/plots/make_plots.py`` from the burst
bench's run at ss, 1.62 V, -40 C on the extracted core in the ``.ci/run``
pass named above.

.. image:: plots/spectrum.png

.. image:: plots/wakeup.png

The wake-up plot shows the 90 MHz output in a 33 ns window centred on
each instant. PD falls at 0 ns and rises again at 310 ns. The output
reaches 1 dB of its final level 160 ns after PD falls, and after PD rises
it follows the tail ramp down to below -30 dBm before SLEEP stops the LO.

.. image:: plots/core_layout.png

The layout of the core, from ``make layout-plot``.
