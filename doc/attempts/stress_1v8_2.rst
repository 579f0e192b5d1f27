stress_1v8, attempt 2: kit cells with junctions, ring flop without stacks
=========================================================================

What was changed
----------------

- The sequencer's kit cells (dfrtp_1 and clkinv_1) are listed as cells with
  extracted parasitics in the sign-off configuration, so every bench
  simulates them from the kit's layouts with their junctions and wiring.
- The sequencer became one shift line of 24 dfrtp_1 stages (no prescaler
  and no mux2_1), for its own reason: it must resolve from any state.
- The ring flop was rebuilt from plain inverters and transmission gates. Each
  latch holds through an inverter and a transmission gate, so every node is
  driven through an on device in both clock phases (16 devices, no stacked
  node between two off devices).
- The LO drivers were sized for 150 fF of wire on each line.
- The NAND stacks of the clock gate and of the LO drivers were kept and
  measured again.

Result
------

===================================  =========================================  ==========  ==========
Run                                  Worst device and terminal pair             Time        Voltage
===================================  =========================================  ==========  ==========
burst, ff, 1.98 V, 85 C, schematic   ``xdut.xseq.xsleep.x23`` (dfrtp_1 reset    20.72 ns    2.251 V
                                     stack), drain to source
logen and sequencer alone, same      ``xseq.xsleep.x3`` (dfrtp_1 master         302 ns      2.253 V
corner                               feedback stack), drain to source
===================================  =========================================  ==========  ==========

The burst figure comes from ``signoff sim signoff/wethex.toml burst --corner
ff --at temp=85``, on the core before its DAC and cascode were widened, with
30 fF LO wire estimates. The block figure comes from benches/blocks/logic_stress.sp
(logen and sequencer at ff, 1.98 V, 85 C, through a PD cycle) and
``python3 benches/stress.py benches/blocks/logic_stress.sp logic_stress.raw``.
The same burst gave worst_dbc -45.50 dBc, wanted_dbm 5.07 dBm, wakeup_ns 62.0
and power_mw 53.0.

Largest pair of each part in the burst at ff:

==============================================  ==========  ======================
Device                                          Voltage     When
==============================================  ==========  ======================
dfrtp_1 reset stack (``x23``)                   2.251 V     PD falls (wake-up)
dfrtp_1 master feedback stack (``x3``)          2.243 V     every SCLK edge
LO driver NAND stack (``xdrv4.xm3``)            2.124 V     SLEEP rises
clock gate NAND stack (``xclkgate.xm3``)        2.110 V     SLEEP rises
enable inverter of a core path (``xmep``)       2.104 V     wake-up
ring flop slave node (``xff4.xm11``)            2.092 V     power-down entry
==============================================  ==========  ======================

Analysis
--------

- Extraction moved the sequencer's worst pair only from about 2.33 V to
  2.25 V. The kit's flops carry the same stacked feedback nodes whichever
  flop is used. A single cell clocked at 80 MHz with a reset pulse, at ff,
  1.98 V, 85 C, from its extracted layout, reached 2.248 V (dfrtp_1, dfrtp_2,
  dfrtp_4 and dfrbp_1), 2.266 V (dfstp_1), 2.280 V (dfxtp_1), 2.224 V
  (dlrtp_1) and 2.236 V (dlxtp_1). No kit flop or latch avoids it, and
  dfrtp_1 at 1.70 V still reached 1.943 V, so its own rail overshoot is
  about 0.25 V at ff.
- The new ring flop stays below 2.10 V while the clock runs. Its remaining
  peaks come at the first edges after wake-up and at power-down entry.
- The NAND stacks float when SLEEPB turns their bottom device off, and the
  falling SLEEPB edge pulls the stack node about 0.15 V below VSS.
