# Wethex

Wethex is a trimmed SKY130 hard macro for a burst-mode transmitter: a six-path polyphase multipath upconverter that puts the wanted sideband at fLO + fBB (90 MHz for an 80 MHz LO and a 10 MHz baseband) into a 100 ohm differential load through 1 uH chokes. Six switched-transconductor mixers share one always-on g5v0d10v5 cascode pair. Path k sees the baseband shifted by +60k degrees and its LO phase shifted by -60k degrees, so the wanted sideband adds in phase while the image, LO leakage, the 2nd to 4th LO-harmonic sidebands and the third-order counter-intermodulation cancel in the sum. The tail currents ramp in current on power-down and wake-up, so the macro reaches full power within 200 ns of PD falling without stressing the cascodes.

```
      CLK 480 MHz              PD          EN[5:0]   TRIMk[3:0]
          |                     |             |           |
   +------v-----------+ SLEEP +-v---+         |           |
   | logen            |<------| seq |         |           |
   | clock gate       |  SCLK +--+--+         |           |
   | 6 flip-flops     |--------^ | RAMP_EN    |           |
   | NOR3 feedback    |      +---v-------+    |           |
   | LO drivers       |      | bias      | VB |           |
   +--------+---------+      | beta mult |--+ |           |
         LO[5:0]             | ramps     |  | |           |
            |                +-----------+  | |           |
   +--------v-------------------------------v-v-----------v--+
   | core: shared g5v0d10v5 cascode pair, gates at VDD        |
   |       6 x path (degenerated pair, dump pair, LO switch)  |
   |       6 x dac tail bank, common-mode damper              |
   +--------------+--------------+-------------------------+--+
                OUTP           OUTN  -> 1 uH chokes to VDD, 100 ohm load
```

## Results

The core (paths, tail banks, cascode, damper) is drawn in Magic and every whole-circuit figure below simulates its extraction with the fingers merged; the bias, LO generator, rails and sequencer are schematics, with the sequencer's kit cells extracted from the kit's layouts. Mid-scale trim except the trim rows. Every transistor and logic figure comes from the `.ci/run` pass of commit 4f09b42 in a fresh clone (`signoff run` of both configurations). The model column comes from the real-number model (`model/wethex.sv`): the trim bench runs it in the same pass, the other model figures are named below the table.

| Row | Limit | tt 27 C | ss -40 C | ss 85 C | ff 85 C | Model | Bench | State |
|---|---|---|---|---|---|---|---|---|
| function_typical, function_corners: worst product DC to 330 MHz | -30 dBc | -43.70 | -40.25 | -44.11 | -45.04 | | burst | met |
| output_power: wanted sideband at 90 MHz | 3 dBm at ss | 5.94 | 4.53 | 4.58 | 5.90 | | burst | met |
| wakeup: PD low to within 1 dB | 200 ns | 106.9 | 155.0 | 143.3 | 82.6 | 93.7, 115.8, 117.9, 87.3 | burst, logic | met |
| power: supply power in a burst | 55 mW at tt | 46.92 | 31.02 | 37.80 | 58.02 | | burst | met |
| stress_1v8: largest 1.8 V device voltage | 1.98 V | 1.939 | 1.886 | 1.781 | 2.152 | | burst | missed after three attempts |
| stress_5v0: largest 5 V device voltage | 5.5 V | 1.306 | 1.336 | 1.251 | 1.299 | | burst | met |
| pd_current: power-down current | 5 uA at ff | | | | 4.77 | | sleep | met |
| bias_startup: loop current 300 ns after start | 1 uA | 10.32 | 8.19 | | 12.51 | | startup | met |
| rejection: worst product after trim, two mismatch samples | -30 dBc | -43.89, -42.89 | -39.71, -37.38 | | -45.09, -44.64 | -45.87, -45.26 (tt) | trim | met |
| rejection_stretch (stretch, gates nothing) | -40 dBc at tt | -43.89, -42.89 | | | | | trim | met |
| model_agreement: model against transistors, worst product after trim | 3 dB at tt | 1.98, 2.38 | | | | | trim | met |
| lo_skew, lo_skew_ss_temps (own): largest LO edge offset, no mismatch | 10 ps | 1.72 | 3.54 | 2.79 | 1.80 | | burst | met |
| lo_duty, lo_duty_ss_temps (own): largest LO duty error, either sign | 20 ps | 4.90 | 9.43 | 14.30 | 12.75 | | burst | met |
| logic_bench: failed checks of the logic bench and the reset test | 0 | 0 | | | | | logic | met |
| logic_setup_slack, logic_hold_slack: routed sequencer, slow and fast corners, 5 % derate | 0 ns | 1.422, 0.097 | | | | | flow | met |
| logic_routed: routing and antenna violations | 0 | 0 | | | | | flow | met |
| core_function: the drawn core alone (signoff/core.toml) | -30 dBc | -41.26 | -42.76 | | -40.82 | | core | met |
| 5th and 7th sidebands (390 and 570 MHz), outside the judged window | | | | | | -13.9, -17.0 (tt) | model | for the external filter |

The model's wake-up figures are its first wake-up from sleep at tt, ss -40 C, ss 85 C and ff in the logic bench (`python3 model/logic.py`, in the same pass), with the bias ramps of those corners and no other corner parameters. Its sidebands come from `make model-spectra` on the parameters of tt sample 1, which the trim bench extracted in the `.ci/run` pass of commit a6dd7eb (doc/model.rst). Own rows of the project, also met in the same run: the trim codes keep at least 6 codes to either end of the range (`trim_margin`, at least 3), and the core's gain a code across the DAC's major carry is 1.63, 1.39 and 1.40 % at tt, ss and ff (`dac_step`, at least 0.8 %).

The drawn core passes DRC, LVS and extraction in `signoff run signoff/core.toml` (115,579 um2, 17.6 pF of wiring). The four planted faults are caught: a missing via in the layout script (LVS) and the DAC's largest group at half weight (`dac_step`) in the core's configuration, the bias start-up device's gate on the wrong node (`bias_startup`) and SLEEP one stage early in the sequencer (`logic_bench`) in the whole circuit's.

stress_1v8 is missed at ff. Its three attempts are recorded in `doc/attempts/`: the first cut's measurement, the kit cells simulated from their layouts with a new ring flop, and logic rails below VDD with a filtered PD. The worst pair at ff is in the core's enable inverter at wake-up. It is listed with the row in `signoff/pending`. At ss, -40 C the bench read 72.65 V before the LO generator's rework, where the operating point failed with PD high from time zero; with the reworked generator the operating point converges and the bench, unchanged, reads 1.886 V there (review row E8).

The LO rows are the project's own, from the LO generator's budgets: each LO line's edges in the burst's spectrum window, at half the line's own high level and averaged over eight LO periods, against LO0 (`benches/burst_post.py`). They hold at nominal devices. Under mismatch the trim runs at tt read rising-edge offsets of up to 15.6 ps (sample 1) and 13.3 ps (sample 2), which the rejection row absorbs. The reworked generator and its block-bench runs are in `doc/logen.rst` and `doc/attempts/lo_duty_4.rst`.

The `.ci/run` pass above took 30.3 minutes on 8 cores and 134.0 CPU-minutes (133.1 user, 1.0 system), within the 150 CPU-minutes that a 2-core machine allows. The pass before it, of commit a6dd7eb with the same circuit and the same figures, took 37.2 minutes and 172.5 CPU-minutes on a slower host; `doc/integration_notes.rst` gives the comparison. The passes of commit 28cc0f6, which adds the make-only model targets, and of commit 30da7ae, the last, gave the same values in both values tables in 27.8 minutes and 123.5 CPU-minutes and in 27.4 minutes and 122.8 CPU-minutes. Rows that are not met and the budgets that are missed stand in `signoff/pending` with their reasons. The design review and its runs are in `doc/design_review.rst`, the crossings in `doc/crossings.rst`, the model in `doc/model.rst`, the flow in `doc/flow.rst`, the datasheet in `doc/datasheet.rst`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V. At 1.98 V the supply equals the 1.98 V limit of the 1.8 V devices, so any node that passes a rail, even for a moment, exceeds it (stress_1v8, below) |
| CLK | input | 480 MHz clock, 6 fLO. It must keep running for about 300 ns after PD rises: the sequencer counts SLEEP's delay on this clock, and without it SLEEP never rises and the bias loop stays on |
| PD | input | power-down, high is off, asynchronous |
| EN0 to EN5 | input | path enables, static; a disabled path steers its tail into its dump pair |
| TRIM0_0 to TRIM5_3 | input | 4-bit gain trim of each path (bit 0 is the LSB), static, mid-scale 8 |
| BB0 to BB5 | analog input | six-phase baseband, VCM 1.25 V, full scale 0.125 V peak on each pin |
| OUTP, OUTN | analog output | open drains of the cascode pair |

The benches drive CLK from 0 to VDD with 100 ps edges through 50 ohm, each BB pin through 100 ohm and PD and every EN pin through 100 ohm. Each choke is 1 uH with 0.5 ohm in series and a parallel loss for Q 30 at 90 MHz. Inside the macro the LO drivers, the LO generator and the sequencer run from rails fed from VDD through kit resistors (VDDO, VDDL, VDDS), and PD reaches the sequencer through an RC filter of about 10 ns.

## Use

Tools: ngspice, xschem, Magic, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Python 3 with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool the project needs. The sign-off's last line is its verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make layout           # core and LO generator GDS, their LVS schematics and the merged extractions the benches simulate
make burst            # whole-circuit burst at tt into build/burst/tt (CORNER=ss or ff for the others)
make test             # unit tests, the sequencer's Icarus bench, signoff run on every configuration in signoff/
make trim             # production trim at tt on two fixed mismatch samples: codes, worst product before and after, the model's error
make flow             # the sequencer through the stock OpenROAD flow: slack at the slow and fast corners, violations
make logic            # the logic bench around the real-number model and the reset test, in Icarus
make model-spectra    # the model's long spectra to the 7th sideband (model-yield: trim yield, model-params then model-corners: corners)
python3 benches/crossings.py   # each block's shortest bench at the crossings of the operating ranges
python3 doc/plots/make_plots.py RUN LABEL RUN LABEL   # spectrum and wake-up plots of two burst runs into build/plots
```

The plot script needs matplotlib (`python3 -m pip install matplotlib`), which CI does not install; `--model` plots the model's sidebands and trim yield, and `--update` writes into doc/plots instead of build/plots. `make layout-plot` and `make logen-plot` draw the layouts with the klayout module.

`.ci/run` installs what the run needs, builds everything from source (xschem netlists, the Yosys mapping, the layout and its extraction), runs `make test` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: path, dac, cascode, damper, bias, rail, flop, nor3, inv, clkgate, lodrv |
| spice/ | levels above the leaves: logen, core, top (`wethex`) |
| layout/ | Magic scripts of the core and the LO generator, the finger merge of their extractions, net capacitance, the layout plot |
| rtl/ | sequencer and its Yosys mapping to sky130_fd_sc_hd |
| model/ | real-number SystemVerilog model, its parameter extraction and prediction, the logic bench and reset test, the sweeps |
| flow/ | OpenROAD-flow-scripts configuration, constraints and script of the sequencer |
| benches/ | sign-off decks (burst, sleep, startup, core, logen_edges), the trim command, the measurement scripts, the crossings runner, block and review decks |
| signoff/ | configurations, the copies of the locked limits, the pending list |
| tests/ | unit tests, their cases, the planted faults, the sequencer's Icarus bench |
| doc/ | design notes, stress attempts, crossings, design review, model and flow notes, datasheet |
