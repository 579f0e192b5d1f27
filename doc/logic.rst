Logic bench
===========

The logic bench runs the sequencer's RTL inside the real-number model
(doc/model.rst) in Icarus and checks the power-down sequence against the
model's bias ramp and output. It is the command bench ``logic`` of the
sign-off configuration (``python3 model/logic.py``, no corners) and prints
``failures = N``, the sum of every failed check of the runs below. A compile
error, a run past its time-out (120 s to compile, 300 s to run), a fatal error
or a missing count line ends the command with a non-zero exit and no figure.

=================  =====================  ==========================================
Run                Bench                  Model parameters
=================  =====================  ==========================================
sequence tt        model/tb_logic.sv      model/ramps/tt.par
sequence ss_cold   model/tb_logic.sv      model/ramps/ss_cold.par (ss, 1.62 V, -40 C)
sequence ss_hot    model/tb_logic.sv      model/ramps/ss_hot.par (ss, 1.62 V, 85 C)
sequence ff_hot    model/tb_logic.sv      model/ramps/ff_hot.par (ff, 1.98 V, 85 C)
reset              model/tb_reset.sv      defaults, output loop left out
=================  =====================  ==========================================

PD reaches the RTL directly, without the rail cell's filter that slows PD's
edge to about 10 ns, and SCLK is LO0 with no buffer delay. The ramp files
carry the bias ramp bench's times at each corner (doc/bias.rst), so the
sequence is checked against the slowest ramp-down (ss, -40 C) and the
slowest ramp-up (ss, 85 C).
The earlier Icarus bench of the sequencer alone (tests/seq/tb_seq.sv,
``make logic-unit``) is unchanged.

Sequence
--------

PD is high from time zero. It then falls for a 1 us burst, rises for a
1.5 us power-down, falls for a 600 ns burst, rises for 100 ns (a pulse that
ends long before SLEEP), falls for 600 ns, rises for 350 ns, and then toggles
during the ramp-up (low 50 ns, high 30 ns, low 30 ns, high 30 ns) before a last
610 ns burst and a final power-down. The bench checks:

- RAMP_EN equals the inverse of PD 1 ps after every change of either.
- SLEEP rises from low only with PD high, between 287.5 and 300 ns after the
  last PD rise (24 SCLK periods of 12.5 ns, less one for the phase of the
  first edge), and is low 1 ps after PD falls.
- At every PD fall, SLEEP is high exactly when PD was high for more than the
  full delay.
- When SLEEP rises, the model's tail current is zero, so the ramp-down has
  ended. The margin is printed.
- LO is all low 1 ps after every LO change while SLEEP is high, and at the
  rise of SLEEP.
- From 6 clocks after SLEEP falls, LO is one of the six legal patterns at
  every falling clock edge.
- For every PD-low period of at least 500 ns, the 90 MHz amplitude of the
  output (a window of a third of the baseband period, stamped at its centre)
  stays within 1 dB of its value at the end of the period from 200 ns after
  PD fell, and that final amplitude is above 0.5 V.
- 200 ns after SLEEP rises the output is within 1 mV of zero.
- SLEEP rose from low exactly three times and four wake-ups were timed.

Reset test
----------

32 instances of the model start with the sequencer's delay line at X and the
ring at its own seed. PD is low, high, or X for 1 ns and then low or high, 8
instances each. From 400 ns on (24 SCLK periods, the ring's 5 clocks and
margin) any X or Z on SLEEP, RAMP_EN or LO at any change fails, and at 400 ns
each instance must be asleep (PD high) or awake with a legal LO (PD low). A
further instance, awake, has each of the 64 ring states put into its ring just
after a gated clock edge. The LO must be legal within 5 clock edges and stay
legal for 6 more. The run ends when all 64 states are done, and no later than
4 us, which counts as a failure.

Results
-------

``python3 model/logic.py`` on commit 4f09b42, model only:

========  ========  ==========================  ===========================
Run       Failures  Wake-up to 1 dB (ns)        Ramp-down end before SLEEP
========  ========  ==========================  ===========================
tt        0         93.7, 93.7, 50.1, 70.9      93.7 ns
ss_cold   0         115.8, 115.8, 39.8, 75.7    59.7 ns
ss_hot    0         117.9, 118.9, 60.4, 108.5   87.1 ns
ff_hot    0         87.3, 87.3, 49.6, 69.1      94.5 ns
reset     0         every ring state legal      within 5 clocks
========  ========  ==========================  ===========================

The four wake-ups are the PD falls at 500, 3000, 3700 and 4790 ns. The whole
command takes about 35 s of CPU time. ``signoff sim signoff/wethex.toml
logic`` gave ``failures = 0`` and the row logic_bench met at tt.

Fault
-----

tests/faults/seq_sleep_early.patch takes SLEEP from the second-to-last stage
of the delay line. On a copy of the tree with the patch applied the command
prints ``failures = 12``: SLEEP rises 284.4 ns after PD, below 287.5 ns, at
each of the three power-downs in each of the four sequence runs. The reset
test still passes, because SLEEP still resolves. The ramp check alone would
not catch this slip, since the ramp ends at most 237 ns after PD at every
corner. Its [[fault]] entry needs no rebuild, because the command compiles the
RTL itself.

Design failures
---------------

- Icarus rejects ``case`` on a string and subroutine ports with unpacked
  arrays. The parameter reader compares strings with ``==`` and the load's
  matrix exponential works on module-level arrays.
- ``$isunknown`` on a concatenation reported known values as unknown in this
  Icarus build, so the reset test uses the XOR reduction of the outputs
  against X.
- The first ring enumeration read the LO in the same time step as the state
  it had just forced, before the continuous assignments had moved, and
  reported 80 false failures. It now waits 0.1 ns.
