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

RESULTS_TABLE

## Use

Two commands on a fresh machine, from the repository root. The main job, the whole regulator from EN at typical with the trim search acting in the transient:

    make all && signoff sim signoff/ldo.toml enable --corner tt

The tests (the logic's self-checking bench in Icarus and the tests of the measurement scripts):

    make test

CI runs `.ci/run`, which installs what it uses, builds with make, runs `make test`, then `signoff run signoff/ldo.toml`, and prints signoff/pending. The project needs the sign-off command `signoff`; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. CI_TIME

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
