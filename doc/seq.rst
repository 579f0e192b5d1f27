Sequencer
=========

Design
------

The sequencer turns the PD pin into the two controls of the power-down
sequence. RAMP_EN is the inverse of PD, so the bias starts its ramp down the
moment PD rises. SLEEP follows PD only after the tail currents have ramped down
at every corner, and then stops the gated clock, forces the LO low and shuts
the bias loop.

The delay is counted in cycles of SCLK (LO0 at 80 MHz, 12.5 ns). A two-bit
prescaler divides SCLK by four and a six-stage line fills with ones at each
prescaler tick, so SLEEP rises 24 clocks (300 ns) after PD. PD low clears the
prescaler, the line and SLEEP asynchronously through the reset pins of the
flip-flops.

We use a line that fills with ones rather than a counter that compares a
value, so any state held with PD high ends with SLEEP set. That matters here
because SCLK stops once SLEEP is high, and a counter that had wrapped past its
terminal value would never finish. A short burst clears the line, so the full
delay always follows the last PD rise.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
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

Implementation
--------------

Yosys maps the RTL to sky130_fd_sc_hd cells (eight dfrtp_1, five mux2_1 and
five small gates, 18 cells in all). Yosys writes the mapped netlist as JSON and
a short script writes the SPICE subcircuit, taking each cell's port order,
power pins included, from the kit's cell netlists. Doing it this way keeps the
0 V jumpers that ``write_spice`` inserts between aliased nets out of the
netlist. The script stops on an unknown cell or an undriven bit.

Build from the project root::

   TMPDIR=/tmp yosys -q -c rtl/seq.tcl
   python3 rtl/seq_spice.py build/seq/seq.json build/seq/seq.spice

Results
-------

The Icarus testbench in tests/seq covers the asynchronous clear by PD low with
and without a clock, RAMP_EN against PD, the full delay after a long burst and
after a 30 ns burst inside the delay, eight seeded random starts with PD high,
and X on an output after the first reset. The testbench gates its clock with
SLEEP as logen does. It reports 27 passed, 0 failed.

The transistor-level run of the mapped netlist at tt (benches/blocks/seq.sp,
gated 80 MHz clock through kit cells, 10 fF on each output) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.8 V, 27 C
   * - SLEEP after PD rises
     - 289.8 ns
   * - RAMP_EN fall after PD rises
     - 109 ps
   * - SLEEP clear after PD falls
     - 193 ps
   * - RAMP_EN rise after PD falls
     - 76 ps

The delay is 24 clocks less the time from the PD rise to the next clock edge
in this run. Over any phase it lies between 287.5 and 300 ns, inside the
required 250 to 400 ns. The slow and fast corners have not been run on the
mapped netlist yet.
