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

Every figure below is from the schematic netlists with estimated wire
loads, simulated in ngspice. No layout exists yet, so there are no
extracted figures.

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
Load                        100 ohm              differential, 1 uH chokes with
                                                 Q 30 from each output to VDD
==========================  ===================  ==============================

Performance
-----------

Mid-scale trim codes, every path enabled. Runs of the burst bench
(``benches/burst.sp``) by ``signoff sim signoff/wethex.toml burst`` at the
corner given, and of the sleep and startup benches, on the schematic.

==============================  =========  =========  =========  =========  ===========
Figure                          tt 27 C    ss -40 C   ss 85 C    ff 85 C    Limit
==============================  =========  =========  =========  =========  ===========
Worst product, DC to 330 MHz    -44.6 dBc  -48.2 dBc  -40.2 dBc  -45.1 dBc  -30 dBc
Wanted sideband, 90 MHz         5.33 dBm   4.15 dBm   3.50 dBm   5.09 dBm   3 dBm at ss
Wake-up to within 1 dB          78.6 ns    114.3 ns   107.6 ns   62.0 ns    200 ns
Supply power in a burst         43.3 mW    30.5 mW    34.7 mW    53.0 mW    55 mW at tt
Largest 1.8 V device voltage    2.264 V    2.041 V    2.059 V    2.411 V    1.98 V
Largest 5 V device voltage      1.176 V    1.280 V    1.149 V    1.092 V    5.5 V
Power-down current                                               4.27 uA    5 uA at ff
Bias loop current at start-up   10.3 uA    8.1 uA                12.5 uA    1 uA
==============================  =========  =========  =========  =========  ===========

The worst product is the 3fLO sideband at 270 MHz (210 MHz at ss, 85 C),
which the 1/3 duty removes only as far as the LO edges allow. The 1.8 V
device row is missed: inner nodes of clocked standard cells in the
sequencer reach those voltages, see the design review (R3).

Modes
-----

- Power-down (PD high): RAMP_EN falls at once and the tail currents ramp
  down over about 100 ns. SLEEP rises 24 SCLK cycles (300 ns) after PD,
  which gates the clock, forces every LO low and shuts the bias loop.
- Wake-up (PD low): SLEEP and every delay stage clear at once, the LO is
  legal within 5 clock cycles, the bias loop starts and the tails ramp up.
- Trim: EN selects one path, the other five dump their tails into their
  dump pairs, so the common-mode current in the chokes stays the same.

Gain trim
---------

Each path has a tail of 117 base units and binary units of 1, 2, 4 and 8,
so code 8 is mid-scale. At tt one code moves the path gain by about
0.53 % (measured on path 0 between codes 8 and 12 by the trim bench), so
the range is about +-4 %, short of the +-6 % budget, because the pair's
gain grows more slowly than its tail current.
