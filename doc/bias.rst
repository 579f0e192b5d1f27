Bias generator
==============

Design
------

The bias block is one xschem cell (xschem/bias.sch). It sets the DAC
reference VB and ramps it in current, up when a burst starts and down when
power-down begins. It contains four parts:

- a weak-inversion beta multiplier with an n-diffusion resistor;
- a start-up circuit;
- a ramp capacitor charged and discharged by mirrored constant currents;
- a degenerated PMOS pair that steers a mirrored reference current between the
  VB diode and a dump to VSS;
- a sink that drains VB with a quarter of the dump current while RAMP_EN is
  low.

VB is the gate and drain of two 16/0.5 devices in 8 um fingers, the finger
of the DAC, so it stays a low-impedance node under the LO kicks. At full ramp
the diode carries about 205 uA at tt, and a path's tail at code 8 (1984 um of
the same fingers) mirrors 62 times that.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - SLEEP
     - input
     - high shuts the loop, the start-up and the ramp
   * - RAMP_EN
     - input
     - high ramps the diode current up, low ramps it down
   * - VB
     - output
     - gate and drain of the diode-connected DAC pair
   * - IMON
     - output
     - sinks a 1:1 copy of the loop current

Beta multiplier
---------------

MN1 (2 x 10/1) and MN2 (16 x 10/1, K = 8) run in weak inversion, so the loop
current is n Ut ln K over R1 (8.6 kohm of n-diffusion), about 10 uA at tt.
The PMOS mirror is lvt: a standard-Vt PMOS needs about 1.2 V of gate drive at
10 uA, which leaves MN2 too little drain voltage at 1.62 V and -40 C. The
reference current for the steering pair is 22 mirror units (210 uA). The
degeneration resistors and vref use the same resistor type, so the ramp span
tracks the current. The path degeneration in the core uses it too, which keeps
path Gm within a small band over resistor corners.

Start-up
--------

The start-up device MN7 pulls pgate down and ngate up while kick is high. Kick
is NOR(sense, SLEEP), and sense is pulled up by a mirror copy of the loop
(MP6) against a weak bleed (two 0.42/10 devices in series). Once the loop
runs, MP6 wins, sense rises and kick turns MN7 off. SLEEP clears sense and
forces kick low.

Ramp
----

While RAMP_EN is high, MP9 (30 uA) charges C1 (3.7 pF MIM). While it is low,
MN13 (20 uA) discharges it. The capacitor voltage drives the dump side of the
degenerated lvt pair MP12/MP13 against vref (0.3 V across R4), so a linear
voltage ramp becomes a nearly linear current ramp into the VB diode. The ramp
is stopped just above the steering span by an lvt diode (MN14), so the
ramp-down starts without a long dead time.

The VB load is about 50 pF. Charging it from 0 V to the diode threshold with
the ramp current alone would take most of the wake-up budget, and the diode
current would then jump up in a step. A follower (MN20) therefore lifts VB at
wake to the level of a replica stack (MN18, MN19) that carries 20 uA, which is
10 % of full current. The follower turns off by itself as the ramp pushes VB
above that level. It is disabled while RAMP_EN is low, so the ramp-down runs
to zero.

Without help the ramp-down ends in a slow tail. Once the pair has steered
the reference to the dump, only the diode itself discharges the 50 pF on VB,
and in weak inversion its current then decays roughly as 1/t. The first cut
still had 3.4 to 4.6 % of full current on the diode when SLEEP rose 300 ns
after RAMP_EN. Two of the eight dump devices (MP18) therefore feed an lvt
mirror (MN26, MN27) whose output drains VB through MN28 while RAMP_EN is
low. At full ramp the dump carries nothing, so RAMP_EN falling causes no
step. As the ramp falls the sink grows, the diode current reaches zero a
little before the pair has fully steered, and VB is then pulled down with
about 50 uA. The other six dump devices (MP12) keep their drains at VSS, so
the pair still steers completely when the mirror diode leaves MP18 little
drain voltage at low supply.

Sleep
-----

SLEEP high pulls ngate to VSS and pgate to VDD, which shuts the loop and every
mirror. The ngate pull-down (MN4, 0.42/4) is weak on purpose, see the
failures below. It also empties C1, clears sense and kick, and drains VB through a 1/1
device (2/1) over about 100 ns. A standard-Vt switch (MP17) in series with the lvt
tail mirror and a standard-Vt device at the top of the NOR keep lvt leakage
out of the sleep current.

Results
-------

All figures are from the schematic. R4 figures come from
benches/review/r4_bias.sp (bias with the VB load of six tails at code 8, its
drain switched between 0 and 0.3 V at 480 MHz, averaged over ten clock
periods after 400 ns). Loop is the IMON current, diode is the sum of both VB
devices, finger is one 8/0.5 DAC finger mirrored from VB with its drain at
0.3 V, and tail is 248 fingers (code 8). The deck carries the tt section;
for the other corners its model line, supply and temperature were replaced
with the kit's continuous models at the corner's devices, resistors and
capacitors, the way ``benches/crossings.py`` does it.

.. list-table:: R4
   :header-rows: 1

   * - Corner
     - Loop (uA)
     - VB (V)
     - Diode (uA)
     - Finger (uA)
     - Tail (mA)
   * - tt, 1.8 V, 27 C
     - 10.32
     - 0.765
     - 205.4
     - 47.6
     - 11.81
   * - ss, 1.62 V, -40 C, R and C high
     - 8.21
     - 0.791
     - 160.1
     - 36.7
     - 9.11
   * - ff, 1.98 V, 85 C, R and C low
     - 12.51
     - 0.741
     - 232.7
     - 54.1
     - 13.42
   * - ss, 1.62 V, 85 C, R and C high
     - 9.87
     - 0.760
     - 193.3
     - 44.7
     - 11.07

Ramp figures come from benches/blocks/bias_ramp.sp, with the VB load drains
held at 0.15 V so that the diode current has no clock ripple. These runs use
the kit's .lib sections, so resistors and capacitors are nominal. Wake is
the time from SLEEP falling (RAMP_EN rising at the same instant) to 90 % of
full current. Start is the time from RAMP_EN falling to 90 %, down the time
to 10 %, end the time to 1 %, and span the 90 % to 10 % time. Residue is the
diode current 299 ns after RAMP_EN fell, just before SLEEP, as a share of
full. The peak down rate is taken from 5 ns after the RAMP_EN edge, because
the edge itself couples a short spike into VB through the
sink switch (5.3 to 7.0 uA/ns, at the edge only).

.. list-table:: Ramps
   :header-rows: 1

   * - Corner
     - Full (uA)
     - Wake (ns)
     - Start (ns)
     - Down (ns)
     - End (ns)
     - Span (ns)
     - Residue (%)
     - Peak down (uA/ns)
     - Sleep IDD (uA)
   * - tt, 1.8 V, 27 C
     - 205.3
     - 92.9
     - 28.2
     - 120.5
     - 201.2
     - 92.3
     - 0.05
     - 2.38
     - 0.21
   * - ss, 1.62 V, -40 C
     - 176.5
     - 115.9
     - 62.1
     - 154.0
     - 235.2
     - 91.9
     - 0.13
     - 2.13
     - 0.21
   * - ss, 1.62 V, 85 C
     - 212.5
     - 119.0
     - 23.1
     - 118.6
     - 207.8
     - 95.6
     - 0.08
     - 2.39
     - 0.41
   * - ff, 1.98 V, 85 C
     - 208.2
     - 85.5
     - 14.1
     - 101.7
     - 200.4
     - 87.6
     - 0.10
     - 2.65
     - 0.46

The first cut peaked at 2.1 to 2.3 uA/ns on the way down, and the whole
circuit turned that into 0.10 to 0.18 V of choke L di/dt.

The start-up bench (benches/startup.sp, run by ``signoff sim`` at each
corner) gives the lower IMON current of the supply-ramp and PD-release cases:

.. list-table:: Start-up
   :header-rows: 1

   * - Corner
     - iref_ua
   * - tt
     - 10.32
   * - ss, -40 C
     - 8.13
   * - ff, 85 C
     - 12.51

Design failures
---------------

- A PMOS steering pair with standard-Vt devices needed 1.15 V of gate drive at
  210 uA, so the tail mirror was in triode and only 122 uA reached the pair.
  We moved the mirror and the pair to lvt devices and dropped vref to 0.3 V.
- With vref near 0.2 V and a wide span, 26 uA still reached the diode with the
  ramp at 0 V. That current then stepped off when SLEEP drained VB. We raised
  vref to 0.3 V and cut the degeneration to 180 ohm, which narrows the span.
- The first start-up latched sense high during a slow supply ramp, because
  pgate lagged VDD and the lvt sense mirror won against a pull-down gated by
  kick. The loop then stayed off after the ramp (14 nA at 300 ns). The
  pull-down is now a bleed with its gate at VDD, which starts the loop at
  about 0.65 V of supply.
- A single 0.42/20 bleed device hit a bin of the ss models with a negative
  Pclm and stopped the run. Two 0.42/10 devices in series replace it.
- The start-up bench failed its operating point at ss, -40 C with the supply
  at 0 V. It now starts the transient from 0 V on every node (uic), which
  matches a supply ramp from zero.
- The lvt NOR pull-up and the lvt tail mirror leaked 0.52 uA in sleep at ff,
  85 C. A standard-Vt NOR input on SLEEP and a series switch in the tail
  brought the operating-point sleep current to 0.23 uA.
- In the whole circuit the transient stopped with "timestep too small" on
  ngate when SLEEP rose. The 1/0.15 pull-down dropped ngate so fast that
  nsrc was kicked about 0.1 V below VSS, into the forward region of the
  n-diffusion resistor's junction model. The block bench showed the same
  once its SLEEP edge was sharp and its step held at 5 ps. MN4 is now
  0.42/4 and both run through SLEEP.
- The ramp-down left 3.4 to 4.6 % of full current on the diode at SLEEP,
  because VB drained only through the diode once the ramp had steered away.
  A sink fed by the whole dump side cured that at the four corners, but at
  ff, 85 C and 1.62 V (resistors low) the mirror diode left the dump devices
  too little drain voltage, the pair could no longer steer fully and 56 uA
  stayed on MP13 (7.2 % residue at SLEEP). Only two of the eight dump devices
  now feed the sink, through an lvt mirror, and the residue is at most
  0.46 % at every corner and crossing of the block bench; in the macro more
  is left when SLEEP rises.

Known limits
------------

- The bleed draws about 1 uA while the loop runs, so the start-up is not free
  of current in a burst. It draws nothing in sleep.
- The current ramp has a soft foot, set by the exponential tail of the pair
  and the weak-inversion time constant of the 50 pF VB node. Wake to 90 %
  takes 85 ns at ff, 93 ns at tt and up to 119 ns at ss, against the 80 ns
  that the plan gives the ramp at ss. The whole circuit still reaches 1 dB of
  final power 143 ns after PD falls at ss, -40 C (burst bench, schematic),
  inside the 200 ns of the specification. A faster up ramp would raise the
  choke L di/dt at wake, which is already the larger of the two directions.
- The clamp (MN14) tracks the span only loosely. At ff and 85 C part of the
  reference still flows to the dump at full ramp, which lowers the diode
  current there.
- At full ramp MP13 keeps only 22 mV above its saturation voltage at ff, 85 C
  (0.209 V across it against 0.187 V, benches/blocks/bias_ramp.sp at 390 ns)
  and 189 mV at ss, -40 C. MP13 then works as a switch. The diode current is
  still the tail mirror's, because MP11 keeps 0.58 V (ff) and 0.18 V (ss) of
  margin, so no fix was made.
- VB sits at 0.74 to 0.79 V, so a DAC finger with its drain at 0.3 V is
  close to triode and the tail at code 8 is 11.8 mA at tt rather than the
  planned 13 mA.
