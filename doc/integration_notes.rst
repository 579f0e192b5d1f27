Whole-circuit integration notes
===============================

These are the failures we met when the blocks were first simulated
together, each with its cause and fix. The block design notes keep the
failures met inside each block.

Transient stalls on the deep n-well diode
-----------------------------------------

The first whole-circuit run stopped with "timestep too small" about 9 ns
after the supply came up, with every node quiet and only the supply current
jumping between time points. Removing blocks one at a time narrowed it to
the cascode cell, and removing the two p-well to deep n-well diodes
(``sky130_fd_pr__model__parasitic__diode_pw2dn``, 3000 um2 estimate on each
cascode source) made it run. The kit's ``diode_pw2nd_05v5`` in their place
stalled as well. The cascode sources float while the tails are off, and
the diode models do not converge there.

Fix: the diodes are left out of the cascode schematic. The core level
carries a linear 1.8 pF estimate from each cascode source to VDD in their
place, which only the schematic runs use. The extracted core carries the
well as Magic extracts it, a linear area term of 0.12 fF/um2 (0.59 pF a
side, 0.91 and 0.93 pF from SP and SN to VDD in all), so the junction's
voltage dependence is not simulated.

Transient stalls when SLEEP shuts the bias loop
-----------------------------------------------

The burst stopped with "timestep too small" at the moment SLEEP rose, on
the bias node ``ngate``. The bias block alone reproduced it once its SLEEP
edge was as sharp as the sequencer's flop output and the time step was
held at 5 ps. The 1/0.15 pull-down on ``ngate`` dropped the multiplier's
gate so fast that its source node ``nsrc`` was kicked about 0.1 V below
VSS, into the forward region of the n-diffusion resistor's junction model.

Fix: the pull-down is a weak 0.42/4 device. It still holds the loop off in
power-down, which comes 300 ns after the ramp-down starts, and the bias
bench now runs through SLEEP.

Whole circuit three times slower than planned
---------------------------------------------

The first burst runs took about 40 CPU-minutes a simulated microsecond.
ngspice limits its step to the print step when no maximum step is given,
and the decks gave 5 ps. With a 50 ps print step and the KLU solver the
burst bench takes about 9 minutes for 700 ns at tt on one core. That is
still above the plan's 6 CPU-minutes a microsecond, see the review table
(R5).

Default tolerances abort the core
---------------------------------

With ngspice's default trapezoidal integration and tolerances the core
aborts on its switched tails. Every whole-circuit deck uses gear
integration with ``reltol=3e-3 vntol=1e-5 abstol=1e-10``.

Power-down current over the limit at ff
---------------------------------------

The sleep bench gave 5.15 uA at ff, 1.98 V, 85 C against the 5 uA limit.
The enable and trim-bit inverters and the trim pass gates of the core used
standard-Vt pfets, which leak about 40 nA/um at that corner.

Fix: they are ``pfet_01v8_hvt`` now, like the LO generator's. The sleep bench then
gave 4.27 uA.

Burst bench breaks once a cell is extracted
-------------------------------------------

The burst bench started asleep from ``.ic`` lines on inner nodes of the
sequencer's kit flip-flops (``xdut.xseq.xdelay_0.a_1108_47#``), and its
save list was written from the schematic netlists. Extraction flattens a
cell and renames its inner nets (``x1/n`` becomes ``x1_n``, ``a_1108_47#``
becomes ``a_1108_47``), so once the core or a kit cell is extracted the
initial conditions point nowhere and the stress figures find no saved
terminals.

Fix: the bench reaches its asleep start through the pins. PD is held high
for 340 ns from the start, which covers the 24 SCLK periods of the
sequencer delay from any state plus the ring's start, and the post script
fails unless SLEEP is high just before PD release, low through the burst
and high again at the end. The save list is built from the netlists that
are simulated. A cell with a layout key, or a kit cell listed with
parasitics, takes the flat netlist that ``signoff extract`` writes to
``build/extracted``, and every other cell its schematic. The stress device
list is read from the deck that ran, so a terminal missing from the saved
vectors stops the post script. The trim decks take the kit's netlist only
for the sequencer cells that the bench netlist does not already define.
``tests/cases/extracted`` holds a small made-up flat netlist for the test.

Run: ``signoff sim signoff/wethex.toml burst --corner tt --at temp=27 -j 1``
with the drawn core simulated from its merged-finger extraction (the other
blocks schematic) saved the core's flat names (``xdut.xcore.xpath0_common``)
and printed every figure: worst product -43.74 dBc at 270 MHz, wanted
5.92 dBm, wake-up 98.6 ns, power 46.6 mW, stress_1v8 2.253 V and
stress_5v0 1.312 V, in 378 s of CPU time with signoff's own extraction.

Wake-up read 0 ns with the output already on
--------------------------------------------

The wake-up measurement returned 0 ns when no envelope sample after PD
release lay outside 1 dB of the final amplitude. A bench whose output was
already on at release, for example after a failed asleep start, therefore
passed with the best possible figure.

Fix: the measurement fails unless the output at release is more than
1 dB below its final value. An overshoot above final still counts until
the envelope is back within 1 dB.

DC product read 3 dB low
------------------------

The spectrum's bin 0 holds the mean of the differential output and every
other bin a peak amplitude, and the worst-product search compared them
alike. A DC offset carries twice the power of a sine with the same peak,
so it was read 3 dB low.

Fix: bin 0 is scaled by the square root of 2 before it is compared with
the wanted sideband.

Choke loss as a DC drop
-----------------------

The chokes were 1 uH with 18.85 ohm in series, which gives Q 30 at
90 MHz but also drops about 0.24 V at the 13 mA of each side, so every
drain sat that much lower than with a real part.

Fix: each choke is 1 uH with 0.5 ohm of winding resistance in series and
17.4 kohm across the inductor, Q 30 at 90 MHz in all. The drains now sit
close to VDD. In the burst at tt (reltol 3e-3, schematic, before the core
was resized) stress_5v0 rose from 1.176 V to 1.376 V and the drain
excursion at wake-up from 0.044 V to 0.117 V. The worst product moved from
-44.6 to -46.4 dBc in the same pair of runs, which also differ in the
asleep start.

SLEEP check against the PD filter
---------------------------------

The first whole ``.ci/run`` with every block merged left the burst rows
unjudged at tt and ss. The post script required SLEEP to be low 5 ns
after PD release, but PD now reaches the sequencer through an RC filter of
about 10 ns, and at tt SLEEP was still at 1.70 V 5 ns after release and 0
by 20 ns. Fix: SLEEP must be low from 30 ns after release; a test runs a
SLEEP that clears after 20 ns (passes) and after 40 ns (fails).

Operating point of the sequencer at ss, -40 C
---------------------------------------------

In the same run the burst at ss, -40 C read stress_1v8 as 72.66 V. The
operating point with PD high from time zero fails there, ngspice falls
back to a transient operating point, and two inner nodes of the extracted
dfrtp cells (``xdelay_4`` and ``xdelay_17``, node a_639_47) spike to 72 V
at 2.2 ns before the delay line settles. A PD-low pulse at time zero gives
the flops a defined state, but then the bias sits at full ramp in the
operating point while the LO ring starts from an unknown state, and a
40 ns trial at ss put 6.3 V on OUTP, so it was not adopted. Not fixed: the
figure stands in the pending list with the stress row, and every other
figure of that run is unaffected (stress_5v0 1.335 V).

A supply ramped from 0 to VDD over the first 20 ns makes the operating
point trivial. In the burst at ss (``signoff sim signoff/wethex.toml burst
--corner ss`` on a copy whose fixture ramps the supply) SLEEP was then not
yet high at PD release at 340 ns, at -40 C and at 85 C, because the ring
and the sequencer only start once their rails are up. The lead-in would
have to grow, and every burst with it, so this was not adopted either.

Production trim without mismatch
--------------------------------

``make trim`` ran with ``--samples 0``, so the trim corrected a circuit
without mismatch. Its decks also drove PD and EN with ideal sources while
the burst bench drove PD through 100 ohm, and the header filter dropped a
whole ``.param`` line when it held the supply.

Fix: ``make trim`` trims each of the two fixed-seed mismatch samples that
CI uses, each as one chip (signoff runs no single sample). PD and EN reach
the macro through the fixture's 100 ohm resistors in every bench, and the
header filter removes only the ``.temp`` line and the ``vdd`` assignment.

Kit path written into scripts
-----------------------------

The Yosys script and the sequencer's netlist writer named ``/opt/pdk``.
Yosys scripts cannot read the environment, so the mapping is now a Tcl
script (``yosys -c rtl/seq.tcl``) that reads ``$PDK_ROOT``, and the Python
scripts stop when ``PDK_ROOT`` is not set. Hand-run decks include
``build/kit/CORNER.spice`` (``make build/kit/ss.spice``, or ``ss_low`` and
the like for the other passives), which holds the kit's model sections for
that corner under ``$PDK_ROOT`` without the slow ``.lib`` call. ngspice
also expands ``$PDK_ROOT`` in an ``.include`` or ``.lib`` path, which the
block decks now use.

Burst figures after these changes
---------------------------------

The burst bench with the lead-in, the new chokes and reltol 1e-3, on the
schematic with mid-scale codes and no mismatch
(``signoff sim signoff/wethex.toml burst --corner C --at temp=T -j 1``):

===============  ========  ========  ========  ========
Figure           tt 27 C   ss -40 C  ss 85 C   ff 85 C
===============  ========  ========  ========  ========
worst_dbc        -44.95    -40.49    -45.30    -46.19
wanted_dbm       5.81      4.49      4.49      5.81
wakeup_ns        94.9      144.7     131.0     75.6
power_mw         46.0      30.7      37.2      57.3
stress_1v8_v     2.260     2.087     2.060     2.397
stress_5v0_v     1.339     1.430     1.327     1.289
pd_didt_v        0.149     0.094     0.114     0.199
pd_excursion_v   0.011     0.019     0.000     0.125
CPU (s)          491       417       390       519
===============  ========  ========  ========  ========

At ff the stress_1v8 peak (mux2 ``xdut.xseq.x7``, drain to source) falls
at 34 ns, inside the lead-in, while the sequencer counts towards SLEEP
with PD high. The stress figure covers the lead-in on purpose, because
that is the macro powered up with PD high and the clock running.

Trim readings not settled
-------------------------

``make trim`` at tt on the schematic (two fixed-seed samples, reltol 1e-3)
first allowed 20 ns of settling after each EN change. It found a path
gain spread of 2.17 % and 1.95 % (max over min of the 90 MHz amplitude,
one path enabled at a time), moved one or two paths by a code, and the
corner burst with those codes came out worse than at mid-scale, with
baseband feedthrough at 10 MHz as the worst product.

Cause: each EN change turns the enabled path's 10 MHz feedthrough, about
as large as its 90 MHz output, by 60 degrees, and the chokes and the load
settle from that step with L/R of about 20 ns. Moving the start of the
100 ns window from 10 to 20 ns changed single paths' 90 MHz readings by
1 to 2 %, as much as a DAC code. The corner bursts in the trim bench also
started their window only 80 ns after the operating point.

Fix: 60 ns of settling after each EN change, and after the operating point
in the corner bursts. Between window starts of 50 and 60 ns the readings
then moved by at most 0.15 %.

====================  ===================  ===================
``make trim``, tt     sample 1             sample 2
====================  ===================  ===================
20 ns: spread, codes  2.17 %, 8 8 9 8 8 7  1.95 %, 8 9 8 8 8 7
20 ns: mid-scale      -44.4 dBc, 270 MHz   -45.5 dBc, DC
20 ns: trimmed        -41.5 dBc, 10 MHz    -42.0 dBc, 10 MHz
60 ns: spread, codes  1.25 %, 8 7 8 8 8 8  0.63 %, 8 8 8 8 8 8
60 ns: mid-scale      -44.1 dBc, 270 MHz   -45.2 dBc, 270 MHz
60 ns: trimmed        -43.9 dBc, 270 MHz   -45.2 dBc, 270 MHz
====================  ===================  ===================

The DAC step from code 8 to 12 on path 0 read 1.11 % and 0.93 % a code.
Still open: in sample 1 the one code down on path 1 (8 to 7, across the
DAC's major carry) raised the image at 70 MHz from -54.3 to -44.9 dBc and
the 10 MHz product from -55.5 to -47.3 dBc. That takes a gain change of
several percent, far more than one step of 1.1 %, so the step across the
carry needs a look. The trim only measures the step from 8 to 12.

Later runs explained it. The DAC's current steps evenly, 180 uA a code on
both sides of the carry, in the extracted core and the schematic alike (an
operating point of path 0 at codes 0, 4, 7, 8, 12 and 15). A lone path's
gain does not follow its current evenly, though: from code 4 to 8 it rises
2.3 % a code, from 8 to 12 only 1.0 % (trim runs at tt, both samples),
because at the lower codes the pair runs nearer current limiting at full
baseband swing. With every path on the core bench reads 1.63 % a code from
4 to 8. A step taken from 8 to 12 made the trim move a path below mid-scale
twice as far as it should, which is what sample 1 showed. The trim now
measures path 0 at codes 4 and 12 and uses the lower step for a path that
is high and the upper one for a path that is low.

Simulator tolerances
--------------------

Every whole-circuit deck ran gear with reltol 3e-3. We ran the burst
bench at tt, 27 C on the schematic with other tolerances and step limits
(``signoff sim signoff/wethex.toml burst --corner tt --at temp=27 -j 1``,
the variants from copies of the deck and fixture that differ only in the
option shown). The 3e-3 run covered 1020 ns, the others 990 ns, and no
figure peaks after 990 ns.

==================  ==========  ===========  ===========  ============  ============  =======
reltol              step limit  worst (dBc)  wanted (dBm) stress_1v8    stress_5v0    CPU (s)
==================  ==========  ===========  ===========  ============  ============  =======
3e-3                50 ps       -44.91       5.808        2.283 V       1.343 V       452
1e-3                50 ps       -44.95       5.812        2.260 V       1.339 V       491
1e-3                100 ps      -44.90       5.815        2.267 V       1.334 V       431
3e-4                50 ps       -45.04       5.807        2.234 V       1.342 V       712
1e-3, trtol 1       50 ps       -45.01       5.805        2.222 V       1.345 V       619
==================  ==========  ===========  ===========  ============  ============  =======

The spectrum and the output power hold within 0.15 dB in every run. The
stress_1v8 peak sits on inner nodes of the sequencer's kit cells, and it
falls each time the step control is tightened, by 23 mV from 3e-3 to
1e-3 and by 26 to 38 mV more at 3e-4 or trtol 1. It has not settled
within 10 mV at the tightest run, so the looser runs read the peak high.
We moved every deck to reltol 1e-3, the default, and kept the 50 ps step
limit in the burst bench, because at 100 ps stress_5v0 read 6 mV lower
than at 50 ps. The trim decks keep 50 ps as well. With 100 ps, and still
20 ns of settling, the trim of sample 1 at tt chose code 9 instead of 8
for path 3, and its corner burst read -40.5 dBc instead of -41.5 dBc.

For a row with a maximum an over-reading cannot pass a failing circuit,
but a stress_1v8 figure within about 50 mV of its limit must be confirmed
with a tighter run before it is taken as met.

Bench CPU time
--------------

CPU time (user plus system) of each bench on the schematic, one ngspice
run a core with ``-j 1`` on a machine shared with other jobs, after the
changes above (reltol 1e-3, burst of 990 ns with its 340 ns lead-in):

========  ==============  ==========  =================================================
Bench     Corner          CPU (s)     Run
========  ==============  ==========  =================================================
burst     tt, 27 C        491         ``signoff sim ... burst --corner tt --at temp=27``
burst     ss, -40 C       417         ``signoff sim ... burst --corner ss --at temp=-40``
burst     ss, 85 C        390         ``signoff sim ... burst --corner ss --at temp=85``
burst     ff, 85 C        519         ``signoff sim ... burst --corner ff --at temp=85``
trim      tt, 2 samples   1357        ``make trim`` (each sample also runs the mid-scale burst)
sleep     ff              350         ``signoff sim ... sleep --corner ff``
startup   tt              5           ``signoff sim ... startup --corner tt``
========  ==============  ==========  =================================================

A whole CI pass runs five bursts, six trims (without the mid-scale burst),
one sleep and three start-up runs, about 100 CPU-minutes by these figures
before any fault. The trims cost most, 550 to 650 s each. The cold burst
took less than the one at tt. The first cut recorded cold runs at about
2.5 times the warm ones, and we did not trace which change removed that.

What we tried:

- The burst now ends 40 ns after SLEEP (990 ns instead of 1020 ns).
- A 100 ps step limit saved 12 % on the burst but read stress_5v0 6 mV
  low, and on the trim it moved a code, so both keep 50 ps.
- The longer settling of the trim (60 ns a slot) added 320 ns to each
  trim run, which the table includes.
- The lead-in takes about a third of the burst's time points, with SLEEP
  already high and the clock pin still toggling the clock gate. It must
  cover a start with the delay line empty, so it stays.
- We did not time the saved vectors. The burst keeps 409, the terminals
  that the stress figures need, and the trim decks save only the outputs.

The seventh slot was later built, see below.

CPU time with the extracted core
--------------------------------

With the drawn core and the sequencer's 24 extracted flops, a fresh-clone
``.ci/run`` on 8 cores took 245.7 CPU-minutes (commit 209f66c): about 16
for each burst and about 24 for each trim sample, whose paths run alone
took 17. We profiled a 220 ns trim-mode run at tt, one ngspice a core,
each variant beside the reference so that both saw the same load on the
machine (the same deck took 97 s in one hour and 155 s in the next):

- The step limit is not what sets the step. With 50, 100, 200 and 400 ps
  the run kept 7017 to 6144 time points, about 32 ps apart, set by the
  error control on the 480 MHz edges.
- The sequencer's 24 flops are 675 of the circuit's 1170 devices. Held in
  reset, they still cost 37 % of the run (61 s against 97 s without them),
  and the kit's plain cell netlists cost the same as the extracted ones.
- reltol 3e-3, or trtol 20 at reltol 1e-3, takes 19 % fewer time points.
  In the trim's corner burst the worst product moved by 0.06 to 0.14 dB
  and the wanted amplitude by 0.05 %.
- Device bypass (``bypass=1``) saved 29 % but moved the wanted amplitude
  by 2.2 % and small products by up to 17 dB, so it was not used.
- Gear orders 3 and 4 changed nothing.

What we changed:

- The trim decks hold PD low for the whole run, so the sequencer does
  nothing there but load SCLK. ``benches/trim.py`` puts in its place the
  mapped netlist's two output cells (the RAMP_EN inverter and the SLEEP
  flop, in reset) and the clock pins of the other 23 flops as 41 fF. The
  burst, sleep and start-up benches keep the whole sequencer.
- The DAC's gain is measured in two more slots of the paths run (path 0
  at codes 4 and 12) instead of a second run from the operating point.
- The trim decks run reltol 3e-3, since they carry no stress figure, and
  every deck runs trtol 20. On the burst at tt, trtol 20 moved the worst
  product by 0.06 dB and stress_1v8 by 2.6 mV (1.937 V against 1.940 V).
- The sleep bench releases PD for 80 ns instead of 130 ns before the
  power-down, and its window still starts 140 ns after SLEEP (4.715 uA
  at ff against 4.714 uA). A window 40 ns after SLEEP read 10.47 uA,
  since the supply current is still settling there.

``signoff run signoff/wethex.toml`` on the extracted core then took 90.3
CPU-minutes on 8 cores (19.0 minutes, commit d237f0a): 12 to 13 minutes a
burst and about 6.5 minutes a trim sample with its corner burst.
``signoff run signoff/core.toml`` took 14.3 CPU-minutes, its DAC fault
included. Five bursts of 990 ns now cost most. Signoff runs the ss burst
twice at -40 C, once for the corner's rows and once for output_power's
temperature list, and the lead-in of 340 ns must cover a delay line that
starts empty, so neither can be cut from our side.

A whole ``.ci/run`` in a fresh clone of commit cbe8fe3, with the model in
the trim bench, the logic bench and the flow added, took 29.0 minutes on 8
cores and 126.0 CPU-minutes (125.1 user, 0.9 system).

After the LO generator's rework, the ``.ci/run`` pass of commit a6dd7eb in a
fresh clone took 37.2 minutes on 8 cores and 172.5 CPU-minutes (171.4 user,
1.1 system), over the 150. The rework did not cause it: two bursts at tt run
at the same time on the same host, one with the generator before the rework
and one after it, took 15.6 and 15.2 minutes (25,729 and 25,361 time
points). In that pass the unchanged core checks took 1.1 to 1.35 times as
long as in the earlier passes (DRC 156 s against 116 to 140 s, extraction
83 s against 60 to 76 s), so the host ran slower. A trim sample took about
11 minutes, against about 6.5 at commit d237f0a, before the half-amplitude
slot was added; this note has no figure of its own between the two. The trim bench now ends its
paths run before the half-amplitude slot where the model does not run (the
ss and ff samples), 10.7 % fewer time points there with the same figures
(ss samples: -39.71 and -37.38 dBc in both runs). The pass of commit 4f09b42
then took 30.3 minutes and 134.0 CPU-minutes (133.1 user, 1.0 system), with
the same figures in both values tables, and the pass of commit 28cc0f6,
which adds only the make-only model targets, 27.8 minutes and 123.5
CPU-minutes, with the same figures again; the last pass, of commit 30da7ae,
27.4 minutes and 122.8 CPU-minutes (121.9 user, 0.9 system), same figures.

CPU time with the drawn LO generator
------------------------------------

The fresh-clone ``.ci/run`` pass of commit b5ee890 took 37.5 minutes on 8
cores and 179.9 CPU-minutes (178.9 user, 1.1 system), over the 150 of a
2-core machine. Each run had a core of its own (time from each run folder's
first to last file):

==================  ==============
Run                 Minutes
==================  ==============
burst tt            19.0
burst ff            20.3
burst ss, -40 C     16.6 and 15.2
burst ss, 85 C      16.7
trim, six samples   7.0 to 9.3
sleep ff            11.6
logen_edges         about 2 a corner for two samples
==================  ==============

Against the passes before the LO generator was drawn (12 to 16 minutes a
burst, and 5.8 for the sleep bench in the table above), the bursts and the
sleep bench grew with the retiming drivers, the larger clock gate (on CLK
even in power-down) and the ring sized for its drawn wiring. A sleep window
of 24 clock periods instead of 48 (50 ns less) read 5.30 uA at ff against
4.72 uA, because the supply current still falls over the window, so it was
not taken. No cut that keeps every row, corner and sample has been found
yet, and the budget stands in ``signoff/pending``.

With the extracted LO generator in every whole-circuit bench, the
fresh-clone pass of commit 85cc792 took 38.1 minutes on 8 cores and 176.4
CPU-minutes (175.4 user, 1.0 system): bursts 12.9 to 17.2 minutes, trim
samples 8.9 to 10.2, the sleep bench 9.9 and ``logen_edges`` 1.5 to 1.8 a
sample. The bursts took about 9 % fewer time points than with the
schematic (29,071 against 31,977 at tt) and the trims about 15 % more
CPU. ``logen_edges`` now settles for 40 ns instead of 65 ns: on CI's decks
of tt and ss sample 2 of that pass the figures agreed to 0.01 ps
(11.51 ps and 17.25 ps of skew and duty error at ss, 5.31 and 3.32 ps at
tt) with 25 % less CPU. A 20 ps step limit instead of 10 ps saved 30 to
35 % but moved the skew by up to 0.09 ps, and was not taken.

With both LO edges from GCLK, the fresh-clone pass of commit 7d96008 took
24.7 minutes on 8 cores and 112.9 CPU-minutes (112.1 user, 0.8 system):
bursts 9.2 to 11.6 minutes, trim samples 5.1 to 6.2, the sleep bench 6.2,
``logen_edges`` 0.7 to 0.8 a sample. The bursts kept about as many time
points as before (30,042 at tt against 29,071), and the core's own benches,
which did not change, ran in 0.6 minutes a corner against 0.8 to 0.9 in
the pass of 85cc792, so most of the drop is the host's speed on that day,
not the circuit. The budget is met in that pass; a slower host takes more.
A second pass, of the documents' commit d270e92, took 25.2 minutes and
114.9 CPU-minutes with the same values.

Where the burst's time goes
---------------------------

We profiled the first 100 ns of CI's tt burst deck of commit b5ee890 (the
asleep lead-in, ring running), one ngspice run alone on an idle machine with
signoff's start-up file and ``rusage everything``:

- 3965 time points, 673 of them rejected, and 15397 Newton iterations in
  122 s; loading the devices took about three quarters of the analysis
  time, factoring and solving the matrix most of the rest. Subcircuit and
  parameter expansion took 3.3 s. Without signoff's start-up file (no
  ``ngbehavior=hsa``) it took 32 s, and a mismatch deck draws other
  values (CI's ss sample 2 logen deck read 4.85 ps of skew against 11.34
  ps), so a hand-run copy of a CI deck takes the run's ``.spiceinit``
  with it.
- With CLK held at 0 V the same 100 ns took 2008 points, none rejected,
  and 4159 iterations: the clock's edges set the step, in power-down as
  well as in a burst, and the burst keeps about 32 points a nanosecond
  from start to end.
- Without the start-up file (3962 points for the same deck), a longer
  step limit (200 ps) saved 19 % of the points, a larger Newton limit
  (``itl4=30``) changed nothing, and the tighter ``trtol=7`` took 55 %
  more.
- ``chgtol=1e-13`` (against the default 1e-14) and ``reltol=3e-3`` each
  took about a third fewer points (2653 and 2704) and about 27 % fewer
  iterations. On the whole tt burst (one run each, 13.7 CPU-minutes
  against about 19 in CI) the worst product, wanted power, sidebands,
  wake-up, power and supply di/dt figures moved by at most 0.03 dB,
  0.01 dB, 0.1 dB, 0.02 ns, 0.2 % and 3.4 mV and ``stress_5v0`` by 4.7 mV,
  but the LO duty error moved from 1.73 to 5.83 and 6.08 ps and
  ``stress_1v8`` from 2.066 to 2.057 and 2.016 V.
  The duty row judges picoseconds and the stress row millivolts, so
  neither tolerance was taken for the whole-circuit benches.
- With the extracted LO generator in place of its schematic (the deck of
  the tt burst in ``build/burst_tt_logen``, same 100 ns, machine loaded)
  the run took 3301 points, 341 rejected, and 13037 iterations, 15 % fewer
  than with the schematic: the drawn wiring slows the generator's inner
  edges.

signoff runs the ss, -40 C burst twice in every pass: once for the corner,
whose own temperature is -40 C, and once for ``output_power``'s ``at =
{temp = [-40, 85]}``. The two decks and their values are identical (CI run
folders ``burst/ss`` and ``burst/ss_temp_-40`` of commit b5ee890); the
second costs 15 to 17 CPU-minutes. That is the command's, and it stands in
``signoff/pending`` as a tool item.
