LO generator
============

The LO generator turns the 480 MHz clock into six 80 MHz phases at 1/3 duty.
Six static flip-flops form a shift register clocked by a gated copy of CLK, and
the first stage takes D = NOR(Q2, Q3, Q4). The ring holds two adjacent phases
high and falls into that pattern from any of its 64 states. LO[k] is the
output of stage k + 1 through its own driver, so LO[k] is high for two clock
periods starting k periods after LO[0].

The block is one SPICE subcircuit over five xschem leaf cells.

::

   logen VDD VSS CLK SLEEP LO0 LO1 LO2 LO3 LO4 LO5 SCLK

=========  =====================================  ===========================
Cell       Ports                                  Use
=========  =====================================  ===========================
inv        VDD VSS A Y                            SLEEP inverter, SCLK buffer
clkgate    VDD VSS CLK SLEEPB GCLK                clock gate and buffer
flop       VDD VSS CLK D Q                        ring stage
nor3       VDD VSS A B C Y                        feedback gate
lodrv      VDD VSS Q SLEEPB LO                    LO driver
=========  =====================================  ===========================

Design
------

The clock gate is a NAND of CLK and SLEEPB followed by one inverter, so the
flops see CLK AND NOT SLEEP. The enable device sits at the bottom of the nmos
stack and the clock device next to the output. A gated clock therefore draws
no supply current, and the internal clock rests low in power-down.

The flip-flop is a master-slave latch pair with transmission gates, a local
clock inverter and clocked feedback in both latches (18 devices). It is static
with the clock stopped, so no node floats in power-down and the ring keeps its
state while asleep.

Every Q carries the same load:

- each Q drives one driver NAND and one NOR3 input,
- Q1 to Q5 drive the next D, and Q6 drives a dummy flop with its output open,
- a dummy NOR3 takes Q5, Q6 and Q1 at the input positions that Q2, Q3 and Q4
  have on the real one.

Each driver is a NAND of Q and SLEEPB into an inverter, so LO is forced low
while SLEEP is high. A sleeping path then has two off devices in series. SCLK
is LO0 through two inverters, and LO1 to LO5 carry the same two inverters with
open outputs. The gated clock net carries a 50 fF wire estimate.

All pmos devices are pfet_01v8_hvt. The standard pfet_01v8 leaks about
43 nA/um when off at ff and 85 C, which alone would exceed the power-down
budget.

Sizing
------

- Driver output stage 10 um nmos and 18 um pmos into one 120 um switch gate
  plus 30 fF of wire (about 0.33 pF). The pmos width sets the LO duty, since
  the rise and fall paths through flop, NAND and inverter differ.
- Driver NAND 3 um nmos in series and 4.5 um pmos, fan-out of about four.
- Flop output inverter 1.3 um nmos and 2 um pmos, so Q rises and falls in
  about the same time into some 25 fF.
- Slave transmission gate pmos 1.3 um. It passes the rising edge of the slave
  node, and a smaller one made the high time about 90 ps too long.
- NOR3 pmos 1.26 um, three in series. Larger pmos devices add a
  state-dependent gate load on input A and showed up as LO1 and LO4 skew.

Results
-------

All runs use the real LO load (one nfet_01v8 W=120 L=0.15 gate with source and
drain at 0.25 V, plus 30 fF), CLK from 0 to VDD with 100 ps edges through
50 ohm, and 20 fF on SCLK. Edges are 10 to 90 %, and skew and duty are taken at
VDD/2 against LO0 and against two clock periods.

==========================  =========  ==========  ==========  ==========
Figure                      tt 1.8 V   ss 1.62 V   ss 1.62 V   ff 1.98 V
                            27 C       -40 C       85 C        85 C
==========================  =========  ==========  ==========  ==========
LO rise time (ps)           193 - 195  274 - 275   242 - 243   177 - 179
LO fall time (ps)           100 - 104  115 - 118   131 - 132   115 - 116
Skew, rising edges (ps)     4.4        3.9         6.1         5.5
Skew, falling edges (ps)    1.1        3.0         1.8         0.9
Duty error (ps)             3.9 - 8.1  22 - 29     -5.6 - 0.9  25 - 30
Supply power (mW)           0.65       0.50        0.52        0.84
==========================  =========  ==========  ==========  ==========

Skew is the largest deviation of any phase from its ideal position. These
come from benches/blocks/logen.sp, run at the other corners with its library
section, temperature and vdd changed.

Other figures:

==============================================================  ================  =================================
Figure                                                          Value             Deck
==============================================================  ================  =================================
Clocks to a legal LO at tt from 000000, 111111, 101010, 011100  2, 4, 5, 3        benches/blocks/logen_recover.sp
The same at ss, 1.62 V, -40 C                                   2, 4, 5, 3        benches/blocks/logen_recover.sp
Power-down current, CLK running, ff, 1.98 V, 85 C               0.029 uA          benches/blocks/logen_sleep.sp
Highest LO in power-down, same run                              1.5 uV            benches/blocks/logen_sleep.sp
Clocks to a legal LO after SLEEP falls, from 101101, tt         5                 benches/blocks/logen_wake.sp
First gated edge after SLEEP falls with CLK high                0.54 ns           benches/blocks/logen_wake.sp
Largest terminal pair, ff, 1.98 V, 85 C                         2.275 V           benches/blocks/logen_stress.sp
Transient analysis time, 100 ns at tt                           13.0 s            benches/blocks/logen.sp to 100 ns
==============================================================  ================  =================================

The power-down current is the mean over ten clock periods, so the charge that
CLK couples in and out of the gate cancels. The stress deck writes every node
voltage, and the six terminal pairs of each device were compared from that
file by a script that is not part of the project.

Starting from a legal state
---------------------------

Benches that need a running LO start the ring with LO0 and LO1 high. With CLK
low at time zero, set on an instance ``xlogen``:

=================  =======  =================  =======
Node               Value    Node               Value
=================  =======  =================  =======
xlogen.q1          VDD      xlogen.xff1.a      0
xlogen.q2          VDD      xlogen.xff2.a      VDD
xlogen.q3          0        xlogen.xff3.a      VDD
xlogen.q4          0        xlogen.xff4.a      0
xlogen.q5          0        xlogen.xff5.a      0
xlogen.q6          0        xlogen.xff6.a      0
=================  =======  =================  =======

The ``a`` nodes are the master latches, which are open while CLK is low and
must agree with the D of each stage. At the first rising edge LO0 falls and LO2
rises.

Design failures
---------------

**Ring stuck low.** The first flop used weak long-channel keepers in both
latches. The NOR3, with three 1.26 um pmos in series, could not overdrive the
master keeper of stage 1 through its transmission gate (the master node stopped
at 0.66 V), so the ring emptied and stayed at 000000. We replaced the keepers
with clocked feedback, which is off while the latch is written.

**Duty error of 220 ps.** The falling LO edge came about 220 ps late. The slave
node rose slowly because the keeper fought it and the 0.65 um pmos of the slave
gate turns on only after the local clock inverter. Clocked feedback, a 1.3 um
slave pmos and retuned driver ratios brought it to under 10 ps at tt.

**NOR skew.** While the keepers were still in, 4 um NOR pmos devices made LO1
and LO4 rise 12 ps late. Input A switches the NOR output when it rises, so Q2
and Q5 see more gate charge than the other outputs. Going back to 1.26 um once
the keepers were gone left 4.4 ps.

**Power-down leakage.** With pfet_01v8 the block drew 5.9 uA in power-down at
ff and 85 C, mostly from the 96 um of driver pmos held off. Every pmos is now
pfet_01v8_hvt, and the current fell to 0.029 uA.

Open problems
-------------

- The duty error reaches 29 ps at ss, -40 C and 30 ps at ff, 85 C, against
  20 ps. The pmos share of the rise path moves with the corner.
- At ff the stacked node between the data and clock devices of each clocked
  feedback floats when the data device is off and is pumped by every clock
  edge to about 0.3 V above VDD. The worst pair is drain to source of the
  slave feedback pmos of the dummy flop at 2.275 V. A transmission gate after
  a plain feedback inverter has no such node. Other high pairs are the NAND
  stack nodes of the clock gate and the drivers (2.14 V at SLEEP edges) and
  the Q overshoot of the flops (2.12 V).
- The block costs about 13 CPU-seconds for 100 ns at tt, most of it in the
  seven 18-device flops.
- LO1 and LO4 still carry about 4 ps of rising-edge skew from the NOR3. Four
  more NOR3 dummies in rotation would make every Q see the same switching
  pattern.
