stress_1v8, attempt 4: an enable inverter that holds the dump gates
===================================================================

What was changed
----------------

EN_B of each path drives the gates of both 640 um dump devices, about
1.3 pF, and was held at VSS by a 1 um nmos (MEN). At wake-up it went 0.17 V
below VSS at ff, the largest pair of attempt 3.

- MEN is 48 um now, 20 fingers of 2.4 um, in the schematic (xschem/path.sch)
  and in the layout script (``enable_nw``, ``enable_nf``). It sits in the
  enable slot of each column, with its drain and source joined by metal 2
  bars and risers to the EN_B and VSS lines. The core passes DRC, LVS and
  extraction (``signoff run signoff/core.toml --only drc,lvs,pex``).
- The pmos (MEP, 2 um hvt) is unchanged. In power-down EN is high, so MEP is
  the device that leaks, and the nmos adds no leakage there.
- No decoupling capacitor was added. The kick comes within 0.2 ns, when the
  first LO edge joins the pair's sources, which float to about 1.3 V while the
  tail is off, to a tail at 0 V. In a block deck of one path (the path
  schematic at ff, 85 C, sources starting at 1.3 V), 160 um2 of pmos
  capacitor on EN_B cut the dip by a third, the same as doubling MEN from 24
  to 48 um, and a capacitor that size does not fit in the enable slot.
- We first drew MEN at 24 um. The block deck had predicted 16 mV for SP and
  SN falling in 4 ns, but the burst at ff still gave -68 mV, because the
  fast step is on the sources and not on SP and SN. The 24 um run is the
  middle column below.
- In the same series of commits the DAC's bit pass gates became lvt
  (``nfet_01v8_lvt`` 2/0.35). That change is for the trim at ss, -40 C (see
  Mixer core, Design failures), and it moves the wanted sideband, so
  both changes are in the runs below.

Result
------

Burst bench on the extracted core, ``signoff sim signoff/wethex.toml burst
--corner CORNER --at temp=T``, commit 26c38e3:

==================  ================================================  ==========  ==========
Corner              Worst device and terminal pair                    Time        Voltage
==================  ================================================  ==========  ==========
ff, 1.98 V, 85 C    ``xdut.xlogen.xff1.xm11`` (LO ring flop), drain   347.224 ns  2.043 V
                    to body
tt, 1.8 V, 27 C     ``xdut.xseq.xdelay_0.x1`` (dfrtp_1 of the         7.060 ns    1.909 V
                    sequencer), drain to source
ss, 1.62 V, -40 C   ``xdut.xseq.xdelay_4.x23`` (dfrtp_1 reset         353.574 ns  1.886 V
                    stack), drain to source
ss, 1.62 V, 85 C    ``xdut.xseq.xdelay_1.x23`` (dfrtp_1 reset         349.974 ns  1.781 V
                    stack), drain to source
ff, 1.98 V, -40 C   ``xdut.xbias.xmp10`` (bias), drain to source      299.508 ns  2.094 V
==================  ================================================  ==========  ==========

The row is still missed at ff, by 0.063 V at 85 C, and the enable inverters
no longer set it. The ff, -40 C run is not one of the row's runs. There the
largest pair comes in the asleep lead-in, as SLEEP rises, and the enable
inverter's largest is 2.011 V. The enable inverter against the ``.ci/run``
pass of commit 4f09b42 (1 um) and the 24 um run:

=========================================  ==================  ==================  ==================
Figure                                     1 um (4f09b42)      24 um               48 um
=========================================  ==================  ==================  ==================
EN_B at wake-up, ff, 85 C (345.36 ns)      -0.165 to -0.172 V  -0.064 to -0.068 V  -0.039 to -0.041 V
EN_B during the burst, ff, 85 C            up to +0.052 V      -0.055 to +0.015 V  -0.034 to +0.009 V
Enable inverter's largest pair, ff, 85 C   2.152 V             2.048 V             2.021 V
Its rank among 1.8 V devices, ff, 85 C     1st                 1st                 20th
Largest dump-device pair, ff, 85 C         next after MEN      2.021 V             1.979 V
Enable inverter's largest pair, tt         1.939 V (2.99 ns)   1.847 V (2.91 ns)   1.829 V
Enable inverter's largest pair, ss, -40 C                                          1.639 V
=========================================  ==================  ==================  ==================

Largest pair of each part in the burst at ff, 85 C, 48 um:

==============================================  ==========  ================================
Device                                          Voltage     When
==============================================  ==========  ================================
LO ring flop (``xlogen.xff1.xm11``)             2.043 V     first clock edges after wake-up
bias (``xbias.xmp10``)                          2.038 V     SLEEP rises
DAC bit 2 pass pmos of path 3 (``xcore.x196``)  2.023 V     ramp-down after PD rises
core enable inverter (``xcore.x15``)            2.021 V     wake-up, 5.4 ns after PD falls
sequencer (``xseq.xdelay_0.x20``)               2.002 V     PD high, before SLEEP
==============================================  ==========  ================================

Other burst figures that moved, against the ``.ci/run`` pass of commit
4f09b42. The 24 um runs with the old pass gates matched that pass at tt and
ff within 0.07 dB, 0.01 mW and 0.1 ns.

=======================  ============  ============  ============  ============  ============  ============
Figure                   tt before     tt now        ss -40 C      ss -40 C now  ff before     ff now
                                                     before
=======================  ============  ============  ============  ============  ============  ============
worst_dbc                -43.70        -43.67        -40.25        -41.38        -45.04        -44.91
wanted_dbm               5.94          5.82          4.53          4.91          5.90          5.87
wakeup_ns                106.9         106.9         155.0         152.0         82.6          82.6
power_mw                 46.92         46.02         31.02         32.79         58.02         57.74
=======================  ============  ============  ============  ============  ============  ============

The wanted sideband and the power moved with the pass gates, not with the
enable inverter. With the old gates the bit 3 gate line of each path sat at
a high impedance and moved with the tail's LO swing. At tt it stood 2.8 mV
above VB on average over the window (0.9 mV now), and the choke current fell
from 25.28 to 24.78 mA with the new gates. At ss, -40 C the line lagged VB
through the whole burst after wake-up (26 mV below VB over the window's first
half and 18 mV over its second, against 3.6 mV above now). The same ss, -40 C deck with the
old core netlist (old gates, 24 um nmos), run by ngspice with signoff's
start-up file, gave -40.23 dBc, 4.529 dBm, 155.0 ns and 31.02 mW, as in the
``.ci/run`` pass, so the change at ss, -40 C comes with the pass gates.

The sleep bench at ff (``signoff sim signoff/wethex.toml sleep --corner
ff``) gave 4.759 uA against 4.769 uA in the ``.ci/run`` pass of commit
4f09b42.

Settling in the trim
--------------------

The trim bench switches EN between slots and reads each path 60 ns after
the change. A short deck of the trim's paths run at ss, -40 C and 1.62 V,
the slowest corner for the hvt pmos (the trim deck of ``make model-params``
cut at 640 ns with the EN_B lines saved, run by ngspice with signoff's
start-up file), gave:

- an enabled path's EN_B falls in 0.2 ns;
- a disabled path's EN_B, averaged over one LO period, is within 2 mV of its
  final level 42 ns after EN falls, with 37 mV of LO ripple on it.

Peaks in the asleep lead-in
---------------------------

In the ``.ci/run`` pass of commit 4f09b42 the tt burst's largest pair came
at 2.99 ns, in path 0's enable inverter, while PD was still high. In the tt
runs of this attempt the operating point leaves the sequencer awake (SLEEP
low) with RAMP_EN low, VB at 7 mV, every LO line low and the pair's sources
floated to 1.24 V. The clock starts at 0 s, the ring raises LO0 at 2.91 ns
and then LO1 to LO5 about 2.1 ns apart, and each first edge drops its path's
sources from 1.24 to 0.73 V in about 0.2 ns. EN_B of path 0 then dips to
-0.047 V (24 um) and -0.029 V (48 um), and each later path by about as much.
SLEEP rises at about 300 ns.

This is the wake-up kick, with the same cause, and it is a state the
circuit can really reach. A chip powered with PD high and no clock at the
pin holds its sequencer flops wherever they came up, and the pair's
sources float up as they do in power-down. When the clock then starts, the
first LO edges come exactly as in the run. So the figure comes from the
circuit and not from the bench, and the bench is not changed. The stronger
enable nmos holds it like the wake-up kick.

The ff, -40 C run starts the same way, faster. The first LO0 edge comes at
0.60 ns and dips EN_B of path 0 to -0.030 V, and the LO generator's gates,
switching from a rail still at VDD, reach 2.050 to 2.067 V between 0.39 and
0.50 ns. The operating point does not always pick this state. At ff, 85 C
and at ss, -40 C it starts asleep, and no LO edge comes before PD falls. The
lead-in therefore covers a clock start with the sequencer awake only at the
corners where the operating point happens to choose it.

What it did not fix
-------------------

- The row is missed at ff by 0.063 V. What remains is the causes that
  attempt 3 listed (the LO ring flop at the first clock edges after
  wake-up, the bias at SLEEP edges, the sequencer's kit cells), all within
  about 0.04 V of each other.
- The next core device is the pmos of a DAC pass gate whose bit is off. Its
  source, the bit's gate line, is held low by a 1 um pull-down and dips
  43 mV below VSS while the tail swings, against a body at VDD (2.023 V in
  the ramp-down, 2.023 V in path 0 during the burst).
- EN_B still moves by -34 to +9 mV in every LO period of the burst, because
  the dump sources swing with the LO. It turns no dump device on.
