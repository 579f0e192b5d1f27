Sequencer
=========

Design
------

The sequencer turns the PD pin into the two controls of the power-down
sequence. RAMP_EN is the inverse of PD, so the bias starts its ramp down the
moment PD rises. SLEEP follows PD after a delay longer than the bias block
bench's ramp-down at every corner, and then stops the gated clock, forces the
LO low and shuts the bias loop.

The delay is one shift line of ``STAGES`` flip-flops (24 today) clocked by
SCLK (LO0 at 80 MHz, 12.5 ns), so SLEEP rises 24 clocks (300 ns) after PD.
The first stage takes a constant one and every stage takes the one before it.
PD low clears the line and SLEEP asynchronously through the reset pins of the
flip-flops. ``STAGES`` is a parameter of the RTL, so the delay can follow the
bias ramp once it has been measured at ss.

We use a plain line that fills with ones, with no prescaler and no counter,
because a line whose state never feeds back on itself reaches a known SLEEP
from any state within ``STAGES`` clocks, X included. A prescaler counting
with PD held high from time zero stayed X in Icarus, and so did SLEEP. Any
state held with PD high ends with SLEEP set, which matters because SCLK stops
once SLEEP is high. A short burst clears the line, so the full delay always
follows the last PD rise.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - the logic rail VDDS in the macro, see below
   * - CLK
     - input
     - SCLK from logen, stops while SLEEP is high
   * - PD
     - input
     - power-down, high is off, also the asynchronous clear
   * - SLEEP
     - output
     - high 24 clocks after PD rose, low at once with PD low
   * - RAMP_EN
     - output
     - inverse of PD

Note that PD is asynchronous to SCLK, so its rise can violate the recovery
time of the flip-flops. A late release costs at most one clock of delay and
never leaves the line in a wrong state, because each stage only ever moves
from 0 to 1.

Supply and PD edge
------------------

The kit's flip-flops leave their own rail by about 0.25 V at ff on clock and
reset edges (doc/attempts), and at ff VDD is already the 1.8 V device limit.
In the macro the sequencer therefore runs from VDDS, which the rail cell feeds
from VDD through 8.9 kohm with 1.9 pF of MIM decoupling, and its PD input comes
through the rail cell's filter (9.7 kohm and 0.4 pF with the reset pins, an
edge of about 10 ns). The slow edge took the reset stack's pair at wake-up
from 2.251 V to about 2.00 V at ff.

==========================  ==================  ==================
Figure                      ff, 1.98 V, 85 C    ss, 1.62 V, -40 C
==========================  ==================  ==================
VDDS in a burst             1.63 V              1.29 V
==========================  ==================  ==================

These are means over the burst bench's spectrum window (230 to 330 ns). The
kit's cells are characterised down to 1.28 V at ss. SLEEP and RAMP_EN swing
to VDDS. In a burst only RAMP_EN is high, and the pmos of the bias inverter
that it drives sees at most 0.35 V of gate drive (at ff), against a fully on
nmos. In power-down, where SLEEP holds pmos gates off, the logic draws no
current and VDDS is back at VDD.

Implementation
--------------

Yosys maps the RTL to sky130_fd_sc_hd cells (24 dfrtp_1 and one clkinv_1).
Yosys writes the mapped netlist as JSON and a short script writes the SPICE
subcircuit, taking each cell's port order, power pins included, from the
kit's cell netlists. Doing it this way keeps the 0 V jumpers that
``write_spice`` inserts between aliased nets out of the netlist. The script
stops on an unknown cell or an undriven bit. Both cells are listed in the
sign-off configuration with extracted parasitics, so every bench simulates
them from the kit's layouts.

Build from the project root with ``make seq``. ``rtl/seq.tcl`` reads the
kit's typical Liberty from ``$PDK_ROOT``.

The burst bench reaches its asleep start through the pins. It holds PD high
for 340 ns, long enough for the delay line to fill from any state left by the
operating point, and only then releases PD.

Results
-------

The Icarus testbench in tests/seq runs the sequencer with PD high from time
zero (the line starts at X), every chosen start state of the 24-stage line
(all zeros, all ones, each single one, each single zero, both alternating
patterns and 64 seeded random states) and every one of the 4096 start states
of a second instance with 12 stages. For each start it checks the number of
clocks to SLEEP against the position of the highest one, and that SLEEP rises
exactly once in the PD-high period. It also checks RAMP_EN against the inverse
of PD at every change of either, the asynchronous clear with the clock
stopped, the full delay after a long burst and after a 30 ns burst inside
the delay, and X on an output once the line has resolved. Every wait has a
bound, and a watchdog ends a stuck run as a failure. ``make logic-unit`` runs
it under a 300 s timeout. It reports 16984 passed, 0 failed. It fails on the
first cut's prescaled line, on SLEEP stuck low, on a RAMP_EN that also follows
SLEEP and on a line that feeds back its last stage.

The transistor-level run of the mapped netlist at tt (benches/blocks/seq.sp,
kit cell netlists, one rail at 1.8 V, gated 80 MHz clock through kit cells,
10 fF on each output) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.8 V, 27 C
   * - SLEEP after PD rises
     - 289.7 ns
   * - RAMP_EN fall after PD rises
     - 157 ps
   * - SLEEP clear after PD falls
     - 229 ps
   * - RAMP_EN rise after PD falls
     - 111 ps

The delay is 24 clocks less the time from the PD rise to the next clock edge
in this run. Over any phase it lies between 287.5 and 300 ns.

The SCLK pulse that SLEEP cuts short
------------------------------------

SLEEP stops SCLK by forcing LO0 low, so the SCLK pulse that clocked the last
stage can end early. Its width is at least the clock-to-Q delay of the last
stage plus the path through the SLEEP inverter, the LO driver and two
inverters, while the kit's minimum high pulse of dfrtp_1 is shorter than its
clock-to-Q delay. benches/blocks/sclk_cut.sp starts the line two clocks short
of SLEEP with logen, the rail cell and the kit cells from their layouts:

=============================  =================  ================
Figure                         ss, 1.62 V, -40 C  ss, 1.62 V, 85 C
=============================  =================  ================
VDDS when SLEEP rises          1.460 V            1.456 V
Cut SCLK pulse at VDDS/2       3.12 ns            2.65 ns
Full SCLK pulse before it      4.01 ns            4.09 ns
SLEEP after the SCLK edge      1.65 ns            1.28 ns
SLEEP 20 ns later              1.535 V            1.529 V
=============================  =================  ================

The kit's Liberty gives a minimum high pulse on CLK of 0.64 ns at ss, -40 C,
1.40 V and 1.16 ns at 1.28 V (0.48 ns at ss, 100 C, 1.40 V), so the cut pulse
has at least twice the width it needs. In the burst at ss, -40 C, where VDDS
is 1.29 V, SLEEP rose 4.26 ns after the SCLK edge, after SCLK had already
fallen, and the pulse was not cut at all (3.98 ns, against 3.99 ns for the
one before it). In the burst at ff SLEEP came 0.89 ns after the edge and cut
the pulse to 1.89 ns.

Design failures
---------------

**SLEEP unknown with PD high from the start.** The first cut divided SCLK by
four in a two-bit counter ahead of a six-stage line. With PD high from time
zero the counter held X, the line never moved and SLEEP stayed X in Icarus,
and a stuck SLEEP hung the testbench. The delay is now one line of 24 stages
that fills with ones, and the testbench bounds every wait.

**Stacked nodes in the kit's cells.** The first cut's mux2_1 and dfrtp_1
reached 2.411 V at ff. The inner nodes of their clocked feedback and reset
stacks are left between two off devices and take charge from clock and reset
edges. This is coupling, not charge pumping, since the peaks repeat each
period without growing. Extraction from the kit's layouts and a line with no
mux2_1 brought it to 2.25 V. Every kit flop and latch tried reaches 2.22 to
2.28 V at ff (benches/blocks/cell_stress.py), so the sequencer now runs from
VDDS below VDD and takes a slow PD edge.

**Power-down current from the rail capacitor.** With 5 pF on VDDS the rail
took 45 ns to return to VDD through its 8.9 kohm feed, and it was still
recharging in the sleep bench's window, 150 ns after SLEEP. The bench read
4.89 uA at ff, 1.98 V, 85 C against 5 uA. With 1.9 pF it reads 4.34 uA
(``signoff sim signoff/wethex.toml sleep --corner ff``, schematic), and
4.27 uA on the core with the wider DAC and the bias with its VB sink. VDDS
then dips to 1.24 V at ss, -40 C in a burst.
