Wethex datasheet
================

Wethex is a six-path polyphase upconverter for a burst-mode transmitter, a
hard macro in SKY130. A 480 MHz clock drives a six-phase LO generator at
80 MHz with 1/3 duty. Each of six switched-transconductor paths multiplies
its phase of a 10 MHz baseband by its LO phase, and the path currents sum
in one shared g5v0d10v5 cascode pair into a 100 ohm differential load fed
through 1 uH chokes. The wanted sideband is at fLO + fBB = 90 MHz, and the
polyphase sum cancels the image, the LO leakage, the 2nd to 4th LO-harmonic
sidebands and the third-order counter-intermodulation. A four-bit tail DAC
in each path trims the path gains, and a sequencer ramps the tail currents
on every power-down and wake-up, so the macro gives full power within
200 ns of PD falling.

::

      CLK 480 MHz              PD          EN[5:0]   TRIMk[3:0]
          |                     |             |           |
   +------v-----------+ SLEEP +-v---+         |           |
   | logen            |<------| seq |         |           |
   | clock gate       |  SCLK +--+--+         |           |
   | 6 flip-flops     |--------^ | RAMP_EN    |           |
   | NOR3 feedback    |      +---v-------+    |           |
   | LO drivers       |      | bias      | VB |           |
   +--------+---------+      | beta mult |--+ |           |
         LO[5:0]             | ramps     |  | |           |
            |                +-----------+  | |           |
   +--------v-------------------------------v-v-----------v--+
   | core: shared g5v0d10v5 cascode pair, gates at VDD        |
   |       6 x path (degenerated pair, dump pair, LO switch)  |
   |       6 x dac tail bank, common-mode damper              |
   +--------------+--------------+-------------------------+--+
                OUTP           OUTN  -> 1 uH chokes to VDD, 100 ohm load

Pins
----

==================  =============  ===========================================================
Pin                 Direction      Function
==================  =============  ===========================================================
VDD, VSS            supply         1.62 to 1.98 V, see Limitations for 1.98 V
CLK                 input          480 MHz clock, 6 fLO; keeps running for
                                   about 300 ns after PD rises
PD                  input          power-down, high is off, asynchronous
EN0 to EN5          input          path enables, static; a disabled path dumps its tail
TRIM0_0 to TRIM5_3  input          4-bit gain trim of each path, bit 0 the LSB, mid-scale 8
BB0 to BB5          analog input   six-phase baseband, path k at +60k degrees
OUTP, OUTN          analog output  open drains of the cascode pair
==================  =============  ===========================================================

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

Electrical characteristics
--------------------------

The table is generated from signoff's values tables (``spec/values.csv``)
of ``signoff/wethex.toml``, ``signoff/core.toml`` and ``signoff/logen.toml``
in the run named at its head. Minimum and maximum are taken over the specification's corners
(tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with 85 C added for output
power, ff at 1.98 V and 85 C) and over the two fixed mismatch samples of
the trim rows. Every whole-circuit figure simulates the drawn core's and
LO generator's extractions (fingers merged, all of Magic's wiring
capacitance) with the bias, logic rails and sequencer as schematics, and
the sequencer's kit cells extracted from the kit's layouts. The LO
generator's own row (``logen_skew``) runs on its merged extraction alone,
loaded by the extracted core. Mid-scale trim codes unless the row says
otherwise.

.. include:: datasheet_table.inc

Notes on the table:

- The worst product at every corner and on every mismatch sample is the
  wanted sideband's third harmonic at 270 MHz, which the voltage-dependent
  drain capacitance of the output makes.
- The largest 1.8 V device voltage is missed at tt and at ff, where the supply equals
  the limit, see Limitations.
- The LO skew and duty error are the project's own rows, from the LO
  generator's budgets: the LO lines' edges in the burst's spectrum window,
  at nominal devices. Under mismatch the LO generator's own row holds the
  skew on its extraction at every corner (9.94 ps at most, on ss sample 2);
  in the trim's corner bursts the largest edge offset is 3.3 and 5.0 ps at
  tt, 5.8 and 10.7 ps at ss and 2.0 and 3.6 ps at ff.
- The DAC step is the core's gain change a code from code 4 to code 8 with
  every path on (``signoff/core.toml``). The trim margin is the number of
  codes left between the chosen codes and the ends of the range. Both are
  rows of the project's own.
- The sequencer's slack comes from the routed block at its slow corner
  (ss, -40 C, 1.28 V Liberty, because the sequencer's rail sags to 1.29 V)
  and its fast corner, with a 5 % derate.

Power-down and wake-up
----------------------

===============================================  ================================
Event                                            Timing
===============================================  ================================
PD rises                                         RAMP_EN falls at once
Tail currents ramp down                          most of the way before SLEEP.
                                                 On the bias block alone (nominal
                                                 resistors and capacitors, static
                                                 tail drains) 1 % of full is
                                                 reached within 200 to 270 ns; in
                                                 the macro it is not reached
                                                 before SLEEP.
SLEEP rises                                      24 SCLK cycles after PD, about
                                                 300 ns, and cuts the tail
                                                 current that is still flowing.
Asleep                                           clock gated, every LO low, bias
                                                 loop off
PD falls                                         SLEEP and the delay line clear
LO legal                                         within 5 clock cycles (10 ns)
Bias loop starts, tails ramp up                  output within 1 dB of final
                                                 after 84 to 152 ns
===============================================  ================================

The sequencer counts SLEEP's delay on the LO, so CLK must keep running for
about 300 ns after PD rises. If the clock stops earlier, SLEEP never rises:
the tails still ramp down, but the bias loop stays on and the power-down
current is not reached until the clock runs again.

PD reaches the sequencer through an RC filter that slows its edge to about
10 ns. The filter does not reject short pulses, so PD must be free of
glitches. A PD pulse that ends before SLEEP leaves the LO running and ramps
the tails back up. The wake-up plot below shows the envelope at ss, 1.62 V,
-40 C, the slowest corner.

Production trim
---------------

The trim equalises the six path gains. It is done once, at 27 C and 1.8 V,
and the codes are held over supply and temperature.

1. Set every code to 8 and apply full-scale baseband.
2. Enable one path at a time with EN. After 60 ns, measure the 90 MHz
   amplitude over one baseband period (100 ns).
3. With path 0 alone, measure again at codes 4 and 12. This gives the gain
   a code below and above mid-scale.
4. For each path, pick the code that brings its gain nearest the mean of
   the six, using the step below mid-scale for a path that is high and the
   step above for a path that is low.
5. Hold the codes.

The gain a code is about 1.8 % below mid-scale and 0.8 % above it at tt
(single path, trim bench), because the pair runs nearer current limiting at
the lower codes. On the two fixed mismatch samples of the sign-off the path
gains lie within 0.23 to 0.32 % of each other (largest over smallest, every
corner), less than one code, so the trim leaves every code at 8 and the
worst product, set by the 270 MHz product of the output, does not change.
The model's trim yield (below) shows where the trim starts to matter.

Plots
-----

Output spectrum at tt from the burst bench, extracted core and LO
generator. The dashed line
is the specification's -30 dBc.

.. image:: plots/spectrum.png

Wake-up and power-down at ss, 1.62 V, -40 C, extracted core and LO
generator: the 90 MHz
output in a 33 ns window centred on each instant. PD falls at 0 ns and rises
at 310 ns.

.. image:: plots/wakeup.png

The burst's spectrum above runs to 570 MHz, and the dotted line marks the
end of the judged window. The model's spectrum to 630 MHz on the parameters
of tt sample 1 is below. The 5th and 7th LO sidebands sit at 390 and
570 MHz, beyond the judged window:

===================  ===========  ===========  ===========  ===========  ==============
Sideband             tt, 27 C     ss, -40 C    ss, 85 C     ff, 85 C     Model, tt
===================  ===========  ===========  ===========  ===========  ==============
5fLO - fBB, 390 MHz  -14.40 dBc   -14.12 dBc   -14.40 dBc   -14.58 dBc   -13.86 dBc
7fLO + fBB, 570 MHz  -17.63 dBc   -18.31 dBc   -18.37 dBc   -17.51 dBc   -17.01 dBc
===================  ===========  ===========  ===========  ===========  ==============

The transistor columns are the burst bench's figures (``sideband5_dbc``,
``sideband7_dbc``, judged by no row) in the table's run; the model column is
``make model-spectra`` on tt sample 1's parameters (doc/model.rst).

.. image:: plots/sidebands.png

Trim yield of the model over 300 mismatch draws (seed 7), before and after
its own trim, at the measured spread and at three and ten times it.

.. image:: plots/trim_yield.png

The layout of the core, 481.4 by 240.6 um.

.. image:: plots/core_layout.png

The layout of the LO generator (``make logen-plot``), 106.8 by 114.9 um,
12,275 um2 by sign-off's area figure.

.. image:: plots/logen_layout.png

The plots come from ``doc/plots/make_plots.py --update`` (matplotlib): the
spectrum and wake-up from the burst bench's runs at tt and at ss, -40 C in
the table's run, the model plots from ``make_plots.py --model --update``,
and the layouts from ``make layout-plot`` and ``make logen-plot``.

Limitations
-----------

- The 5th and 7th LO sidebands (5fLO - fBB at 390 MHz and 7fLO + fBB at
  570 MHz, -14.6 to -14.1 dBc and -18.4 to -17.5 dBc on the transistors)
  are inherent to six paths. An external low-pass must remove them and
  every harmonic of the LO above 330 MHz.
- The largest voltage across a 1.8 V device is 2.14 V at ff, 1.98 V
  supply and 85 C, and 2.02 V at tt, against the specification's 1.98 V.
  It is out of reach after three recorded attempts (doc/attempts/), and a
  fourth moved the enable inverter out of the worst pairs. The largest
  pairs are now in the LO generator: the clock gate's CLK nmos as SLEEP
  rises with CLK running at ff, and a driver latch's master hold nmos as
  PD falls at tt. At ff the supply equals the limit, and every logic rail
  returns to VDD in power-down.
- The LO generator's skew and duty budgets (10 ps and 20 ps) hold at
  nominal devices over the corners, on its extraction in the whole
  circuit (duty error 4.6 to 16.4 ps, the largest at ss, 85 C). Under
  mismatch its own row holds with 0.06 ps to spare on one sample at ss,
  -40 C, and the trim's corner burst on that sample reads 10.7 ps; the
  rejection after trim is -41.8 and -41.7 dBc there.
- The model agrees with the transistors within 1.9 dB at tt (the
  specification's comparison), but reads the worst product 3.7 and 4.5 dB
  low at ss, -40 C and 85 C, where the output's 270 MHz product grows
  faster than the model's cubic term (``make model-params``, doc/model.rst).
- Figures are from simulation: ngspice on the kit's models, the core
  extracted with capacitance only. Noise is not included.
