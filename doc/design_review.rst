Design review
=============

The plan was reviewed twice before design work, by reading the
requirements, the plan and the kit's model files and by hand calculation.
The first review gave R1 to R7, the second S1 to S3. The first cut was then
reviewed against its own runs (C1 to C11), the plan change for the
drawn core was reviewed once more (D1 to D5), and so was the plan change
for the whole macro drawn (F1 to F5). E1 to E26 are what the runs of the
model, the flow, the CPU work, the LO generator's rework and the drawn LO
generator found; E27 corrects two datasheet statements on power-down. The
plan carries the fixes of the first review. This table keeps each finding
with the run or test that now covers it, and the state of that run in this
cut.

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
       ss, 1.62 V, -40 C and 85 C, baseband frozen at both peaks, bias
       block, schematic), run again for this table: pair 52 and 51 mV,
       tail 172 and 78 mV, cascode source 0.574 and 0.663 V; the LO switch
       works in triode by design. ``output_power`` is met at ss at both
       temperatures (see R5's run). Fixed.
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
     - Burst bench at ff. The first cut measured 2.411 V in a kit mux2 of
       the sequencer. C1 carries the three attempts; the row is still
       missed at ff (2.143 V on the extracted core) and stays pending.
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
     - The last fresh-clone ``.ci/run`` pass, of commit 7d96008, took
       24.7 minutes on 8 cores and 112.9 CPU-minutes (112.1 user, 0.8
       system): SIGNOFF PASS on ``signoff/core.toml`` and
       ``signoff/logen.toml``, SIGNOFF OPEN on ``signoff/wethex.toml``
       (``stress_1v8``, out of reach). The five bursts took 9.2 to 11.6
       minutes each, the six trim samples 5.1 to 6.2, the sleep bench 6.2.
       That is within the 150 CPU-minutes of a 2-core machine, on a host
       that ran the unchanged core benches in 0.6 minutes a corner against
       0.8 to 0.9 in the pass before (85cc792, 176.4 CPU-minutes), so a
       slower host takes more. A 100 ns whole-circuit run took 57 s on the
       merged core extraction (D2), and 122 s for the asleep lead-in with
       the drawn LO generator's schematic (integration notes, Where the
       burst's time goes). Every figure of the README, the datasheet and
       this table that names no other run comes from this pass; the
       earlier passes are in git's history. Three later fresh-clone passes
       gave the same values table and verdicts: of the documents' commit
       d270e92 in 25.2 minutes and 114.9 CPU-minutes, of commit ba7f0c4
       (the stage cell's unused CLKB map entry dropped, extraction
       unchanged) in 25.0 minutes and 113.9 CPU-minutes, and of the
       documents' commit dd1f1c7 (E27), the last, in 28.5 minutes and
       130.8 CPU-minutes (129.8 user, 1.0 system).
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
     - The logic bench's reset test wakes the model from each of the 64
       ring states (``python3 model/logic.py``): ``logic_bench`` 0 failed
       checks (see R5's run). Fixed.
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
       then the full delay is checked before SLEEP. Passes, as does the
       logic bench around the model (``logic_bench``, see R5's run).
   * - S3
     - The post-trim rejection rows could pass on the schematic core while
       the extracted core misses.
     - serious
     - The trim bench must use the extracted core with mismatch for the
       trim and the corner burst.
     - ``benches/trim.py`` trims and bursts the extracted core under two
       fixed mismatch samples at every corner. CI run of commit 209f66c:
       -43.40 and -43.34 dBc at tt, -40.19 and -39.39 dBc at ss, -44.72
       and -44.73 dBc at ff; ``rejection`` is met and the stretch row
       (-40 dBc at tt) too.
   * - C1
     - 1.8 V stress is coupling into stacked nodes (kit dfrtp master latch,
       reset stack, mux2, ring flop), not edge overshoot. The LO line also
       overshot VDD by 28 mV at tt.
     - blocking
     - Three recorded attempts: the first cut's measurement, then kit cells
       from their layouts with a ring flop of inverters and transmission
       gates, then logic rails below VDD through kit resistors with MIM
       decoupling and a filtered PD.
     - Burst bench on the extracted core, ``doc/attempts/stress_1v8_1.rst``
       to ``_3.rst``. ff: 2.411, 2.251 and 2.143 V; tt 1.949 V and ss,
       -40 C 1.873 V after attempt 3. Still missed at ff, where the worst
       pair is the core's enable inverter at wake-up; pending.
   * - C2
     - With PD high from time 0 the prescaler is a plain counter and SLEEP
       stays X in Icarus.
     - blocking
     - The delay is one 24-stage shift line that fills with ones.
     - ``tests/seq/tb_seq.sv`` under ``timeout 300``: PD high from time 0,
       115 start states of the 24-stage line and all 4096 of a 12-stage
       copy, RAMP_EN at every change, SLEEP once a PD-high period, a
       watchdog. 16984 passed, 0 failed.
   * - C4
     - The LO lines cross the drawn core, so 30 fF a line was too low, and
       the TAIL nets had no wire load.
     - serious
     - LO drivers sized for 150 fF by the duty and skew budgets; the drawn
       core's extraction replaces the estimates.
     - Extraction: 93 to 97 fF a LO line across the core, 422 fF a TAIL
       net. In the whole circuit, with the LO generator's extraction too,
       ``lo_skew`` and ``lo_duty`` hold at every corner, at most 2.94 and
       16.42 ps (see R5's run). Fixed.
   * - C5b
     - SLEEP may cut an SCLK pulse short at ss.
     - minor
     - None needed.
     - ``benches/blocks/sclk_cut.sp``: 3.12 ns at ss, -40 C and 2.65 ns at
       ss, 85 C against the kit flop's 0.64 to 1.16 ns minimum pulse width.
   * - C7
     - The production trim ran without mismatch, and its PD and EN sources
       differed from the burst bench's.
     - blocking for the trim target
     - ``make trim`` runs two fixed mismatch samples; PD and EN go through
       100 ohm in the shared fixture; each EN change settles 60 ns.
     - ``signoff sim signoff/wethex.toml trim --corner tt`` on the
       extracted core. The trim measures its step below and above mid-scale
       separately (E2), and ``rejection`` is met on every sample (see R5's
       run). Earlier, on one
       sample a code change across the DAC's major carry moved the image
       by more than one code's worth (integration notes), while the
       extracted core's DC gain steps 0.85 % from code 7 to 8 at nominal.
   * - C8
     - Wake-up read 0 ns with the output already on, the DC bin was 3 dB
       low, and several tests could not fail.
     - serious
     - Wake-up fails unless the output at release is 1 dB below final; the
       DC bin is compared as power; new tests.
     - ``python3 -m pytest tests``: 83 passed in the CI run of commit
       209f66c.
   * - C9
     - numpy 2 was not pinned, and the kit's path was written into scripts.
     - minor
     - ``.ci/run`` pins numpy; every script and deck reads ``$PDK_ROOT``.
       The review decks (``benches/review/*.sp``) and three block decks
       still named the kit's folder until this cut.
     - ``.ci/run`` in a fresh clone with an empty HOME. The review decks
       were run once from their new include lines (``ngspice -b
       benches/review/r4_gm.sp`` from another folder, the other three in
       place), and each printed its figures.
   * - C10
     - Every deck ran gear with reltol 3e-3 untested.
     - minor
     - Every deck now runs reltol 1e-3.
     - Burst at tt with five tolerance settings (integration notes):
       spectrum and power within 0.15 dB, stress_1v8 23 mV lower at 1e-3
       and still falling at tighter settings.
   * - D1
     - Extraction renames nodes, so the save list and the asleep start
       break.
     - blocking
     - The save list is built from the simulated netlists; the burst
       starts asleep through a 340 ns PD-high lead-in.
     - Burst on the extracted core at tt prints every figure
       (integration notes).
   * - D2
     - The extracted core has one device a finger.
     - blocking
     - The project's own merged extraction is signed off
       (``layout/merge_fingers.py``), with all of Magic's capacitance.
     - 100 ns whole-circuit run at tt: 63 s on the schematic, 1,160 s on
       Magic's 5,816-device netlist, 57 s on the 226-device merged one.
   * - D4
     - Stronger LO drivers raise overshoot, softer edges break duty.
     - serious
     - LO drivers sized for duty and skew and fed from their own rail;
       each stress attempt is its own record.
     - The three attempt records; the LO line peak is 3.4 mV below VDD at
       tt and 28.5 mV below at ff in ``benches/blocks/logen.sp``.
   * - C3
     - Headroom at ss: the pair missed vdsat + 50 mV by 25 and 42 mV at
       -40 C and 85 C, the tail had 0 mV at 85 C, and output power at ss,
       85 C was 3.50 dBm before any layout capacitance.
     - serious
     - DAC twice as wide at the same current (VB diode doubled with it),
       cascode twice as wide (4 x 1000 um a side). VCM stays 1.25 V.
     - ``benches/review/r1_headroom.sp``, now with the bias block and
       0.5 ohm chokes, schematic: pair 52 and 51 mV, tail 172 and 78 mV,
       cascode source 0.574 and 0.663 V at -40 C and 85 C. Burst at ss on
       the schematic (``signoff sim signoff/wethex.toml burst --corner
       ss``): 4.47 dBm at -40 C and 4.44 dBm at 85 C.
   * - C5
     - The ramp-down stopped near VB = 0.6 V and SLEEP stepped the residue
       off; at ss, -40 C about 8 % of the amplitude was left at SLEEP.
     - serious
     - The ramp itself reached its floor about 150 ns after RAMP_EN at ss,
       -40 C; the residue was VB draining through its own diode. A quarter
       of the dump current now drains VB while RAMP_EN is low. SLEEP stays
       at 300 ns.
     - ``benches/blocks/bias_ramp.sp`` at tt, ss -40 C, ss 85 C and ff,
       schematic: 1 % of full current 200 to 235 ns after RAMP_EN, residue
       at SLEEP 0.05 to 0.13 %, ramp-down span 88 to 96 ns. Whole circuit,
       schematic: choke L di/dt on power-down entry 0.147 V at tt and
       0.198 V at ff (budget 0.3 V).
   * - C6
     - The p-well to deep n-well junction of the cascode well was left out
       of the schematic.
     - minor
     - A linear 1.8 pF estimate from each cascode source to VDD at the core
       level (twice the first estimate, for the doubled cascode), which the
       LVS schematic leaves out.
     - Schematic burst runs carry it. Magic extracts the well as a linear
       0.12 fF/um2 (0.59 pF a side), which the extracted core carries.
   * - C11
     - Smaller items: the degeneration comment, MP13 of the bias in triode
       at full ramp, the chokes' DC drop, file headers.
     - minor
     - gm R is given as about 0.5. MP13 keeps 22 mV of margin at ff and
       works as a switch there, while the tail mirror MP11 sets the
       current with 0.58 V of margin, so no fix.
     - ``benches/blocks/bias_ramp.sp`` at 390 ns, ff and ss, schematic.
   * - D3
     - A slip in a drawn leaf changes no simulated figure once the core is
       extracted.
     - serious
     - The circuit fault goes into the bias, which stays a schematic.
     - ``tests/faults/bias_startup_gate.patch`` (start-up device's gate on
       sense), caught by ``bias_startup``: 0.00016 uA at tt against
       10.3 uA clean (``signoff sim signoff/wethex.toml startup --corner
       tt`` on a patched copy).
   * - D5
     - Seven codes of 0.8 % reach only 5.6 %.
     - minor
     - One unit is 1.6 % of the tail, which gives 0.97 % of path gain a
       code at tt.
     - ``benches/review/dac_step.sp`` at tt, schematic: code 15 is
       +6.8 %, code 0 is -8.7 %.
   * - E1
     - A whole ``.ci/run`` on the extracted core took 245.7 CPU-minutes,
       over the 150 that a 2-core machine allows.
     - serious
     - Profiled a 220 ns trim-mode run: the step is set by the error
       control, not the step limit, and the sequencer's 675 devices cost
       37 % even in reset. The trim decks take the sequencer as it stands
       in reset (its two output cells and the other flops' clock pins),
       run reltol 3e-3 and measure the DAC in slots of the paths run;
       every deck runs trtol 20; the sleep run is 50 ns shorter.
     - ``signoff run signoff/wethex.toml`` on commit d237f0a: 90.3
       CPU-minutes (19.0 minutes on 8 cores), about 6.5 a trim sample and
       12 to 13 a burst. Whole ``.ci/run``: see R5.
   * - E2
     - One path's gain a code is 2.3 % from code 4 to 8 but 1.0 % from 8 to
       12 at tt, so one step over- or under-corrects by half on one side.
     - minor
     - The pair runs nearer current limiting at the lower codes, while the
       DAC's current steps evenly (180 uA a code, extracted and schematic
       alike). The trim measures both steps and uses each for its own
       direction.
     - ``tests/test_trim.py`` (steps below and above mid-scale, both
       orders); trim at tt: 2.31 and 0.98 % (sample 1), 2.33 and 0.93 %
       (sample 2).
   * - E3
     - An MSB group drawn and wired at the wrong weight changed no figure:
       the trim's gain step from 8 to 12 does not cross the major carry.
     - serious
     - The core bench also runs code 4 and prints the gain a code across
       the carry, held at 0.8 % or more by an own row of
       ``signoff/core.toml``; the trim's lower step crosses it too.
     - ``tests/faults/dac_msb_half.patch`` (bit 3 at 128 um in the
       schematic and the layout), caught by ``dac_step`` in
       ``signoff run signoff/core.toml`` (faults 2 of 2). Clean: 1.63 % a
       code at tt.
   * - E4
     - The model with parameters from the single-path windows alone
       misses the transistors' worst product by 8.4 and 12.9 dB.
     - blocking for model_agreement
     - The 270 MHz product is the output's drain nonlinearity, which a
       lone path, swinging the output 18 times less, cannot show. The
       paths run adds a slot with every path on at half amplitude, which
       gives the gain scale and the drain term, and the model predicts the
       full-amplitude burst.
     - Trim at tt: 2.16 and 1.80 dB (model -45.71 and -46.12 dBc against
       -43.55 and -44.32 dBc).
   * - E5
     - In trim mode, with one path enabled, both drains swing together by
       0.45 V peak at 80 MHz, and a lone path gives a third of its share
       of the burst's wanted sideband.
     - minor
     - No fix. The trim uses only the ratios between paths, measured in
       the same mode for every path.
     - doc/model.rst (trim runs of both samples at tt).
   * - E6
     - The sequencer runs from VDDS, which sags to 1.29 V at ss, -40 C, so
       the Liberty views at 1.60 V read its slack about 4 ns high.
     - serious
     - The flow's slow corner is ss_n40C_1v28.
     - ``make flow``: setup 1.422 ns, hold 0.097 ns, no violations
       (doc/flow.rst).
   * - E7
     - The sleep window 40 ns after SLEEP read 10.47 uA at ff, with the
       supply current still settling.
     - minor
     - The window starts 140 ns after SLEEP again.
     - ``signoff sim signoff/wethex.toml sleep --corner ff``: 4.715 uA.
   * - E8
     - The burst at ss, -40 C reads about 72 V on two extracted flop
       nodes in its first 6 ns, where its operating point fails.
     - minor (numerical)
     - A 20 ns supply ramp at the start was tried: the operating point
       is then trivial, but SLEEP was not high at PD release, so the
       lead-in would have to grow. Not adopted. After the LO generator's
       rework (E9) the operating point converges at ss, -40 C with the
       bench unchanged; the failure may return with another netlist.
     - Burst at ss, -40 C in the ``.ci/run`` of commit 4f09b42: 1.886 V.
       The bench still has no guard of its own against a failed start.
   * - E9
     - The LO budgets do not hold everywhere: the duty error is +24.2 ps at
       ss devices with low resistors and capacitors, -40 C, and -21.1 ps at
       ss, 85 C with high ones, and under mismatch the model's edge
       extraction at tt reads LO1's rising edge 31 ps off in sample 1.
     - serious for the budgets, minor for the rows
     - Three attempts on the duty error, none adopted
       (doc/attempts/lo_duty_1.rst to _3.rst). Attempt 4 adopted
       (doc/attempts/lo_duty_4.rst): five dummy NORs in rotation, every NOR
       output through two inverters, the SCLK buffer from VDDO, then a
       9 um output nmos and 3.6 um NAND nmos. The budgets are own rows of
       the whole-circuit burst: ``lo_skew``, ``lo_duty`` and both at ss at
       -40 C and 85 C.
     - Block bench at 10 ps steps, tt, the crossings and fifteen more
       corners: skew at most 2.7 ps, duty error -15.0 to +16.9 ps. Whole
       circuit in the ``.ci/run`` of commit 4f09b42: skew 1.72, 3.54, 2.79 and
       1.80 ps, duty error 4.90, 9.43, 14.30 and 12.75 ps at tt, ss -40 C,
       ss 85 C and ff. Met. Under
       mismatch the trim runs at tt read edge offsets of up to 15.6 ps;
       the budget is nominal, and the rejection rows, which take that share,
       are met on every sample.
   * - E10
     - Two loads reached single phases: stage 1 took its D from the NOR's
       three series pmos, and the SCLK buffer drew its charge from the
       ring's rail once an LO period, a sawtooth that each phase's edge
       followed by a different amount (LO0 6 to 9 ps late, or LO5 7 to
       9 ps early, at ss, -40 C).
     - serious for the skew budget
     - Two inverters after every NOR, the real one's feeding stage 1; the
       SCLK buffer and its dummies on VDDO.
     - Block bench at ss, -40 C, 10 ps steps: skew 1.9 ps with high
       resistors, 2.7 ps with low ones. Met.
   * - E11
     - At the block bench's 50 ps step limit the LO edge crossings moved by
       up to 6 ps (LO2 at ff, 1.98 V, -40 C, high resistors: 5.8 ps of
       skew, 1.1 ps at 5 ps steps), as much as half the skew budget.
     - minor
     - The block bench runs at 10 ps steps. The whole-circuit burst keeps
       its 50 ps limit and reads each edge as the mean of eight LO periods.
     - ``benches/blocks/logen.sp``. The burst's LO figures are not yet
       compared with a finer-step run.
   * - E12
     - With nominal devices the trim read paths 0 and 1 1.2 % and 0.9 %
       low at ss, -40 C (codes 10 and 10), and with parameters from paths
       runs at the corners' own temperature and supply the model read the
       worst product 3.3 dB (ss, -40 C) and 4.5 dB (ss, 85 C) lower than
       the transistors.
     - serious for the model; the specification compares the model at tt
     - The codes were a circuit fault: each DAC bit's pass nmos (1/0.15)
       passed VB at about 220 kohm at ss, -40 C, and the bit gate lines
       crept to VB with a time constant near 250 ns after the operating
       point. The pass nmos is now ``nfet_01v8_lvt`` 2/0.35 (7 kohm there),
       in the schematic and the layout. The model's remaining error is
       traced, not fixed: at ss the 270 MHz product grows 11.3 dB (ss,
       -40 C) and 13.4 dB (ss, 85 C) from half to full amplitude, where the
       model's cubic drain term gives 9.0 and 10.3 dB.
     - Trim at ss, -40 C with ``TRIM_AT_CORNER=1``: codes 8 on every path,
       spread within 0.08 %. ``make model-params model-corners`` on commit
       26c38e3: model error 3.70, 4.45 and 1.79 dB at ss -40 C, ss 85 C
       and ff (doc/model.rst). Codes fixed; the model's error at ss open.
   * - E13
     - In the burst at ff, 85 C every path's EN_B dipped 0.165 to 0.172 V
       below VSS at wake-up: the first LO edge drops the pair's sources by
       0.5 V in 0.2 ns and a 1 um nmos held 1.3 pF of dump gate. Its pair,
       2.152 V, was the largest of the whole circuit.
     - serious
     - The enable nmos is 48 um in 20 fingers, in the schematic and the
       layout (stress_1v8, attempt 4). The pmos is unchanged, so no
       leakage is added in power-down, where EN is high. No decoupling
       capacitor: 160 um2 of it cut the dip no more than doubling the nmos.
     - Burst on the extracted core at ff, 85 C, commit 26c38e3: EN_B
       -0.04 V, the enable pair 2.021 V (the 20th largest); sleep at ff
       4.759 uA; an EN_B of a disabled path in the trim at ss, -40 C
       within 2 mV of its level 42 ns after the change, inside the 60 ns
       settling (doc/attempts/stress_1v8_4.rst). Fixed for the enable
       inverter; stress_1v8 stays out of reach.
   * - E14
     - The tt burst's largest 1.8 V pair (1.939 V at 2.99 ns) and the one
       of a burst at ff, -40 C (2.112 V at 0.644 ns) came in the asleep
       lead-in, in path 0's enable inverter.
     - minor
     - None in the bench. These are real power-on events: the operating
       point leaves the sequencer awake with every LO low and the pair's
       sources near 1.24 V, a state that a chip powered with PD high and no
       clock can hold, and the first LO edges kick EN_B as at wake-up,
       which E13's nmos now holds. The operating point picks that state at
       some corners only (tt and ff, -40 C).
     - Burst at tt and at ff, -40 C, commit 26c38e3: EN_B of path 0
       -0.029 V at 2.91 ns and -0.030 V at 0.60 ns; the enable pair 1.829 V
       at tt (doc/attempts/stress_1v8_4.rst, peaks in the asleep lead-in).
       Closed for the enable inverter.
   * - E15
     - The external filter was specified from the model's 5th and 7th
       sidebands alone (-13.9 and -17.0 dBc).
     - minor
     - The burst's post prints the 390 and 570 MHz levels of the
       transistor run (``sideband5_dbc``, ``sideband7_dbc``) as figures
       that no row judges, and the datasheet gives both sources.
     - ``tests/test_burst_post.py`` and ``tests/test_spectrum.py`` (known
       levels, the two orders, a bin beyond the spectrum); the figures are
       in every burst (see R5's run).
   * - E16
     - The documents disagreed with the last CI pass: R1 and R7 said open
       though fixed, R5 and the README listed every CI pass, ``make burst``
       overwrote the last corner's results, the plot script wrote into
       doc/plots and did not name its dependency, and the review decks
       named the kit's folder.
     - minor
     - Each row says what is true now with the run that shows it, and the
       history stays in git; ``make burst`` keeps build/burst/CORNER and
       names the run folders; ``doc/plots/make_plots.py`` writes to
       build/plots unless given ``--update`` and the README names
       matplotlib; the review decks read ``$PDK_ROOT``.
     - This table, the README and the datasheet against R5's run.
   * - E17
     - The drawn LO generator's wiring slowed the ring: with a guard ring a
       device and long metal 3 channels the flops' inner nodes carried
       about 10 fF (14 fF on the local clock) against 3 to 5 fF of devices,
       each Q line 63 to 65 fF and the gated clock 107 fF, and the extracted
       ring failed at tt. With the denser layout it still failed at ss,
       1.62 V, -40 C: Q into its line and the next master, the NOR3
       feedback into stage 1 and the driver latch's data buffer were each a
       few hundred ps late.
     - serious
     - Devices without guard rings, one tap strip and rail a row, shorter
       lines; then the ring, NOR3, inverters and driver latch sized for the
       drawn wiring and VDDL fed through two 950 ohm units (doc/logen.rst,
       design failures). The retiming pmos pair went from 18.5 to 17 um to
       hold the duty error on the extraction.
     - Block bench on the extraction of commit f46a601: runs at tt, ff and
       ss at 1.62 V, -40 C, fails at 1.58 V there. ``logen_skew`` in R5's
       run: missed at ss by 1.34 ps. A burst a corner on the extraction
       read the duty error at 20.6 ps at ss, 85 C, so the whole circuit
       keeps logen's schematic (doc/logen.rst). Open.
   * - E18
     - A burst at the crossing ff, 1.98 V, -40 C, low resistors and
       capacitors read the wake-up choke L di/dt at 0.324 V, over the
       plan's 0.3 V, and ran for 18.6 minutes on a shared machine, against a
       30 minute time-out.
     - minor for the rows, a budget miss
     - The bench time-outs are 50 minutes for the burst and 45 for the
       trim. The di/dt is listed in ``signoff/pending`` with the crossing.
     - ``signoff sim signoff/wethex.toml burst --corner ff --at temp=-40``
       on commit 26c38e3 (LO generator schematic with the former drivers),
       doc/crossings.rst. Open.
   * - E19
     - After the ring was sized for its drawn wiring, the whole circuit's
       largest 1.8 V pair moved into the LO generator: 2.158 V at ff in
       the retiming stage's clock nmos as SLEEP rises, whose stack node the
       last clock edge leaves below VSS, and 2.066 V at tt in the ring's
       feedback NOR pmos at 0.33 ns, the run's first clock edge from the
       operating point (1.909 V and 2.043 V before).
     - minor: the row is out of reach
     - None yet. Three hold devices on the stack node were tried and
       removed (doc/logen.rst); whether the tt peak is a power-on event or
       an artefact of the operating point is not traced. With the
       generator's extraction in the whole circuit and both LO edges from
       GCLK (R5's run) the worst pairs moved again: 2.144 V at ff across
       the clock gate's CLK nmos, drain to body, as SLEEP rises with CLK
       running, and 2.020 V at tt across a driver latch's master hold nmos
       as PD falls. The pass of 85cc792 read 2.192 V at ff at the run's
       first clock edge.
     - R5's run, stress_1v8's pending row. Open.
   * - E20
     - ``logen_skew`` stayed over 10 ps at ss, -40 C on sample 2 (11.34 and
       11.51 ps in the passes of b5ee890 and 85cc792). Each falling LO edge
       started when GCLKB fell, one inverter (175 ps at ss) before GCLK
       starts the rising edges, and the hvt pmos pair was kept slow to fill
       that gap; the six drivers' x nodes rose 4.4 ps apart and their lines
       fell 7.4 ps apart after it, moving together.
     - serious for the own row
     - Attempt 2 (nineteen variants of sizes, Vt and clock alignment) found
       none that held both skew and duty error. Attempt 3 starts both edges
       at the rising GCLK: an nmos stack on GCLK and the inverse data
       discharges a precharged node p, which turns on a 30 um pull-up of x;
       output nmos 14 um. Schematic and layout together.
     - doc/attempts/logen_skew_2.rst and _3.rst; ``logen_skew`` and
       ``lo_duty`` in R5's run. Fixed.
   * - E21
     - With the extraction in the whole circuit and the 8 um retiming
       nmos pair, the burst read duty errors of 16.2, 13.2, 20.6 and 16.7 ps
       at tt, ss -40 C, ss 85 C and ff, over ``lo_duty``'s 20 ps at ss,
       85 C.
     - serious
     - Retiming nmos pair 9 um in the schematic and the layout; the SPICE
       level loses its clock wire estimates, and ``signoff/wethex.toml``
       lists the drawn ``logen`` cell in place of its five leaves, the trim
       command too.
     - One ``signoff sim signoff/wethex.toml burst`` run a corner before
       the pass of 85cc792: 7.0, 2.6, 7.4 and 12.5 ps. With both edges from
       GCLK (E20) R5's run reads 8.81, 4.58, 16.42 and 11.68 ps. Fixed.
   * - E22
     - The clock's edges set the time step of every whole-circuit bench
       (about 32 points a nanosecond), and device evaluation takes about
       three quarters of a run. Looser tolerances (``chgtol=1e-13`` or
       ``reltol=3e-3``) take a third fewer points but move the LO duty
       error by 4 ps and ``stress_1v8`` by up to 50 mV.
     - serious for CI time
     - Neither tolerance taken for the whole-circuit benches.
     - The 100 ns profiles and the two whole tt bursts of the integration
       notes (Where the burst's time goes). R5's run is within the budget
       on a faster host (F4).
   * - E23
     - signoff runs the ss, -40 C burst twice in each pass (the corner's
       own temperature and ``output_power``'s ``at``), identical decks and
       values, 15 to 17 CPU-minutes.
     - minor, the command's
     - None in the project: a tool item in ``signoff/pending``.
     - CI run folders ``burst/ss`` and ``burst/ss_temp_-40`` of commits
       b5ee890, 85cc792 and 7d96008 (R5's run: 10.3 CPU-minutes). Open,
       the command's.
   * - E24
     - A deck run by hand from a folder without signoff's start-up file
       (no ``ngbehavior=hsa``) draws other mismatch values and expands its
       subcircuits ten times slower: CI's ss sample 2 logen deck read
       4.85 ps of skew that way against 11.34 ps in CI.
     - minor, it cost time
     - Hand-run copies of a CI deck take the run's ``.spiceinit`` with
       them; the integration notes say so.
     - The rerun of that deck with the start-up file reproduced 11.34 ps.
       Fixed in the procedure.
   * - E25
     - The falling-edge stack drawn as two 3 um fingers a device gave
       hundreds of DRC errors around it and shorted every LO line to VSS
       in LVS.
     - blocking for the layout, caught by sign-off
     - Single 6 um fingers; the stage row's channel has 8 and 6 tracks.
       The cause inside the generated devices is not traced (LO generator
       notes, Layout failures).
     - ``signoff run signoff/logen.toml``: DRC and LVS pass (R5's run).
       Fixed.
   * - E26
     - Edits of device sizes in an extracted netlist predicted the drawn
       block's duty error 8 to 14 ps too low in the whole circuit (the new
       wiring of p, x and the stacks delays the falling edge).
     - minor, it cost a round of runs
     - Each candidate is drawn and extracted before its width is chosen:
       the output nmos was chosen from drawn runs at 12, 14 and 16 um.
     - doc/attempts/logen_skew_3.rst. Fixed in the procedure.
   * - E27
     - The datasheet gave the bias block bench's ramp-down as the macro's,
       and PD's edge filter as rejecting short pulses.
     - minor, documents
     - Datasheet, README and the bias, sequencer and logic notes reworded.
     - No run; documents only. Fixed.
   * - F1
     - The LVS references would hold ideal capacitors (the gated clock's
       wire estimate in logen, the top level's SLEEP, RAMP_EN and SCLK
       estimates), and the routed sequencer differs from the mapped one
       that the benches simulate.
     - blocking
     - Each drawn block's LVS reference is its SPICE level without wire
       estimates: ``spice/logen.spice`` carries none now that the block is
       drawn, and ``build/lvs/core.spice`` drops the core's. The
       sequencer's routed netlist comes with the macro's assembly.
     - ``signoff run signoff/logen.toml``: LVS match (see R5's run). Open
       for the macro and the routed sequencer, which are not assembled yet.
   * - F2
     - Once the macro is assembled, listing it hides its blocks' layouts,
       and a flat extraction with a device a finger slows every bench.
     - serious
     - Until then each drawn block is a leaf cell of
       ``signoff/wethex.toml`` with its own merged extraction (core,
       logen); the macro will be listed alone with its merged extraction.
     - Every whole-circuit bench on the merged extractions of the core and
       logen, each a drawn leaf of ``signoff/wethex.toml`` (see R5's run).
       Open for the macro.
   * - F3
     - The planted bias fault would stop failing once the bias is drawn.
     - serious
     - A fault in a drawn block patches its schematic and its layout
       script together, as ``tests/faults/dac_msb_half.patch`` does. The
       bias is still a schematic, so its fault still reaches the bench.
     - ``bias_startup_gate`` caught by ``bias_startup`` (see R5's run).
       Open until the bias is drawn.
   * - F4
     - Each drawn block adds DRC, LVS, extraction, a block bench at three
       corners and faults that rebuild layouts, past 150 CPU-minutes on a
       slower host.
     - serious
     - The block's own row runs on a short bench (``logen_edges``, about
       1 CPU-minute a sample), and the whole-circuit benches simulate
       merged extractions. A cut of the sleep bench to 24 clock periods
       (50 ns less) read 5.30 uA at ff against 4.72 uA, because the supply
       current is still falling over the window, so it was not taken.
     - R5's run: 112.9 CPU-minutes, within the 150, on a faster host
       (176.4 in the pass of 85cc792, 179.9 in that of b5ee890, 122.8 to
       134.0 before the LO generator was drawn). ``logen_edges`` settles
       for 40 ns instead of 65 ns, which read the same figures to 0.01 ps on
       CI's tt and ss sample 2 decks in 25 % less time. Looser tolerances
       were measured and not taken (E22). Met in R5's run; a slower host
       may not meet it.
   * - F5
     - Mismatch breaks the LO skew budget: on the block bench into the
       extracted core four fixed samples read 16.2 to 26.2 ps of edge
       offset at tt, 35.6 to 64.8 ps at ss, -40 C and 10.0 to 17.7 ps at
       ff, against 10 ps (2.0 ps with nominal devices). The ring flop's
       clock inverter and slave gate set most of it (4.6 ps standard
       deviation over the phases at tt, 13.2 ps at ss), then the Q
       inverter and the driver NAND.
     - serious
     - Each LO driver retimes its edges from the shared clock: a latch
       takes the phase's next value a clock ahead, and one 8 um nmos on
       GCLK or one 18.5 um pmos on GCLKB passes the common edge. Sizing the
       flop and NAND for the spread instead would have cost about 25 times
       their gate area and 700 um of clock gate load (estimated from the
       netlists, not simulated). The clock gate and the SLEEP inverter run
       from VDDO.
     - ``logen_skew`` of ``signoff/logen.toml`` on the schematic, two fixed
       samples: 2.18 and 1.64 ps at tt, 6.05 and 3.17 ps at ss, -40 C,
       1.65 and 1.53 ps at ff. On the extraction, after E17 and E21 (pass
       of 85cc792): 3.38 and 5.31 ps at tt, 8.73 and 11.51 ps at ss, 2.10 and
       3.60 ps at ff. The trim's corner bursts on the sign-off samples,
       with the extraction in the whole circuit, read 3.36 and 5.12 ps at
       tt, 10.18 and 13.24 ps at ss and 1.85 and 3.28 ps at ff. With both
       edges from GCLK (E20, R5's run): 2.87 and 4.60 ps at tt, 5.83 and
       9.94 ps at ss, 2.05 and 3.27 ps at ff, and in the trim's corner
       bursts 3.25 and 4.98, 5.78 and 10.74, and 2.03 and 3.56 ps. Fixed.
