Design review
=============

The plan was reviewed twice before design work, by reading the
requirements, the plan and the kit's model files and by hand calculation.
The first review gave R1 to R7, the second S1 to S3. The plan carries the
fixes of the first review. This table keeps each finding with the run or
test that now covers it, and the state of that run in this cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and state
   * - R1
     - At ss, -40 C, 1.62 V a 5 V cascode with its body at VSS cannot
       conduct at a 0.6 V source, so the pair goes into triode at the
       baseband peak and output power fails.
     - blocking
     - One shared cascode pair with its body tied to its source in an
       isolated p-well; VCM set to 1.25 V.
     - ``benches/review/r1_headroom.sp`` (operating point of one path at
       ss, 1.62 V, -40 C and 85 C, baseband frozen at both peaks). Run:
       the pair misses the 50 mV margin at both temperatures and the tail
       at 85 C. Open, see the core design note.
   * - R2
     - An RC on VB turns the tail's square law into a current step on the
       way down: 4 to 5 V of L di/dt and drains near 5.9 V on power-down.
     - blocking
     - Current-mode ramps with separate rates up and down; SLEEP only
       after the ramp-down has ended.
     - The burst bench prints the choke L di/dt and drain excursion at
       wake-up and power-down entry (``wake_didt_v``, ``pd_didt_v``,
       ``wake_excursion_v``, ``pd_excursion_v``). Run by hand with ``signoff sim signoff/wethex.toml burst
       --corner ff --at temp=85`` on the schematic: L di/dt 0.299 V at
       wake-up and 0.180 V on power-down entry (budget 0.3 V), drain
       excursion 0.079 V and 0.189 V (budget 0.5 V).
   * - R3
     - At ff the supply equals the 1.98 V limit, so any switching
       overshoot breaks ``stress_1v8``.
     - blocking
     - The burst bench names the worst device, pair and time; at most
       three recorded attempts follow.
     - Burst bench at ff. Same ff run: 2.411 V, drain to source
       of ``xdut.xseq.x7.x1`` (a kit mux2 cell of the sequencer) at
       480 ns, after PD rose. At tt 2.264 V in a dfrtp of the sequencer
       and at ss 2.041 V. This is not edge overshoot: inner nodes of
       clocked cells float and are pumped above the rail. Recorded as
       attempt 1 of 3; the row is on the pending list.
   * - R4
     - A beta multiplier's tail falls 28 to 42 % at ss, -40 C, costing
       2 to 3.4 dB of output.
     - serious
     - Weak-inversion multiplier with an n-diffusion resistor, the same
       type as the degeneration; budget path Gm.
     - ``benches/review/r4_bias.sp`` at tt, ss, ff and ss 85 C: tail
       11.8, 9.3, 12.8 and 11.0 mA. ``benches/review/r4_gm.sp`` (one
       path, its DAC at code 8 and the cascode on the bias block, the
       other corners by swapping the model section, temperature, supply
       and resistor and capacitor parameters): path Gm 47.6, 46.6, 47.1
       and 40.5 mS, so Gm holds within 1.4 dB while the tail moves by
       -22 to +11 %.
   * - R5
     - Simulation time of the whole circuit against CI's time limit.
     - serious
     - Time a 100 ns run; one baseband period a spectrum; trim from
       initial conditions; ``minutes`` on every bench.
     - A 100 ns run of the whole circuit at tt took 77 s of analysis
       (100 s with the op point and model loading) with KLU and a 20 ps
       step limit, about 13 CPU-minutes a microsecond against the 6 of the
       budget. The 700 ns burst bench took about 9 minutes at tt. Two whole
       ``.ci/run`` passes on 8 cores took 19.6 and 18.1 minutes and 119
       and 110 CPU-minutes (5 burst, 6 trim, 1 sleep and 3 startup runs),
       at the 110 of the budget. Every bench sets ``minutes``. Open: over budget, see the
       integration notes.
   * - R6
     - A NAND of CLK and SLEEP passes the clock while asleep.
     - minor
     - NAND of CLK and the inverse of SLEEP, enable device at the bottom.
     - The sleep bench (``idd_ua`` after SLEEP) and the wake-up on the
       burst bench.
   * - R7
     - A four-state ring model started at X stays X.
     - minor
     - The model's ring starts from a random two-state value.
     - Open: the model and the logic bench are not built yet.
   * - S1
     - Nothing shuts the running bias loop in power-down, and a sleep bench
       that starts asleep cannot see it.
     - serious
     - SLEEP shuts the bias loop itself after the ramp-down. The sleep bench
       enters power-down from a running burst and measures after SLEEP.
     - ``benches/sleep.sp``. At ff, 1.98 V, 85 C, after a 130 ns
       burst and the full SLEEP delay: 4.27 uA (limit 5 uA), SLEEP
       asserted.
   * - S2
     - After a burst shorter than the delay, old ones in the delay register
       can raise SLEEP at full tail current.
     - serious
     - PD low clears every delay stage and the prescaler, not only SLEEP.
     - ``tests/seq/tb_seq.sv`` (Icarus): a burst shorter than the delay,
       then the full delay is checked before SLEEP. Passes. The logic
       bench around the model is not built yet.
   * - S3
     - The post-trim rejection rows could pass on the schematic core while
       the extracted core misses.
     - serious
     - The trim bench must use the extracted core with mismatch for the
       trim and the corner burst.
     - Not built: the core is not drawn yet, so ``rejection`` and
       ``rejection_stretch`` stay on the pending list until the trim bench
       runs on the extracted core.
