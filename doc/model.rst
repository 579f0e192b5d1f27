Real-number model
=================

The model (model/wethex.sv, module ``wethex_model``) is a SystemVerilog
description of the macro that runs in Icarus (``iverilog -g2012``). The
sequencer inside it is the RTL itself (rtl/seq.sv). The LO ring, the six
mixer paths, the bias ramp and the load are written as their equations. It
runs the long spectra, the sideband levels and the trim-yield sweeps, and the
logic bench is built around it (doc/logic.rst).

Equations
---------

The ring is six flops on the gated clock (CLK AND NOT SLEEP) with
D1 = NOR(Q2, Q3, Q4), as in the LO generator. LO[k] is Q(k+1) AND NOT SLEEP,
and SCLK, the sequencer's clock, is LO0. The ring starts from a random
two-state value drawn with ``$urandom`` from a fixed seed, because a
four-state ring started at X stays X (see below).

Each LO edge reaches its path after ``lo_delay`` plus the phase's own rising
or falling offset (``rise``, ``fall``) plus the path's own delay (``delay``).
The output loop runs at a fixed step of 1/48 of the clock period (43.4 ps) and
takes, for every path, the share of the step in which its LO was high, so
offsets of a fraction of a picosecond still count.

Path k carries the differential current

    i_k = gain_k (1 + dac_step (code_k - 8)) (v_k - compression_k v_k^3) LO_k(t) tail(t)

with v_k = BB[k] - BB[k+3], the voltage between the gates of its pair, and
i_k = 0 while EN[k] is low. The six currents sum into the differential load:
the 100 ohm resistor, both chokes in series, the damper (both sides in series)
and half of one side's capacitance. Half the summed current flows through that
load, with the sign of a current drawn from OUTP, so v = -(Z/2) sum(i_k). The
load is stepped exactly for a current held over each step. A small term for the drains' charge nonlinearity is added
to the output:

    out = v + output_cubic d(v^3)/dt

The tail follows RAMP_EN at a constant rate after a dead time in each
direction, and SLEEP holds it at zero.

We left the baseband out of the path delay. At 10 MHz a delay of 10 ps turns
the baseband by 0.04 degrees.

Ports
-----

======================  =========  ==================================================
Port                    Direction  Function
======================  =========  ==================================================
clk                     input      480 MHz pin clock
pd                      input      power-down, high is off
en[5:0]                 input      path enables
trim[23:0]              input      path k code at [4k+3:4k], mid-scale 8
bb0 to bb5              real in    baseband pins in volts
out                     real out   V(OUTP) - V(OUTN) in volts
tail                    real out   tail current as a share of full
sleep, ramp_en          output     the sequencer's outputs
lo[5:0]                 output     LO phases, without the edge offsets
======================  =========  ==================================================

Icarus takes real ports as they are. The inputs are read once a step, so a
bench drives them at the middle of each step (model/tb_run.sv does).

Parameters
----------

A parameter file is named with ``+params=FILE``. It holds one ``name value``
pair a line in SI units, with ``#`` starting a comment, and per-path names end
in the path number (``gain0`` to ``gain5``). An unknown name, a missing value,
an empty file or a missing file stops the run with a fatal error. Without a
file the defaults below apply.

======================  ================  ==============================================
Name                    Default           Source
======================  ================  ==============================================
gain0..5 (S)            41.6e-3           core DC sweep at tt (doc/core.rst)
compression0..5         0                 trim run, 110 MHz against 90 MHz
rise0..5, fall0..5      0                 trim run, LO crossings at half the line's high
delay0..5               0                 trim run, the wanted phase beyond the LO edges
dac_step                0.0097            review deck dac_step.sp at tt (doc/core.rst)
lo_delay                150e-12           any value above the largest negative offset
ramp_up_delay, _time    20e-9, 81e-9      bias ramp bench at tt (doc/bias.rst)
ramp_down_delay, _time  8.8e-9, 194.4e-9  bias ramp bench at tt (doc/bias.rst)
load_resistance         100               bench fixture
choke_inductance        1e-6              bench fixture
damper_resistance       0 (none)          1000 in extracted sets (the core's damper)
load_capacitance        0                 not extracted
output_cubic            0                 a run with every path on, 270 MHz bin
time_step               2.0833e-9 / 48
======================  ================  ==============================================

The ramp-down is fitted through the 90 % and 1 % points of the bias ramp bench
rather than its 90 % and 10 % points, so it ends no earlier than the
transistors' ramp. The files in model/ramps/ hold the ramps of tt, ss at
-40 C and 85 C, and ff at 85 C.

Other plusargs: ``+awake`` starts with the tail at full, ``+ring_seed=N``
changes the ring's seed, ``+ring_state=N`` starts the ring in state N and
``+ring_x`` starts it at X.

Extraction
----------

model/params.py takes the parameters from one trim run of the whole circuit
(benches/trim.py). The run enables one path at a time at code 8, then path 0
alone at codes 4 and 12, then every path at half the baseband amplitude, and
saves v(outp), v(outn) and the six LO lines at the core's gates. The model
takes the window at code 12 for its DAC step.

- Each window's bins come from benches/spectrum.py, less the decay that the
  chokes leave after the enable change (L/R of about 21 ns, 60 ns before the
  window). The decay's size is taken from the window's mean, since the chokes
  hold the differential output at 0 V in steady state. Without this step the
  path delays came out up to 3.5 ps wrong on model-made data. On the
  transistor runs it moves a path's wanted amplitude by at most 0.17 % and
  the DAC step from 1.024 to 0.986 % a code (sample 1). With the corrected
  amplitudes the trim's own rule would give path 2 of sample 1 code 9 instead
  of 8, and sample 2 keeps code 8 on every path. Path 2 of sample 1 lies near
  the middle between two codes.
- Phases are referred to time zero, because the windows start 160 ns apart,
  which is not a whole number of LO periods.
- The DAC step is the change of path 0's wanted amplitude between its two
  windows, over the code difference.
- Rising and falling crossings of each LO line at half its own high level
  give ``rise`` and ``fall`` against LO0's rising edge, averaged over every
  window.
- ``compression`` comes from the fLO + 3fBB product (110 MHz) over the wanted
  one, x / (1 - 3x) with x = compression A^2 / 4 and A = 0.25 V, after the
  load's response and the path's baseband phase are taken out.
- ``gain`` is the wanted amplitude over the model's own gain for that path's
  duty and compression. ``delay`` is the phase of the wanted sideband that the
  LO edges do not account for.
- ``full_swing`` scales every gain to a run with every path on and takes
  ``output_cubic`` from its 270 MHz bin, fitted against the third power of
  that run's own output.

model/predict.py runs the model with every path on at the given codes and
returns the worst product over bins 0 to 33 of one 100 ns window, as
benches/spectrum.worst_product defines it::

   python3 model/predict.py TRIM.raw --gain-code 12 [--full-swing BURST.raw:120] [--transistors DBC]

The tests are tests/test_model.py (ideal sidebands, one gain error, edge
direction, DAC step, compression, garbled parameter files) and
tests/test_params.py (a round trip through model-made trim data, swapped
edges, the drain term, the scaling, the worst product picked either way,
garbled schedules and vectors).

Agreement with the transistors
------------------------------

The trim bench (``benches/trim.py``) makes the comparison at tt on each of
the two fixed mismatch samples. Its paths run at 27 C and 1.8 V holds, after
the six single-path windows and the two DAC windows, one more slot with every
path on at half the baseband amplitude. ``params.extract`` takes the path
ratios, the DAC step, the compression and the LO edges from the single-path
windows, and ``params.full_swing`` takes the gain scale and the drain term
from the half-amplitude slot. The model then predicts the corner burst at full
amplitude with the codes that the trim chose, and the bench prints
``model_error_db``, the absolute difference from the transistors' worst
product. The prediction is not fitted to the run it is compared with: the
burst has twice the amplitude, where the drain term's product is 12 dB
stronger relative to the wanted sideband, and its own codes.

=================================  ==============  ==============
Figure                             Sample 1        Sample 2
=================================  ==============  ==============
Codes chosen                       8 8 8 8 8 8     8 8 8 8 8 9
Transistors, worst product         -43.89 (270)    -42.89 (270)
Model, worst product               -45.87 (270)    -45.26 (270)
Error                              1.98 dB         2.38 dB
=================================  ==============  ==============

The figures in parentheses are the product's frequency in MHz, from the trim
bench at tt in the ``.ci/run`` pass of commit 4f09b42 (extracted core, LO
generator after its rework). The model reads the 270 MHz product about 2 dB
low on both samples, which is inside the specification's 3 dB. Before the LO
generator's rework (``.ci/run`` pass of commit cbe8fe3) the errors were 2.16
and 1.80 dB.

Before the half-amplitude slot existed, the parameters came from the trim run
alone, and the model missed by far. On the trim runs of an earlier schedule
(every code 8, path 0 at code 12 in the last window):

=================================  ==============  ==============
Figure                             Sample 1        Sample 2
=================================  ==============  ==============
Transistors, worst product         -43.46 (270)    -44.27 (270)
Model, trim run only               -51.90 (150)    -57.20 (70)
Error, trim run only               8.44 dB         12.93 dB
Model, scaled to sample 1's burst  -44.49 (270)    -44.48 (270)
Error, scaled                      1.03 dB         0.21 dB
=================================  ==============  ==============

These rows are from ``python3 model/predict.py trim_paths_ttN.raw --gain-code
12 --transistors DBC``, with ``--full-swing burst_tt1.raw:120`` for the scaled
rows. For sample 1 the scaled row takes its drain term from the very run it is
compared with, so it agrees by construction, which is why the bench uses a
half-amplitude slot of its own.

With the trim run alone the model misses, for two reasons that the data show.

- The transistors' worst product is the third harmonic of the wanted sideband
  at the output (3 x 90 = 270 MHz). In the burst of sample 1 the 210 MHz
  product (2 x 90 - 390) is 4.1 dB below it, where a cubic on the output
  predicts 4.8 dB, and the two phases agree with one cubic coefficient within
  3.3 degrees. Its phase is near -90 degrees against the wanted cubed, which
  is what a voltage-dependent capacitance on the drains gives. A path alone
  swings the output about 18 times less than a burst, so its window cannot
  show this term.
- A path alone in trim mode gives a third of its share of the burst's wanted
  sideband (48.5 mV against 873 mV for six paths, sample 1). In every trim
  window both drains swing together by 0.45 V peak at 80 MHz and 0.20 V at
  160 MHz (0.026 V and 0.025 V in the burst), down to 1.19 V. The 110 MHz
  product of a lone path (-24.8 dBc) comes with that swing, so the extracted
  ``compression`` (about 3.1 per V^2) probably describes trim mode and not a
  burst. With or without it the scaled model's worst product moves by less
  than 0.1 dB (sample 1: -44.49 dBc with it, -44.41 dBc without).

The trim still sets the path ratios, the DAC step and the LO timing, and the
drain term and the gain scale need a run with every path on.

Long runs
---------

These are make targets, not part of CI. Each writes its table and command
here. They read model/params/tt_sample1.par and tt_sample2.par, which
``benches/trim.py`` extracted from its tt runs in the ``.ci/run`` pass of
commit a6dd7eb, after the LO generator's rework; the tables below were made
on those files.

Long spectra (the 5th and 7th sidebands lie outside the judged window):

.. begin spectra

``make model-spectra  # python3 model/sweeps.py spectra --periods 10``

10 baseband periods after 200 ns of settling, 1 MHz bins from DC to 640 MHz.

===========  ==============  ==============  ==========================  =====================================
Parameters   5fLO-fBB (dBc)  7fLO+fBB (dBc)  Worst, DC to 330 MHz (dBc)  Highest bin off the 10 MHz grid (dBc)
===========  ==============  ==============  ==========================  =====================================
ideal paths  -13.96          -16.90          -94.9 (70 MHz)              -91.1                                
tt sample 1  -13.86          -17.01          -45.9 (270 MHz)             -89.5                                
tt sample 2  -13.88          -16.97          -45.3 (270 MHz)             -88.1                                
reference    -13.98          -16.90                                                                           
===========  ==============  ==============  ==========================  =====================================

.. end spectra

Trim yield over mismatch draws of the model (worst product DC to 330 MHz,
before trim at code 8 and after the model's own trim):

.. begin yield

``make model-yield  # python3 model/sweeps.py yield --draws 300 --seed 7 --scales 1 3 10``

300 draws a row, seed 7. Spread 1 draws path gain (sigma 0.294 %), LO rising and falling offsets (sigma 6.48 and 6.41 ps) and path delay (sigma 3.26 ps) independently a path, from the spread across paths in the two tt samples; the other rows scale every sigma. The base is tt sample 1 with its drain nonlinearity.

======  ==================  ==================  =================  =================  ===================  ==================
Spread  Before, <= -30 (%)  Before, <= -40 (%)  After, <= -30 (%)  After, <= -40 (%)  After, median (dBc)  After, worst (dBc)
======  ==================  ==================  =================  =================  ===================  ==================
1       100.0               100.0               100.0              100.0              -45.8                -45.6             
3       100.0               96.7                100.0              97.7               -45.4                -37.4             
10      94.0                0.7                 98.7               5.3                -35.0                -25.4             
======  ==================  ==================  =================  =================  ===================  ==================

.. end yield

At the measured spread the drain term's 270 MHz product holds every draw near
-45.8 dBc, before and after trim. The trim corrects only gain, so at ten times
the spread, where the LO offsets reach tens of picoseconds, most draws stay
above -40 dBc after trim.

Supply and temperature:

.. begin corners

``make model-corners  # python3 model/sweeps.py corners --periods 10``

=======  ==============  ==============  ==========================  ==============================
Corner   5fLO-fBB (dBc)  7fLO+fBB (dBc)  Worst, DC to 330 MHz (dBc)  Highest bin off the grid (dBc)
=======  ==============  ==============  ==========================  ==============================
ss_cold  -13.80          -17.06          -45.1 (270 MHz)             -88.7                         
ss_hot   -13.77          -17.10          -48.5 (270 MHz)             -88.9                         
ff_hot   -13.96          -16.91          -46.8 (270 MHz)             -90.2                         
=======  ==============  ==============  ==========================  ==============================

.. end corners

The parameters of these rows come from ``make model-params``: the trim
bench's paths run at each corner's own temperature and supply, nominal
devices, extracted core (``TRIM_AT_CORNER=1``), commit 26c38e3. The same
runs compare the model's prediction of the corner burst, with the codes
chosen there, against the transistors:

=======  ======================  ======================  ==========  ===========
Corner   Transistors (dBc)       Model (dBc)             Error (dB)  Codes
=======  ======================  ======================  ==========  ===========
ss_cold  -41.37 (270 MHz)        -45.07 (270 MHz)        3.70        8 8 8 8 8 8
ss_hot   -44.07 (270 MHz)        -48.53 (270 MHz)        4.45        8 8 8 8 8 8
ff_hot   -45.02 (270 MHz)        -46.81 (270 MHz)        1.79        8 8 8 8 8 8
=======  ======================  ======================  ==========  ===========

The specification compares the model with the transistors at tt only, where
the error is 2.0 to 2.4 dB. At ss it reads the 270 MHz product 3.7 and
4.5 dB low, so its ss rows above are optimistic by about that much.

Most of the extra error at ss comes from the output, which is not cubic
there. The model's drain term is fitted in the half-amplitude slot and
scales as the cube of the output. From that slot to the corner burst at
full amplitude, the transistors' 270 MHz product rises against the wanted
sideband by the amounts below (same runs), where a cubic term gives twice
the rise of the wanted sideband in dB:

=======  ==================  ==================  ==========
Corner   Wanted, half/full   270 MHz, measured   Cubic
=======  ==================  ==================  ==========
ss_cold  0.469 / 0.789 V     11.3 dB             9.0 dB
ss_hot   0.417 / 0.756 V     13.4 dB             10.3 dB
ff_hot   0.475 / 0.879 V     10.8 dB             10.7 dB
=======  ==================  ==================  ==========

At ss the output also compresses at full amplitude (0.789 V against 0.937 V
for twice the half-amplitude reading at -40 C). The model has no term of
higher order, so it keeps this error.

Before the DAC's pass gates became lvt, the paths run at ss, -40 C read
paths 0 and 1 1.2 and 0.9 % below the mean of the six with nominal devices
and chose codes 10 and 10 for them (3.29 dB of error then). The cause was
in the DAC (Mixer core, Design failures), not in the bench.

The ring at X
-------------

With ``+ring_x`` the ring starts at X, the NOR feedback of X is X, and the LO
never resolves. The reset test then fails every one of its 32 power-up
instances twice, once for an unknown output at the reset time and once for
the wrong state (``python3 model/logic.py +ring_x`` gives 64 failures in the
reset test, tests/test_logic.py). This is why the model draws a two-state
start.

Limits
------

- The LO is a rectangular pulse between its half-rail crossings. A lone path
  of the transistors gives the 3rd LO harmonic's sidebands (230 and 250 MHz)
  at about -33 dBc, which such a pulse does not have. We have not traced
  whether the switch's conduction time or the trim-mode drain swing causes
  them. In a burst those products cancel.
- Even-order products (pair offset, 2fLO + 2fBB and the like) are not
  modelled. In the transistors' burst they lie at -50 dBc and below.
- The output capacitance is not extracted and is zero in every set.
- The parameters at tt come from CI's trim runs under mismatch; those at
  ss and ff from ``make model-params``, nominal devices, and at ss they read
  the worst product 3.3 to 4.5 dB low.

Failures met
------------

- The first long-spectrum run resampled 1 us of output onto 10240 points,
  coarser than the model's step. The LO edges' harmonics folded down and
  showed as a 250 MHz product at -56 dBc for ideal paths. The sweep now takes
  8192 points a baseband period, and the ideal paths' worst product is
  below -90 dBc.
- Without the decay correction the extraction gave path delays up to 3.5 ps
  and gains up to 0.35 % wrong on model-made trim data. The round-trip test
  now holds delays within 0.8 ps and gains within 0.2 %.
- With the trim run alone the model missed the transistors by 8.4 and 12.9 dB.
  The trim bench's half-amplitude slot with every path on fixed it (see
  Agreement with the transistors).
- ``make model-corners`` failed while there were no parameters at other
  corners; ``make model-params`` now makes them. Its first run then stopped
  on an empty list, because it took one baseband period, which has no bins
  off the 10 MHz grid. It now takes ten, as the long spectra do, and a
  single period is refused.
