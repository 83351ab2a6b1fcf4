# runnel-quiet

runnel-quiet is a capacitor-free low-dropout regulator for IHP SG13G2. It takes VIN from 1.5 to 2.0 V and delivers 1.2 V at 0.1 to 10 mA into 0 to 100 pF, for the low-noise analog front end of a wearable ECG and bio-impedance chip. Its main figure is the output noise from 10 Hz to 100 kHz. At every enable it holds its pass device off, trims the offset of its error amplifier with a successive-approximation search, and then releases the output.

The loop is a three-stage amplifier with AC-boosting and active-feedback frequency compensation, after Zhou, Wang and Lai, "A capacitor-free CMOS LDO regulator with AC-boosting and active-feedback frequency compensation" (Sections 3.1 and 3.2). The error amplifier drives the second stage directly and, through Cm, an AC-boost device in parallel with it; the second stage drives the pass gate; Ca feeds VOUT back into the common-gate node of the amplifier's mirror. A feedforward sink from o1 to VOUT sets the minimum pass current, a Miller capacitor spans the pass device, and a capacitively coupled slew-rate enhancer pulls the pass gate down when VOUT drops.

This is a first cut on transistors, simulated from its schematics. Nothing is drawn yet.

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
| ldo_pass | 2.5 mm sg13_hv PMOS pass device, feedforward sink, Miller capacitor, slew-rate enhancer, release sink, hold-off |
| ldo_divider | RF1 = 120 kohm, RF2 = 60 kohm in rppd, CF1 = 0.1 pF |
| ldo_switch | matched input switches, soft-start ramp and its bypass |
| ldo_latch | StrongARM latch on drains A and B, with an SR output stage |
| ldo_shift | 14 DVDD-to-VIN shifters that fall to the safe state without DVDD, 2 VIN-to-DVDD shifters |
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

All figures come from the schematics (no layout is extracted yet), from the sign-off run named `signoff run signoff/ldo.toml` on the commit that carries this table. The limits are the specification's; the project's own rows come from its design review. Rows not met, and parts not built, are listed in signoff/pending with their figures.

Figures from two kinds of run: "whole run" is `signoff run signoff/ldo.toml` on 2026-12-24 (the first whole run, before the enable and power-up decks moved to a supply ramp), "enable run" and "power-up run" are `signoff sim signoff/ldo.toml enable` and `signoff sim signoff/ldo.toml power_up` on the same day, after that change. Every figure is from the schematics.

| row | limit | figure | where | run |
|---|---|---|---|---|
| function_typical, \|VOUT - 1.2 V\| after the search, no mismatch | at most 8 mV | 1.68 mV | tt | enable run |
| output_error, after the search, 8 fixed-seed samples at each corner | at most 8 mV | 4.86 mV worst (0.11 to 4.86) | ss_cold sample 7 | enable run |
| quiescent, 0.1 mA, clock stopped | at most 100 uA | 81.4 uA | tt | enable run |
| enable_time (stretch) | at most 30 us | 28.5 us worst | ss_cold | enable run |
| release_overshoot (project row), 0.1 mA, 0 and 100 pF | at most 60 mV | 134 mV, missed | ss_cold, 100 pF | enable run |
| dropout, VIN 1.5 V, 10 mA | at most 12 mV | 0.56 mV worst | ff_hot 85 C | whole run |
| regulation, 0.1 to 10 mA at 1.5 and 2.0 V | at most 12 mV | 0.78 mV worst of 5 measured | ff_hot 1.5 V | whole run |
| phase_margin, both break points, 0.1 to 10 mA, 0 and 100 pF | at least 45 deg | 55.7 deg worst of 6 measured | ss_cold -20 C | whole run |
| noise, 10 Hz to 100 kHz, 1 mA | at most 80 uVrms | 60.6 uVrms worst of 8 measured | ss_cold 85 C | whole run |
| noise_stretch | at most 50 uVrms | 60.6 uVrms, missed | ss_cold 85 C | whole run |
| psrr, 10 kHz, 10 mA, codes 0, 32, 63 | at least 40 dB | 53.2 dB worst of 8 measured | ss_cold | whole run |
| undershoot, 0.1 to 10 mA in 1 us, 100 pF | at most 150 mV | 171 mV, missed | ss_cold 85 C | whole run |
| trim_range, smaller side of the span | at least 15 mV | 15.6 mV least of 7 measured | ss_cold -20 C | whole run |
| trim_lsb (project row), 85 C | at most 0.8 mV | 0.74 mV of 2 measured | tt | whole run |
| divider_current | at least 4 uA | 6.25 uA | ss_cold | whole run |
| bias_startup | at least 0.5 uA | 0.76 uA | ss_cold | whole run |
| bias_start_time | at most 10 us | 0.71 us | ss_cold | whole run |
| small_step_settles (project row), 0.5 mA step at 10 mA, 0 pF | at most 1 mV | 0.009 mV of 2 measured | ss_cold | whole run |
| off_without_dvdd (project row), VIN to 2 V in 10 and 100 us, DVDD absent | at most 100 mV | 38.7 mV | ff_hot | power-up run |
| hold_off_without_dvdd (project row), VIN less pg, DVDD absent | at most 100 mV | 1.8 mV | ss_cold | power-up run |
| off_after_vin_drop (project row), VIN to 0 and back, EN high, clock stopped | at most 100 mV | 382 mV, missed | ss_cold | power-up run |
| ready_low_after_vin_drop (project row) | at most 0.1 V | 0.00004 V | ff_hot | power-up run |
| restart_after_vin_drop (project row), clock back after the drop | at most 8 mV | 0.54 mV | ss_cold | power-up run |
| off_time (project row), EN falling with the clock stopped | at most 1 us | 0.09 us | ss_cold | power-up run |

Some runs of the AC and DC benches stop while ngspice looks for their operating point; signoff/pending lists which, with the figures of the runs that finished. The model, the logic's command benches and flow, and the layout are not measured yet.

## Use

Two commands on a fresh machine, from the repository root. The main job, the whole regulator from EN at typical with the trim search acting in the transient:

    make all && signoff sim signoff/ldo.toml enable --corner tt

The tests (the logic's self-checking bench in Icarus and the tests of the measurement scripts):

    make test

CI runs `.ci/run`, which installs what it uses, builds with make, runs `make test`, then `signoff run signoff/ldo.toml`, and prints signoff/pending. The project needs the sign-off command `signoff`; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. The first whole `signoff run` took 28 minutes on 8 cores (1481 s for the rows, 196 s for the planted fault); .ci/run prints the time of each run on its last line.

## Files

| folder | contents |
|---|---|
| cells/ | one block a file; cells/ldo.sp is the top level (ldo, and ldo_analog without the logic) and cells/ldo_logic.sp the logic wrapper |
| rtl/ | trim_ctrl.sv |
| benches/ | ngspice decks, one for each bench of signoff/ldo.toml |
| measure/ | numpy scripts that read what a deck wrote: loop_margin.py (Tian's double injection, worst margin over every unity crossing) and settle_time.py |
| tests/ | pytest tests of the measurement scripts, the logic bench, test inputs in tests/cases/ and the planted fault in tests/faults/ |
| signoff/ | the configuration, the locked rows and the pending list |
| doc/ | the design review table and the design failures |
