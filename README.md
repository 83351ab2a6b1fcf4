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
| ldo_pass | 2.5 mm sg13_hv PMOS pass device, feedforward sink switched off o1 during the search, Miller capacitor, slew-rate enhancer with a linear and a class-B path, release sink, hold-off |
| ldo_divider | six equal rppd units, RF1 = 120 kohm and RF2 = 60 kohm, CF1 = 0.1 pF |
| ldo_switch | matched input switches, soft-start ramp and its bypass |
| ldo_latch | StrongARM latch on drains A and B, with an SR output stage |
| ldo_equalise | bootstrapped switch that holds drains A and B together while the search equalises them |
| ldo_shift | 14 DVDD-to-VIN shifters that fall to the safe state without DVDD, 2 VIN-to-DVDD shifters |
| ldo_discharge | pull-down on VOUT driven from DVDD while run is low |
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
| CLK | DVDD | in | 1 MHz; required while EN is high and READY low, may stop once READY is high |
| READY | DVDD | out | high once the trim is done and the output released |
| TRIM[5:0] | DVDD | out | trim code, for test |

## Results

Every figure below is from `.ci/run` on a clean clone of commit d8fd146 with an empty HOME on 2026-12-25 (1380 s on 8 cores, with a two-core latch record running beside it): the whole `signoff run signoff/ldo.toml`, with the core simulated from its extraction and every other block from its schematic (the tool's table says 'on the schematic' for that mix). The limits are the specification's; the project's own rows come from its design reviews. Rows not met are listed in signoff/pending. The drawn core's own configuration, `signoff run signoff/ldo_core.toml`, ended SIGNOFF PASS in the same run (zero DRC errors, LVS matched, core_trim range 16.4 mV least at ss_cold -20 C, planted layout fault caught). All three planted faults of signoff/ldo.toml (a circuit fault on the noise row, a circuit fault on the model's noise row, a logic fault on the logic bench) were caught. The same figures, with the noise budget and the main curves, are in the datasheet (doc/).

| row | limit | figure | where |
|---|---|---|---|
| quiescent, 0.1 mA, clock stopped | at most 100 uA | 93.3 uA | tt |
| phase_margin, both break points, 0.1 to 10 mA, 0 and 100 pF | at least 45 deg | 53.2 deg (53.2 to 65.1) | ff_hot -20 C |
| dropout, VIN 1.5 V, 10 mA | at most 12 mV | 1.10 mV | ff_hot 85 C |
| output_error, after the search, 8 fixed-seed samples at each corner | at most 8 mV | 2.91 mV (0.21 to 2.91) | ss_cold sample 8 |
| untrimmed_error (stretch, printed), code 32, same seeds | at most 8 mV | 6.23 mV | ff_hot sample 1 |
| noise, 10 Hz to 100 kHz, 1 mA | at most 80 uVrms | 63.6 uVrms (45.1 to 63.6) | ss_cold 85 C |
| noise_stretch (stretch) | at most 50 uVrms | 63.6 uVrms, missed (7 of 9) | ss_cold 85 C |
| psrr, 10 kHz, 10 mA, codes 0, 32, 63 | at least 40 dB | 51.0 dB | ss_cold -20 C |
| undershoot, 0.1 to 10 mA in 1 us, 100 pF | at most 150 mV | 88.9 mV (60.2 to 88.9) | ss_cold 85 C |
| enable_time (stretch) | at most 30 us | 27.8 us | ss_cold |
| trim_range, smaller side of the span | at least 15 mV | 17.1 mV | ss_cold -20 C |
| divider_current | at least 4 uA | 6.14 uA | ss_cold |
| function_typical | at most 8 mV | 1.21 mV | tt |
| regulation, 0.1 to 10 mA at 1.5 and 2.0 V | at most 12 mV | 1.10 mV | ff_hot 2.0 V |
| bias_startup | at least 0.5 uA | 0.758 uA | ss_cold |
| bias_start_time | at most 10 us | 0.71 us | ss_cold |
| model_noise, model against .noise | at most 15 % | 0.53 % | ss_cold |
| logic_bench, failed checks | at most 0 | 0 | no corner (Icarus) |
| logic_reset, unknown outputs after reset | at most 0 | 0 | no corner (Icarus) |
| flow_setup, slow and fast corners, 5 % derate | at least 0 ns | 248.5 ns | the flow's corners |
| flow_hold | at least 0 ns | 0.125 ns | the flow's corners |
| flow_violations | at most 0 | 0 | routed |
| flow_derate | at least 5 % | 5 % | the flow |
| off_without_dvdd (project row) | at most 100 mV | 53.0 mV | ff_hot |
| hold_off_without_dvdd (project row) | at most 100 mV | 2.44 mV | ss_cold |
| off_after_vin_drop (project row) | at most 100 mV | 36.2 mV | ss_cold |
| ready_low_after_vin_drop (project row) | at most 0.1 V | 0.00004 V | ff_hot |
| restart_after_vin_drop (project row) | at most 8 mV | 1.15 mV | tt |
| off_time (project row) | at most 1 us | 0.235 us | ss_cold |
| release_overshoot (project row), 0.1 mA, 0 and 100 pF | at most 60 mV | 24.6 mV | ff_hot 100 pF |
| off_during_supply_ramp (project row), EN low over a 0.5 us supply ramp | at most 100 mV | 344 mV, missed | ff_hot, 0.1 mA, no load capacitance |
| trim_lsb (project row), 85 C | at most 0.8 mV | 0.749 mV | ff_hot |
| small_step_settles (project row) | at most 1 mV | 0.039 mV | ss_cold |

Records outside the sign-off run, 2026-12-25 (Offset trim): the trim search against the DC null code on 8 fixed-seed samples at each corner ended within one code of the null in all 24 searches; output error after trim -2.05 to 2.90 mV. On seeded samples at the corner's own supply (VIN 1.5 V at ss_cold) the output error after the search is 0.26 to 2.20 mV, and the release overshoots 1.4 to 25.9 mV with the search's last decision of either sign (the release record with the latch before its last change). o1 carries 1.49 to 1.55 pF at 100 kHz in the search state. The search latch's offset is over its row (1.23 to 1.90 mV sigma against 0.8, listed).

Release: `signoff run signoff/ldo.toml --release`, run once on the same clone on 2026-12-25, ended SIGNOFF FAIL (not signed off): 29 of 30 rows passed, 3 of 3 faults caught, and the release bar admits no open row, while off_during_supply_ramp is missed (344 mV). The project's own open item, the search latch's offset, stands in signoff/pending as well, so runnel-quiet is not released.

## Use

Two commands on a fresh machine, from the repository root. The main job, the whole regulator from EN at typical with the trim search acting in the transient:

    make all && signoff sim signoff/ldo.toml enable --corner tt

The tests (the logic's self-checking bench in Icarus, the layout rule script on the drawn core and the tests of the measurement and rule scripts):

    make test

CI runs `.ci/run`, which installs what it uses, builds with make (the trim logic and the core's GDS), runs `make test`, then `signoff run signoff/ldo_core.toml` and `signoff run signoff/ldo.toml`, and prints signoff/pending. The project needs the sign-off command `signoff`; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. .ci/run prints the time of the whole run on its last line: 1380 s on a clean clone of commit d8fd146 with 8 cores and an empty HOME on 2026-12-25, with a two-core latch record running beside it (make test: 2700 logic checks and 200 pytest tests passed; ldo_core SIGNOFF PASS; ldo SIGNOFF OPEN with 29 of 30 rows met and the one missed row, off_during_supply_ramp, in signoff/pending), under the 30-minute aim. The spec check of signoff/ldo.toml took 1291 s of it. An earlier clean run on commit 25afd56, the machine otherwise idle, took 1638 s.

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
| model/ | ldo_model.py (offset, trim residue and noise from block simulations), its decks and the configuration of model-sample |
| flow/ | the trim logic's OpenROAD configuration, constraints and the script that runs the flow and reads its reports |
| doc/ | datasheet (with datasheet.py, which writes its results table and plots), design review, design failures, regulator loop (with loop_model.py), offset trim, model of offset, trim residue and noise, trim logic flow, crossings, the layout picture |
