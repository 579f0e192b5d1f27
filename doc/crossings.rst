Crossings
=========

Before the corners were taken as closed, the shortest bench of each block
was run once at the crossings that the operating ranges allow, outside CI.
Every figure below is from ``python3 benches/crossings.py``, which swaps
each deck's own model line, supply and temperature for the kit's
continuous models at the crossing and runs it in ngspice. The bias, LO
generator and sequencer are schematics, the core is its merged extraction.

============================  =========  ===============  ======  =====
Crossing                      Devices    R and C          Supply  Temp
============================  =========  ===============  ======  =====
slow_cold                     ss         high             1.62 V  -40 C
fast_hot_low_supply           ff         low              1.62 V  85 C
slow_devices_fast_passives    ss         low              1.62 V  -40 C
fast_devices_slow_passives    ff         high             1.98 V  85 C
============================  =========  ===============  ======  =====

Results
-------

.. list-table::
   :header-rows: 1

   * - Block and figure
     - Limit or budget
     - slow_cold
     - fast_hot_low_supply
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - bias, start-up current (``benches/startup.sp``)
     - at least 1 uA
     - 8.19 uA
     - 11.44 uA
     - 10.10 uA
     - 10.29 uA
   * - bias, full diode current (``benches/blocks/bias_ramp.sp``)
     -
     - 159.9 uA
     - 216.8 uA
     - 196.9 uA
     - 188.3 uA
   * - bias, wake to 90 %
     -
     - 128.7 ns
     - 98.8 ns
     - 104.8 ns
     - 97.0 ns
   * - bias, RAMP_EN falling to 1 %
     - before SLEEP (300 ns)
     - 270.5 ns
     - 215.1 ns
     - 202.9 ns
     - 221.5 ns
   * - bias, ramp-down span 90 to 10 %
     - at least 80 ns at ff
     - 107.4 ns
     - 84.9 ns
     - 78.1 ns
     - 99.6 ns
   * - bias, residue at SLEEP
     -
     - 0.46 %
     - 0.21 %
     - 0.03 %
     - 0.19 %
   * - LO generator, largest phase skew (``benches/blocks/logen.sp``)
     - 10 ps
     - 0.34 ps
     - 0.20 ps
     - 0.19 ps
     - 0.14 ps
   * - LO generator, largest duty error
     - 20 ps
     - -0.7 ps
     - -0.5 ps
     - +1.9 ps
     - +1.6 ps
   * - sequencer, PD high to SLEEP (``benches/blocks/seq.sp``)
     - about 300 ns
     - 289.8 ns
     - 289.7 ns
     - 289.8 ns
     - 289.6 ns
   * - core alone, worst product (``benches/core.sp``)
     - -30 dBc
     - -43.28 dBc
     - -44.26 dBc
     - -44.08 dBc
     - -42.55 dBc
   * - core alone, wanted sideband
     -
     - 6.06 dBm
     - 4.69 dBm
     - 6.32 dBm
     - 4.77 dBm

Every block works at every crossing, and neither block row (start-up
current and the core's worst product) is missed there. Three figures
need a note:

- The LO rows are from the LO generator with retiming drivers (LO generator
  notes, Edge timing under mismatch), nominal devices, at 10 ps steps. Its
  NAND drivers before them read 1.9, 1.6, 2.7 and 1.1 ps of skew and -9.2,
  +6.7, +5.4 and +7.5 ps of duty error at the same crossings. Before the
  earlier rework the duty error was 24.2 ps with slow devices and fast
  passives, over the 20 ps budget: the logic rails are fed through poly
  resistors, which are low at this crossing, and the drivers' rise and fall
  followed the rail differently. The whole-circuit rows were not run at the
  crossings.
- The ramp-down span is 78.1 ns at the same crossing. The 80 ns floor is
  set at ff, where the choke L di/dt is largest, and at ff the span is
  87.6 ns (bias design note).
- The core bench feeds VB from a fixed 208 uA, so the core's wanted
  sideband at the crossings shows the core alone and not the tail spread
  of the bias.

Whole circuit at a crossing
---------------------------

The burst bench was run once at ff, 1.98 V, -40 C with low resistors and
capacitors, outside CI (``signoff sim signoff/wethex.toml burst --corner ff
--at temp=-40``, commit 26c38e3: extracted core, the LO generator as its
schematic with the former drivers). It took 18.6 minutes on a machine
shared with other runs, so the burst's time-out is now 50 minutes.

==============================  ==========  ======================
Figure                          Value       Limit or budget
==============================  ==========  ======================
worst product                   -42.93 dBc  -30 dBc
wanted sideband                 7.11 dBm    3 dBm at ss
wake-up                         72.6 ns     200 ns
power                           53.8 mW     55 mW at tt
wake-up choke L di/dt           0.324 V     0.3 V
power-down choke L di/dt        0.197 V     0.3 V
largest 1.8 V pair              2.094 V     1.98 V
largest 5 V pair                1.448 V     5.5 V
LO skew, duty error             3.7, 6.0 ps 10, 20 ps
==============================  ==========  ======================

The wake-up di/dt misses the plan's budget at this crossing: cold fast
devices ramp the tails up fastest. It stays listed in ``signoff/pending``.
The largest 1.8 V pair is the bias (``xbias.xmp10``, drain to source, at
299.5 ns, as SLEEP rises in the asleep lead-in), and it belongs to
stress_1v8.
