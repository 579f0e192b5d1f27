stress_1v8, attempt 1: first cut
================================

Nothing was changed for this record. It is the measurement of the first cut,
which set the starting point of the later attempts.

Design
------

- The ring flop was a master-slave pair with transmission gates and clocked
  feedback (a pmos and an nmos stack in each latch), 18 devices.
- The sequencer was a two-bit prescaler and a six-stage line, mapped to
  eight dfrtp_1, five mux2_1 and five small gates of sky130_fd_sc_hd, and
  simulated from the kit's cell netlists, which carry no junction areas.
- Every logic block ran from VDD.

Result
------

================  ==========================================  =========  ==========
Corner            Worst device and terminal pair              Time       Voltage
================  ==========================================  =========  ==========
ff, 1.98 V, 85 C  ``xdut.xseq.x7.x1`` (mux2_1), drain to      480 ns     2.411 V
                  source
tt, 1.8 V, 27 C   a dfrtp_1 of the sequencer                             2.264 V
ss, 1.62 V, -40 C                                                        2.041 V
================  ==========================================  =========  ==========

All three come from the burst bench on the schematic
(``signoff sim signoff/wethex.toml burst --corner CORNER``). The limit is
1.98 V at every corner.

Analysis
--------

The peaks repeat in every clock period and do not grow, so this is coupling
of clock and reset edges into stacked inner nodes that no device holds at
that moment, not charge pumping. The nodes involved were:

- a master-latch node of dfrtp_1, 0.27 to 0.35 V above VDD on clock edges;
- the node between the reset device and the data device of dfrtp_1, about
  0.5 V below VSS on PD edges;
- a gate pair of mux2_1, 2.1 to 2.2 V;
- the stacked node of each clocked-feedback latch of the ring flops
  (dummy flop, nodes ``c`` and ``fp2``), 2.28 V at ff in the logen stress
  deck (benches/blocks/logen_stress.sp), although they have junction areas.

The NAND stacks of the clock gate and the LO drivers reached 2.14 V at SLEEP
edges, and the LO lines overshoot VDD by about 28 mV at tt. Plain switching
overshoot, as opposed to the stacked nodes, was 10 to 50 mV.
