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
  VB diode and a dump to VSS.

VB is the gate and drain of two DAC units (nfet_01v8 W=8 L=0.5, two
instances), so it stays a low-impedance node under the LO kicks. At full ramp
the diode carries 208 uA at tt and each DAC unit mirrors about 104 uA.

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

The VB load is about 25 pF. Charging it from 0 V to the diode threshold with
the ramp current alone would take most of the wake-up budget, and the diode
current would then jump up in a step. A follower (MN20) therefore lifts VB at
wake to the level of a replica stack (MN18, MN19) that carries 20 uA, which is
10 % of full current. The follower turns off by itself as the ramp pushes VB
above that level. It is disabled while RAMP_EN is low, so the ramp-down runs
to zero.

Sleep
-----

SLEEP high pulls ngate to VSS and pgate to VDD, which shuts the loop and every
mirror. The ngate pull-down (MN4, 0.42/4) is weak on purpose, see the
failures below. It also empties C1, clears sense and kick, and drains VB through a 1/1
device over about 100 ns. A standard-Vt switch (MP17) in series with the lvt
tail mirror and a standard-Vt device at the top of the NOR keep lvt leakage
out of the sleep current.

Results
-------

R4 figures come from benches/review/r4_bias.sp (bias with the 6300/0.5 um VB
load, its drain switched between 0 and 0.3 V at 480 MHz, averaged over ten
clock periods after 400 ns). Loop is the IMON current, diode is the sum of
both VB devices, unit is one W=8 L=0.5 DAC unit mirrored from VB with its drain
at 0.3 V, and tail is 125 units. The deck carries the tt section. The other
corners swap the .lib section, supply and temperature, and include the kit's
high (ss) or low (ff) resistor and capacitor parameters after it.

.. list-table:: R4
   :header-rows: 1

   * - Corner
     - Loop (uA)
     - VB (V)
     - Diode (uA)
     - Unit (uA)
     - Tail (mA)
   * - tt, 1.8 V, 27 C
     - 10.32
     - 0.835
     - 204.9
     - 94.1
     - 11.77
   * - ss, 1.62 V, -40 C
     - 8.21
     - 0.846
     - 160.4
     - 74.0
     - 9.25
   * - ff, 1.98 V, 85 C
     - 12.51
     - 0.818
     - 225.4
     - 102.6
     - 12.83
   * - ss, 1.62 V, 85 C
     - 9.87
     - 0.836
     - 192.1
     - 87.7
     - 10.97

Ramp figures come from benches/blocks/bias_ramp.sp, with the VB load drains
held at 0.15 V so that the diode current has no clock ripple. Wake is the time
from SLEEP falling (RAMP_EN rising at the same instant) to 90 % of full
current. Down is the time from RAMP_EN falling to 10 %, and span is the
90 % to 10 % time of the ramp-down. Rates are the peak diode-current slopes.

.. list-table:: Ramps
   :header-rows: 1

   * - Corner
     - Full (uA)
     - Wake (ns)
     - Down (ns)
     - Span (ns)
     - Peak up (uA/ns)
     - Peak down (uA/ns)
     - Sleep IDD (uA)
   * - tt, 1.8 V, 27 C
     - 204.4
     - 80.8
     - 135.8
     - 108.6
     - 4.11
     - 2.22
     - 0.23
   * - ff, 1.98 V, 85 C
     - 225.0
     - 64.3
     - 104.4
     - 91.8
     - 5.03
     - 3.17
     - 0.45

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

Known limits
------------

- The bleed draws about 1 uA while the loop runs, so the start-up is not free
  of current in a burst. It draws nothing in sleep.
- The current ramp has a soft foot, set by the exponential tail of the pair
  and the weak-inversion time constant of the 25 pF VB node. Wake takes
  80.8 ns at tt, already over the 80 ns that ss must meet, and the peak up
  rate at ff (5.0 uA/ns) is above the 4.8 uA/ns limit. A ramp that
  meets both at ss and ff needs a more linear transfer, for example a higher
  vref with a ramp floor at the foot of the span.
- The clamp (MN14) tracks the span only loosely. At ff and 85 C part of the
  reference still flows to the dump at full ramp, which lowers the diode
  current there.
- VB sits at 0.82 to 0.85 V, so a DAC unit with its drain at 0.3 V is close to
  triode and carries 94 uA at tt instead of 104 uA. The 125-unit tail is then
  11.8 mA rather than the planned 13 mA.
- The ramp bench does not yet run at ss (the transient stalled at -40 C).
  The whole-circuit burst bench does run at ss and gives a wake-up of
  114 ns at -40 C.
- The ramp-down leaves part of the reference on the diode, so a residue of
  the tail current (about a tenth of the output amplitude) is stepped off
  when SLEEP rises. The burst bench measures 0.10 to 0.18 V of choke L di/dt
  on power-down entry, inside the 0.3 V budget.
