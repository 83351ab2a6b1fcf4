# runnel-quiet

runnel-quiet is a capacitor-free low-dropout regulator for IHP SG13G2. It takes VIN from 1.5 to 2.0 V and delivers 1.2 V at 0.1 to 10 mA into 0 to 100 pF, for the low-noise analog front end of a wearable ECG and bio-impedance chip. Its main figure is the output noise from 10 Hz to 100 kHz. At every enable it holds its pass device off, trims the offset of its error amplifier with a successive-approximation search, and then releases the output.

The loop is a three-stage amplifier with AC-boosting and active-feedback frequency compensation, after Zhou, Wang and Lai, "A capacitor-free CMOS LDO regulator with AC-boosting and active-feedback frequency compensation" (Sections 3.1 and 3.2). The error amplifier drives the second stage directly and, through Cm, an AC-boost device in parallel with it; the second stage drives the pass gate; Ca feeds VOUT back into the common-gate node of the amplifier's mirror. A feedforward sink from o1 to VOUT sets the minimum pass current, a Miller capacitor spans the pass device, and a capacitively coupled slew-rate enhancer pulls the pass gate down when VOUT drops.

The core (error amplifier with its trim DAC, second stage, Ca and Cm) is drawn by a klayout.db script and every row of the regulator simulates its extraction; the other blocks are simulated from their schematics with estimated wire loads.

## Block diagram

```
                       VIN
        +---------------+------------------+--------------------+
        |               |                  |                    |
   +----+-----+   +-----+------+  o1  +----+-------+  pg  +-----+------+
   | bias     |   | EA         +--+-->| second     +----->| pass, SRE, |
   | beta     +-->| PMOS pair, |  |   | stage and  |      | hold-off   +--+--> VOUT
   | mult.    |   | mirror,    |  +Cm-+ AC boost   |      +------------+  |
   +----------+   | CG node,   |      +------------+   feedforward sink   |
 VREF --+-------->| trim DAC   |<-Ca----------------------------------------+
        |  +----->|            |                                          |
        |  |      +--+--A,B----+                                          |
        +-[switch]   |      trim[5:0], run                                |
           |      +--+-------+   +------------+                           |
     fb ---+      | StrongARM+-->| trim logic |  DVDD, EN, CLK, READY     |
     ^            | latch    |   | (SV)       |                           |
     |            +----------+   +------------+                           |
     +------------ RF2 to VSS -- fb -- RF1 || CF1 -------------------------+
```

| cell | contents |
|---|---|
| ldo_bias | constant-gm beta multiplier with start-up and enable, three 1 uA sinks, bias_ok |
| ldo_core | PMOS-input error amplifier with cascoded mirror, common-gate node for Ca, 6-bit steering trim DAC with half-step cell, equalising and preset switches, second stage with AC boost, Ca, Cm and the o1 capacitor |
| ldo_pass | 2.5 mm sg13_hv PMOS pass device, feedforward sink switched off o1 during the search (its gate parked at vbs once the bias is up), Miller capacitor, slew-rate enhancer with a linear and a class-B path (its source node held at VSS while the release sink runs, at its working point before READY, the class-B path enabled at READY), release sink that fades 3 to 5 us after run, hold-off |
| ldo_divider | six equal rppd units, RF1 = 120 kohm and RF2 = 60 kohm, CF1 = 1 pF |
| ldo_switch | matched input switches, two-section soft-start ramp and its bypass |
| ldo_latch | StrongARM latch on drains A and B, with an SR output stage |
| ldo_equalise | bootstrapped switch that holds drains A and B together while the search equalises them |
| ldo_shift | 14 DVDD-to-VIN shifters that fall to the safe state without DVDD, 2 VIN-to-DVDD shifters |
| ldo_discharge | pull-down on VOUT driven from DVDD while run is low, a 2 mm clamp on VOUT whose gate is held at VIN while run is low, and 15 pF on VOUT |
| rtl/trim_ctrl.sv | sequencer and successive-approximation search, run in ngspice through d_cosim and Icarus |

## Ports

| port | domain | direction | function |
|---|---|---|---|
| VIN | supply | in | 1.5 to 2.0 V |
| VSS | supply | in | ground |
| DVDD | supply | in | 1.2 V logic supply, present whenever EN can be high |
| VOUT | VIN | out | 1.2 V regulated output |
| VREF | analog | in | 0.4 V reference, high impedance |
| EN | DVDD | in | enable; low holds the pass gate at VIN and the bias off |
| CLK | DVDD | in | 1 MHz; required while EN is high and READY low, may stop once READY is high (READY rises 28 cycles after the logic leaves reset) |
| READY | DVDD | out | high once the trim is done and the output released |
| TRIM[5:0] | DVDD | out | trim code, for test |

## Results

Every figure below is from `.ci/run` on a clean clone of commit e325c64 with an empty HOME on 2026-12-26 (2061 s on 8 cores): the whole `signoff run signoff/ldo.toml`, with the core simulated from its extraction and every other block from its schematic (the tool's table says 'on the schematic' for that mix). The limits are the specification's; the project's own rows come from its design reviews. Rows not met are listed in signoff/pending. The drawn core's own configuration, `signoff run signoff/ldo_core.toml`, ended SIGNOFF PASS in the same run (zero DRC errors, LVS matched, core_trim range 16.44 mV least at ss_cold -20 C, planted layout fault caught). The three planted faults of signoff/ldo.toml were caught: the circuit fault on the noise row (89.95 uVrms at ss_cold and 85 C), the circuit fault on the model's noise row (the model 96.48 to 98.4 % off .noise at the three corners) and the logic fault on the logic bench. The same figures, with the noise budget and the main curves, are in the datasheet (doc/).

| row | limit | figure | where |
|---|---|---|---|
| quiescent | at most 100 uA | 81.03 uA | tt iload=0.1m |
| phase_margin | at least 45 deg | 57.06 deg (57.06 to 64.71, 9 runs) | ff_hot temp=-20 |
| dropout | at most 12 mV | 1.101 mV (0.806 to 1.101, 9 runs) | ff_hot temp=85 vdd=1.5 |
| output_error | at most 8 mV | 3.181 mV (0.028 to 3.181, 24 runs) | ff_hot vdd=1.8 sample 2 |
| untrimmed_error (stretch, printed), code 32 | at most 8 mV | 5.063 mV (0.1284 to 5.063, 24 runs) | ff_hot vdd=1.8 sample 3 |
| noise | at most 80 uVrms | 63.23 uVrms (44.99 to 63.23, 9 runs) | ss_cold temp=85 |
| noise_stretch (stretch) | at most 50 uVrms | 63.23 uVrms (44.99 to 63.23, 9 runs), missed at 7 of 9 | ss_cold temp=85 |
| psrr | at least 40 dB | 50.9 dB (50.9 to 52.37, 9 runs) | ss_cold temp=-20 vdd=1.8 |
| undershoot | at most 150 mV | 90.01 mV (60.92 to 90.01, 9 runs) | ss_cold temp=85 |
| enable_time (stretch) | at most 30 us | 29.84 us (25.47 to 29.84, 3 runs) | ss_cold |
| trim_range | at least 15 mV | 16.46 mV (16.46 to 22.43, 9 runs) | ss_cold temp=-20 |
| divider_current | at least 4 uA | 6.142 uA (6.142 to 7.368, 3 runs) | ss_cold |
| function_typical | at most 8 mV | 1.836 mV | tt |
| regulation | at most 12 mV | 1.103 mV (0.806 to 1.103, 6 runs) | ff_hot vdd=2.0 |
| bias_startup | at least 0.5 uA | 0.7581 uA (0.7581 to 1.328, 5 runs) | ss_cold |
| bias_start_time | at most 10 us | 0.7266 us (0.2424 to 0.7266, 3 runs) | ss_cold |
| model_noise | at most 15 % | 0.5116 % (0.3727 to 0.5116, 3 runs) | ss_cold |
| logic_bench | at most 0 | 0 | tt |
| logic_reset | at most 0 | 0 | tt |
| flow_setup | at least 0 ns | 248.5 ns | tt |
| flow_hold | at least 0 ns | 0.1234 ns | tt |
| flow_violations | at most 0 | 0 | tt |
| flow_derate | at least 5 % | 5 % | tt |
| off_without_dvdd | at most 100 mV | 44.8 mV (18.82 to 44.8, 6 runs) | ff_hot cload=1f iload=0.1m |
| hold_off_without_dvdd | at most 100 mV | 2.372 mV (1.766 to 2.372, 6 runs) | ss_cold cload=1f iload=0.1m |
| off_after_vin_drop | at most 100 mV | 49.3 mV (28.69 to 49.3, 3 runs) | ss_cold |
| ready_low_after_vin_drop | at most 0.1 V | 4e-05 V (2.1e-05 to 4e-05, 3 runs) | ff_hot |
| restart_after_vin_drop | at most 8 mV | 1.657 mV (0.037 to 1.657, 3 runs) | ss_cold |
| off_time | at most 1 us | 0.1622 us (0.0619 to 0.1622, 3 runs) | ss_cold |
| release_overshoot | at most 60 mV | 20.18 mV (0.004 to 20.18, 72 runs) | ss_cold cload=100p iload=0.1m temp=-20 vdd=1.5 |
| release_overshoot_samples | at most 60 mV | 1.147 mV (0 to 1.147, 24 runs) | ff_hot vdd=1.8 sample 7 |
| ready_error | at most 8 mV | 2.955 mV (0.25 to 2.955, 72 runs) | ss_cold cload=1f iload=0.1m temp=-20 vdd=1.5 |
| ready_error_samples | at most 8 mV | 1.873 mV (0.408 to 1.873, 24 runs) | ss_cold vdd=1.8 sample 4 |
| undershoot_after_ready | at most 150 mV | 90.03 mV (60.79 to 90.03, 6 runs) | ss_cold temp=85 |
| off_during_supply_ramp | at most 100 mV | 54.87 mV (20.04 to 54.87, 18 runs) | ff_hot cload=1f iload=0.1m vdd=2.0 |
| divider_ratio | at least 3 | 2.271 (2.271 to 2.392, 9 runs), missed | ff_hot temp=85 |
| quiescent_corners (stretch, printed) | at most 100 uA | 107.0 uA (61.93 to 107.0, 2 runs), over at ff_hot | ff_hot cload=1f iload=0.1m |
| trim_lsb | at most 0.8 mV | 0.7119 mV (0.6879 to 0.7119, 3 runs) | ff_hot temp=85 |
| small_step_settles | at most 1 mV | 0.016 mV (0.005 to 0.016, 3 runs) | ss_cold |

The stretch row quiescent_corners prints the quiescent current outside typical for the datasheet: 61.9 uA at ss_cold and 107.0 uA at ff_hot (0.1 mA), where the specification sets no limit. Like the row quiescent, each is the average from 46 to 50 us of the enable run, 14.5 to 19.5 us after READY; the slew-rate enhancer conducts from the fade of the release sink, before READY (datasheet, Enable sequence). The node shunt of the earlier decks (1 Gohm on every node) had added about 12.3 uA to every quiescent figure, so the 93.3 uA of earlier runs reads 80.9 uA now.

Records outside the sign-off run, 2026-12-25 (Offset trim), were made before the review of the third landing, with the 1 Gohm node shunt, the earlier release and READY at cycle 24, and were not run again: the trim search against the DC null code ended within one code of the null in 24 of 24 searches, with output error after trim -2.05 to 2.90 mV; the search latch's offset is over its row (1.23 to 1.90 mV sigma against 0.8, listed).

Release: `signoff run signoff/ldo.toml --release` on a clean clone of commit 6f43b32 (2026-12-25) ended SIGNOFF FAIL, exit 1. Its spec check met 33 of its 34 rows, and all three planted faults were caught. The one row it failed is divider_ratio (2.27 at ff_hot and 85 C against at least 3), which signoff/pending lists as out of reach by analysis, and the release bar admits no open item. It was not run again on commit e325c64, whose run above still has divider_ratio open, so runnel-quiet is not released.

### Run time

Each ngspice run and command bench prints its start, and `make run-time` (doc/run_time.py) tables the runs of the last whole run by bench. The table below is from the clean-clone run above. Each run takes one core, so a bench's core-seconds are the sum of its runs' spans. DRC, LVS and extraction of the drawn core are not in the table (DRC 11 s, LVS 3 s, extraction 3 s and the layout fault 5 s of wall time, one core each).

<!-- written by doc/run_time.py from the clean-clone .ci/run of commit e325c64, 2026-12-26; edit the generator, not this table -->

| configuration | stage | bench | runs | core-seconds | share | longest run |
|---|---|---|---|---|---|---|
| ldo | sign-off | enable | 30 | 5933 | 38.8 % | 239 s (ss_cold_vdd_1.8_sample_7) |
| ldo | sign-off | release | 72 | 2585 | 16.9 % | 50 s (tt_cload_100p_iload_1m_temp_-20_vdd_1.8) |
| ldo | sign-off | dc | 42 | 1273 | 8.3 % | 36 s (tt_temp_-20_vdd_1.5) |
| ldo | sign-off | vin_drop | 3 | 1106 | 7.2 % | 371 s (ss_cold) |
| ldo | sign-off | ready_step | 6 | 930 | 6.1 % | 167 s (ff_hot_temp_-20) |
| ldo | sign-off | power_up | 6 | 704 | 4.6 % | 122 s (ss_cold_cload_1f_iload_0.1m) |
| ldo | sign-off | trim_dac | 9 | 599 | 3.9 % | 72 s (tt_temp_27) |
| ldo | sign-off | psrr | 9 | 457 | 3.0 % | 59 s (ss_cold_temp_-20_vdd_1.8) |
| ldo | sign-off | loop | 9 | 451 | 3.0 % | 54 s (ss_cold_temp_85) |
| ldo | sign-off | load_step | 9 | 424 | 2.8 % | 57 s (tt_temp_-20) |
| ldo | sign-off | supply_ramp | 18 | 149 | 1.0 % | 12 s (ss_cold_cload_100p_iload_0.1m_vdd_1.5) |
| ldo_core | sign-off | core_trim | 9 | 126 | 0.8 % | 16 s (tt_temp_-20) |
| ldo | sign-off | noise | 9 | 108 | 0.7 % | 14 s (ss_cold_temp_85) |
| ldo | sign-off | model | 3 | 104 | 0.7 % | 37 s (ss_cold) |
| ldo | faults/reference_switch_on_cal_complement/run | model | 3 | 93 | 0.6 % | 37 s (ss_cold) |
| ldo | faults/ramp_bypass_on_ready_complement/run | noise | 9 | 86 | 0.6 % | 12 s (ss_cold_temp_-20) |
| ldo | sign-off | small_step | 3 | 84 | 0.5 % | 30 s (ff_hot) |
| ldo | sign-off | trim_flow | 1 | 67 | 0.4 % | 67 s (tt) |
| ldo | sign-off | startup | 3 | 11 | 0.1 % | 4 s (ss_cold) |
| ldo | faults/decision_sense_swapped/run | trim_logic | 1 | 0 | 0.0 % | 0 s (tt) |
| ldo | sign-off | trim_logic | 1 | 0 | 0.0 % | 0 s (tt) |
| all | | | 255 | 15290 | 100 % | |

Wall time of the checks of ldo_core: drc 11 s, faults 5 s, lvs 3 s, pex 3 s, spec 29 s.
Wall time of the checks of ldo: faults 61 s, spec 1933 s.

The whole run took 2061 s on 8 cores and its runs 15,290 core-seconds, over the 12,000 core-seconds that the project allows, and on two cores the same runs would take about 127 minutes, over the 120 minutes of CI; signoff/pending lists it. The machine's pace on the day accounts for most of it: the benches whose decks and circuits did not change (loop, noise, psrr, load_step, trim_dac, dc, power_up, model, small_step, core_trim, trim_flow) took 4,397 core-seconds against 3,130 in the clean-clone run of commit 6f43b32 (9,065 core-seconds in all), 1.4 times as long, and at that run's pace this one would take about 10,900 core-seconds. Against that run, the new ready_step bench adds 930 core-seconds (6 runs), and the release deck's tighter tolerances cost about 300 core-seconds against the first clean-clone run of this day with the default tolerances (2,585 against 2,276; Design failures, Enhancer's start-up gated by cut alone). The decks with the co-simulated logic (enable, vin_drop, power_up, ready_step) use the KLU solver. Two other cuts were tried and not kept, ngspice's default trtol with the logic and one seed for a whole load sweep (both in Design failures).

## Use

Two commands on a fresh machine, from the repository root. The main job, the whole regulator from EN at typical with the trim search acting in the transient:

    make all && signoff sim signoff/ldo.toml enable --corner tt

The tests (the logic's self-checking bench in Icarus, the layout rule script on the drawn core and the tests of the measurement and rule scripts):

    make test

CI runs `.ci/run`, which installs what it uses, builds with make (the trim logic and the core's GDS), runs `make test`, then `signoff run signoff/ldo_core.toml` and `signoff run signoff/ldo.toml`, and prints signoff/pending. The project needs the sign-off command `signoff`; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. .ci/run prints the time of the whole run on its last line: 1296 s on a clean clone of commit 6f43b32 with 8 cores and an empty HOME on 2026-12-25 (make test: 2700 logic checks and 241 pytest tests passed; ldo_core SIGNOFF PASS; ldo SIGNOFF OPEN with every row met except divider_ratio, which stands in signoff/pending with the search latch's offset and two finds that no row judges yet). The spec check of signoff/ldo.toml took 1189 s of it.

Records too long for the sign-off run are make targets, each with its own run folder under build/records/: `make null-sweep` (the trim search against the DC null code on the fixed-seed samples), `make latch-offset` (the search latch alone), `make search-capacitance` (o1's capacitance in the search state), `make release-signs` (the release on seeded samples, with the last decision of the search and the output error at the corner's own supply), `make reference-direct` (the input switches against the reference tied straight to the amplifier), `make trim-yield` (the model's offset and search over 10,000 seeded samples at each corner), `make model-sample` (seeded transistor samples beside the model's prediction), `make flow` and `make flow-sim` (the trim logic through the kit's OpenROAD flow, and the logic bench on its routed netlist) and `make crossings` (the shortest benches at the crossings of the ranges). `make datasheet` writes the datasheet's results table and plots from the run folders of the sign-off run. The results are recorded in the documents Offset trim, Model of offset, trim residue and noise, Trim logic flow and Crossings of the ranges under doc/.

## Files

| folder | contents |
|---|---|
| cells/ | one block a file; cells/ldo.sp is the top level (ldo, and ldo_analog without the logic) and cells/ldo_logic.sp the logic wrapper |
| layout/ | ldo_core.py (the drawn core), rule_check.py (LU.b and the wide-line spacing rules, measured on the GDS) and plot.py (doc/layout.png) |
| rtl/ | trim_ctrl.sv |
| benches/ | ngspice decks, one for each bench; released_state.py writes the operating-point seed and check includes |
| measure/ | numpy scripts that read what a deck wrote: loop_margin.py, settle_time.py, latch_offset.py, switch_noise.py, with their shared error-and-exit helper in shared.py, and null_sweep.py (a command bench) |
| tests/ | pytest tests of the scripts, the logic bench, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the two configurations (ldo, ldo_core), the locked rows and the pending list |
| records/, crossings/ | configurations of the records and of the crossings, run by make outside CI |
| model/ | ldo_model.py (offset, trim residue and noise from block simulations, and the command line of the loop task), loop.py (the loop's small-signal equations), loop_report.py (the loop's DC decks and margin table), spice.py (netlists and ngspice runs), the decks of the model bench and the configuration of model-sample |
| flow/ | the trim logic's OpenROAD configuration, constraints and the script that runs the flow and reads its reports |
| doc/ | datasheet (with datasheet.py, which writes its results table and plots), run_time.py (each bench's share of a whole run), design review, design failures, regulator loop, offset trim, model of offset, trim residue and noise, trim logic flow, crossings, the layout picture |
