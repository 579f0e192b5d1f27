stress_1v8, attempt 3: logic rails below VDD and a slow PD edge
===============================================================

What was changed
----------------

On top of attempt 2:

- The rail cell (xschem/rail.sch) feeds the logic from VDD through kit poly
  resistors (res_high_po), each rail decoupled by MIM capacitors. VDDO feeds
  the LO drivers through 130 ohm and 20 pF, VDDL feeds the clock gate, ring,
  NOR3 and SCLK buffers through 950 ohm and 11 pF, and VDDS feeds the
  sequencer through 8.9 kohm and 1.9 pF. The drop is the logic's own current,
  so each rail sits below VDD while the logic runs.
- PD reaches the sequencer's kit cells through 9.7 kohm and 0.4 pF (an edge
  of about 10 ns), which removes most of the reset-stack kick.
- A small pmos driven by SLEEPB holds the NAND stack node of each LO driver
  and of the clock gate at its rail while asleep.
- The LO drivers were retuned for the rails (37 um output pmos) so the duty
  budget still holds at 150 fF. The LO edges were not slowed.
- No kit cell was swapped for another. Every kit flop and latch tried
  overshoots its rail by the same amount (attempt 2), so there is no better
  cell for Yosys to choose.

Result
------

The figures below are on the core with the wider DAC and cascode and its
150 fF LO wire estimates, from the burst bench on the schematic
(``signoff sim signoff/wethex.toml burst --corner ff --at temp=85``, and the
same with ``--corner ss --at temp=-40``).

============================  ==================================================  ==========  ==========
Corner                        Worst device and terminal pair                      Time        Voltage
============================  ==================================================  ==========  ==========
ff, 1.98 V, 85 C              ``xdut.xcore.xpath3.xmep`` (enable inverter of a    25.5 ns     2.143 V
                              core path), drain to gate
ss, 1.62 V, -40 C             ``xdut.xseq.xsleep.x23`` (dfrtp_1 reset stack),     31.8 ns     1.873 V
                              drain to source
============================  ==================================================  ==========  ==========

The row is missed at ff by 0.163 V. The same ff run gave worst_dbc
-42.39 dBc, wanted_dbm 5.71 dBm, wakeup_ns 79.0 and power_mw 57.2.
The ss run gave worst_dbc -40.77 dBc, wanted_dbm 4.51 dBm, wakeup_ns 151.8
and power_mw 31.1. At tt, 1.8 V, 27 C the same bench gave 1.949 V (the core
path enable inverter at 26.9 ns), so the row is met at tt and at ss, -40 C,
and missed at ff.

On the core before that change, with 30 fF LO wire estimates, the same
attempt gave 2.109 V at ff (the same enable inverter, in path 1, at 36.0 ns)
and 1.872 V at ss, -40 C (dfrtp_1 reset stack, 31.7 ns).

Largest pair of each part in the burst at ff:

==============================================  ==========  ================================
Device                                          Voltage     When
==============================================  ==========  ================================
core path enable inverter (``xpath3.xmep``)     2.143 V     wake-up, 5.5 ns after PD falls
core dump pair gate (``xpath3.xmdn``)           2.115 V     wake-up
bias (``xbias.xmp10``)                          2.038 V     SLEEP rises
clock gate (``xclkgate.xm5``)                   2.029 V     first clock edges after wake-up
sequencer reset pmos (``xdelay_0.x20``)         2.002 V     PD high, before SLEEP
==============================================  ==========  ================================

In the same run VDDO, VDDL and VDDS averaged 1.934, 1.833 and 1.628 V over
the spectrum window and were all at 1.980 V just before PD fell. Of the 200
devices with the largest pairs, 85 are in logen, 26 in the bias, 21 in the
core and 17 in the sequencer, nearly all at wake-up.

Analysis
--------

The logic's own peaks fell from 2.25 V to 2.03 V. The rest no longer
depends on the logic:

- The largest pair is now in the core. The drain of the enable inverter's
  pmos (EN_B) goes about 0.16 V below VSS at wake-up while EN sits at VDD.
  EN_B drives two 640 um dump-pair gates and is held at VSS by a 1 um nmos,
  so the likely cause is coupling from the dump pair's channel and source
  nodes when the tails start. A stronger enable inverter or a capacitor on
  EN_B would reduce it. The core is outside this attempt.
- The ring flop's largest pair is 2.021 V, at the first clock edges after
  wake-up.
- The bias switches its own inverters from VDD at SLEEP edges (2.038 V).
- A passive feed gives no drop without current, so in power-down every rail
  is back at VDD, and the first edges after PD falls come before the rails
  have dropped (2.029 V in the clock gate). Holding the rails low in
  power-down needs a standing current, and the power-down budget has under
  1 uA left (4.27 uA of 5 uA in the sleep bench at ff).
- The PD filter swings to VDD while the sequencer runs from VDDS, so the
  reset pmos of a dfrtp_1 sees the full PD level on its gate against an
  inner node slightly below VSS (2.002 V). A kit buffer on VDDS after the
  filter would remove it.

With VDD at 1.98 V, equal to the limit, any node of a CMOS circuit that
switches from VDD and overshoots its rail by a millivolt breaks the row, and
the core and the bias contain such nodes. The row is therefore missed after
three attempts.
