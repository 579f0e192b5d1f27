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

The core (paths, tail banks, cascode, damper) and the LO generator are drawn in Magic. Every whole-circuit figure below simulates the merged-finger extractions of both; the bias, rails and sequencer are schematics there, with the sequencer's kit cells extracted from the kit's layouts. Mid-scale trim except the trim rows. Every transistor and logic figure comes from one `.ci/run` pass in a fresh clone, of commit 7d96008 (`signoff run` of every configuration). The model column comes from the real-number model (`model/wethex.sv`): the trim bench runs it in the same pass, the other model figures are named below the table.

| Configuration | Verdict of that pass | What is open |
|---|---|---|
| `signoff/core.toml` (drawn core) | SIGNOFF PASS | nothing |
| `signoff/logen.toml` (drawn LO generator) | SIGNOFF PASS | nothing |
| `signoff/wethex.toml` (whole circuit) | SIGNOFF OPEN | `stress_1v8`, out of reach, 2.144 V at ff |

| Row | Limit | tt 27 C | ss -40 C | ss 85 C | ff 85 C | Model | Bench | State |
|---|---|---|---|---|---|---|---|---|
| function_typical, function_corners: worst product DC to 330 MHz | -30 dBc | -43.68 | -41.27 | -43.93 | -45.10 | | burst | met |
| output_power: wanted sideband at 90 MHz | 3 dBm at ss | 5.81 | 4.88 | 4.53 | 5.87 | | burst | met |
| wakeup: PD low to within 1 dB | 200 ns | 107.3 | 152.4 | 145.3 | 83.9 | 93.7, 115.8, 117.9, 87.3 | burst, logic | met |
| power: supply power in a burst | 55 mW at tt | 47.90 | 34.21 | 38.99 | 60.06 | | burst | met |
| stress_1v8: largest 1.8 V device voltage | 1.98 V | 2.020 | 1.877 | 1.781 | 2.144 | | burst | out of reach |
| stress_5v0: largest 5 V device voltage | 5.5 V | 1.304 | 1.378 | 1.229 | 1.294 | | burst | met |
| pd_current: power-down current | 5 uA at ff | | | | 4.71 | | sleep | met |
| bias_startup: loop current 300 ns after start | 1 uA | 10.32 | 8.19 | | 12.51 | | startup | met |
| rejection: worst product after trim, two mismatch samples | -30 dBc | -43.95, -43.83 | -41.80, -41.70 | | -45.30, -45.05 | -45.60, -45.55 (tt) | trim | met |
| rejection_stretch (stretch, gates nothing) | -40 dBc at tt | -43.95, -43.83 | | | | | trim | met |
| model_agreement: model against transistors, worst product after trim | 3 dB at tt | 1.66, 1.72 | | | | | trim | met |
| lo_skew, lo_skew_ss_temps (own): largest LO edge offset, no mismatch | 10 ps | 0.99 | 2.94 | 1.71 | 1.43 | | burst | met |
| lo_duty, lo_duty_ss_temps (own): largest LO duty error, either sign | 20 ps | 8.81 | 4.58 | 16.42 | 11.68 | | burst | met |
| logic_bench: failed checks of the logic bench and the reset test | 0 | 0 | | | | | logic | met |
| logic_setup_slack, logic_hold_slack: routed sequencer, slow and fast corners, 5 % derate | 0 ns | 1.422, 0.097 | | | | | flow | met |
| logic_routed: routing and antenna violations | 0 | 0 | | | | | flow | met |
| core_function: the drawn core alone (signoff/core.toml) | -30 dBc | -41.30 | -45.32 | | -40.67 | | core | met |
| logen_skew (own): the drawn LO generator alone under mismatch, two samples (signoff/logen.toml) | 10 ps | 2.87, 4.60 | 5.83, 9.94 | | 2.05, 3.27 | | logen_edges | met |
| 5th and 7th sidebands (390 and 570 MHz), outside the judged window | | -14.40, -17.63 | -14.12, -18.31 | -14.40, -18.37 | -14.58, -17.51 | -13.86, -17.01 (tt) | burst, model | for the external filter |

The model's wake-up figures are its first wake-up from sleep at tt, ss -40 C, ss 85 C and ff in the logic bench (`python3 model/logic.py`, in the same pass), with the bias ramps of those corners and no other corner parameters. Its sidebands come from `make model-spectra` on the parameters of tt sample 1 (doc/model.rst). Own rows of the project, also met in the same pass: the trim codes keep 7 codes to either end of the range (`trim_margin`, at least 3), and the core's gain a code across the DAC's major carry is 1.51, 1.48 and 1.34 % at tt, ss and ff (`dac_step`, at least 0.8 %).

The drawn core passes DRC, LVS and extraction in `signoff run signoff/core.toml` (115,579 um2, 17.7 pF of wiring), and so does the drawn LO generator in `signoff run signoff/logen.toml` (12,275 um2, 1.77 pF of wiring) and again in `signoff/wethex.toml`, where both are drawn cells. The five planted faults are caught: a missing via in the core's layout script (LVS) and the DAC's largest group at half weight (`dac_step`) in the core's configuration, an LO riser that misses its bus line in the LO generator's layout (LVS) in its own configuration, and the bias start-up device's gate on the wrong node (`bias_startup`) and SLEEP one stage early in the sequencer (`logic_bench`) in the whole circuit's.

### LO edges under mismatch

Each LO driver retimes its edges from the shared gated clock, so one large device per phase passes the common clock edge instead of six flip-flops and their drivers setting each edge, and both edges now start at the rising GCLK: the rising edge through a 9 um nmos pair, the falling edge through an nmos stack that discharges a small precharged node, which turns on a 30 um pull-up (doc/logen.rst, doc/attempts/logen_skew_3.rst). The table gives the largest LO edge offset against LO0 and the worst product after trim on the sign-off's mismatch samples: with the former drivers (the `.ci/run` pass of commit 4f09b42, schematic generator, offsets at tt only, from the model's edge extraction), with the first retiming drivers as a schematic (the pass of commit b5ee890) and extracted (the pass of commit 85cc792), and with both edges from GCLK, extracted (the pass above). The offsets of the last three columns are the trim's corner bursts.

| Corner | Former drivers (ps) | Retiming, schematic (ps) | Retiming, extracted (ps) | Both edges from GCLK (ps) | Worst after trim, last pass (dBc) |
|---|---|---|---|---|---|
| tt | 15.6, 13.3 | 3.08, 1.49 | 3.36, 5.12 | 3.25, 4.98 | -43.95, -43.83 |
| ss -40 C | not measured | 6.33, 2.89 | 10.18, 13.24 | 5.78, 10.74 | -41.80, -41.70 |
| ff 85 C | not measured | 4.12, 3.84 | 1.85, 3.28 | 2.03, 3.56 | -45.30, -45.05 |

Before the retiming drivers the worst product after trim was -43.89 and -42.89 dBc at tt, -39.71 and -37.38 dBc at ss and -45.09 and -44.64 dBc at ff. On the LO generator's own block bench into the extracted core, four fixed samples of the former drivers read 16.2 to 26.2 ps at tt, 35.6 to 64.8 ps at ss, -40 C and 10.0 to 17.7 ps at ff (schematic). The drawn block's extraction now holds `logen_skew` at every corner, by 0.06 ps on ss sample 2, where the rising edges spread most; in the trim's corner burst on that sample (whole circuit at its trim codes, looser tolerances, judged by no row) the offset reads 10.74 ps. The attempts are recorded in `doc/attempts/logen_skew_2.rst` and `_3.rst`.

### Open items

stress_1v8 is out of reach (the lock's `out_of_reach` names the three attempts in `doc/attempts/`; a fourth, `stress_1v8_4.rst`, holds the core's enable inverter with a 48 um nmos and takes it out of the worst pairs). At ff the supply equals the 1.98 V limit, and every logic rail returns to VDD in power-down. The worst pair at ff is now the clock gate's CLK nmos, drain to body, as SLEEP rises and CLK keeps running (958 ns), and at tt a driver latch's master hold nmos as PD falls. Closing the row needs regulated logic rails and a cascode bias below VDD.

The `.ci/run` pass above took 24.7 minutes on 8 cores and 112.9 CPU-minutes (112.1 user, 0.8 system), within the 150 CPU-minutes that a 2-core machine allows. The host was faster than in the pass before: `signoff/core.toml`'s benches, which did not change, ran in 0.6 minutes a corner against 0.8 to 0.9, and a burst deck took about a third less time a point, so a slower host takes more (the pass of 85cc792 took 176.4). Three later fresh-clone passes gave the same values and verdicts: of commit d270e92 (documents only) in 25.2 minutes and 114.9 CPU-minutes, of commit ba7f0c4 (an unused map entry dropped from the layout script, extraction unchanged) in 25.0 minutes and 113.9 CPU-minutes, and of commit dd1f1c7 (documents only), the last, in 28.5 minutes and 130.8 CPU-minutes (129.8 user, 1.0 system). 10.3 of those minutes are a second, identical ss -40 C burst that `signoff` runs for `output_power`, a tool item in `signoff/pending`, as is a wake-up L di/dt of 0.324 V at the crossing ff, 1.98 V, -40 C. The design review and its runs are in `doc/design_review.rst`, the crossings in `doc/crossings.rst`, the model in `doc/model.rst`, the flow in `doc/flow.rst`, the LO generator in `doc/logen.rst`, the CPU profile in `doc/integration_notes.rst`, the datasheet in `doc/datasheet.rst`.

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

The benches drive CLK from 0 to VDD with 100 ps edges through 50 ohm, each BB pin through 100 ohm and PD and every EN pin through 100 ohm. Each choke is 1 uH with 0.5 ohm in series and a parallel loss for Q 30 at 90 MHz. Inside the macro the LO drivers and the clock gate, the LO generator's ring and the sequencer run from rails fed from VDD through kit resistors (VDDO, VDDL, VDDS), and PD reaches the sequencer through an RC filter that slows PD's edge to about 10 ns.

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
