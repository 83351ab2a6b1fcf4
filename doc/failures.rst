Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and the fix that was made.

Regulator loop
--------------

Inner Ca loop unstable
   With Ca at 2.4 pF the loop broken at the amplifier input showed 83 degrees at every load, while the loop broken at VOUT crossed unity near 10 MHz with -50 degrees at 1 mA and 100 pF. The path VOUT, Ca, the common-gate node, o1, the second stage and the pass device integrates twice (at o1 and at pg) before the output pole. Fix: 1.5 pF from o1 to ground, a 1:2 second-stage mirror, a Miller capacitor from pg to VOUT, a larger Ca and a minimum pass current of 32 to 42 uA from the feedforward sink, which together bring the output break to the same crossover region as the input break.

A stronger second stage made the margin worse
   Doubling the current of the pg mirror raised the inner-loop crossover into the output pole at 0.1 mA and 100 pF (margin from 26 to 18 degrees). Fix: the mirror was halved instead.

Margin lost with fast resistors at ss
   At ss, 1.5 V and -20 C with fast passives the loop broken at VOUT kept 40.2 degrees at 0.1 mA and 100 pF. The self-biased reference gives more current with low resistance, the second stage gains transconductance, and the inner crossover rose to 1.4 to 1.7 MHz, near the output pole at light load. Fix: Cm2 from 9 to 12 pF, which gave 50.2 degrees there and 53.2 degrees worst at the sign-off corners (Crossings of the ranges).

Mirror load in triode
   The first NMOS mirror (10/10 um at 5 uA) needed 0.9 V of gate drive, so drain B sat at 1.09 V and the feedback-side input device had 65 mV across it. Fix: 40/5 um devices, with drains A and B near 0.68 V.

Trim span twice the target
   With the input pair at 40/2 um the span came out at 47 mV, and a wider pair that raised gm lowered the phase margin to 33 degrees. Fix: the pair was kept and the DAC unit current cut to about 19 nA at l = 8 um.

Pass gate could not reach its low end at ss and 1.5 V
   At 10 mA the output fell to 0.53 V. With o1 at 0 V the AC-boost device still put 2.5 uA into the mirror, so pg was held at 0.5 V against a 2.5 uA sink. Fix: the AC-boost device now carries 1 uA.

AC-boost gate held at its power-down level
   A pseudo-resistor biased the AC-boost gate; after an enable it kept the gate near 0 V for milliseconds, so the loop in the enable run was not the loop of the AC bench. Fix: 2 Mohm of rhigh, which settles in a few microseconds.

Quiescent current over the limit
   A feedforward sink sized as 8 times the second-stage input drew 59 uA once o1 settled above the mirror level, for 103 uA in all at 0.1 mA. Fix: the second-stage currents were lowered so the sink carries 32 to 42 uA over the corners.

Simulation
----------

Operating points that did not converge
   With the bias block's bias_ok driving the hold-off gate, dynamic gmin, true gmin and source stepping all failed, and the benches took their operating point from a 100 us power-up transient that ngspice repeated before every analysis. About one run in eight stopped with 'timestep too small', and a loop run took 455 s. With ideal VIN-level logic in place of the level shifters the operating point still failed, so the shifters were not the cause. During gmin stepping the 0.25 uA bias_ok branch stays at ground until the last steps, so the hold-off must release the whole loop in one step. Fix: each deck solves once with the hold-off device shrunk, copies every inner net into a nodeset and solves the unchanged circuit from there, then checks the released state. The 1 Gohm node shunt held the AC-boost gate 14 mV below its reference through the 2.4 Mohm string and is now 1 Tohm. The enable and power-up decks start from a supply ramp and need no operating point.

Node shunt counted as quiescent current
   Five decks set a 1 Gohm shunt on every node so that nodes without a DC path converge. The enable deck has about 4,800 nodes, and their shunts drew about 12.3 uA from VIN and DVDD that the deck counted as quiescent current (93.3 uA at tt against 81.0 uA at 1 Tohm). About 1 nA left each DAC source node whatever its weight, so the middle step read 1.18 LSB and the half step 0.46 LSB against 1.00 and 0.50 LSB at 1 Tohm, and the release at ss_cold and 1.8 V overshot 118.1 mV against 100.5 mV in the same release deck before its fix. Fix: every deck sets 1 Tohm, except trim_dac, where code 1 then found no operating point at ss_cold and -20 C in the clean-clone run of commit 21e3f8f. It sets 0.1 Tohm, which at tt moved the span by 0.01 mV and each step by under 0.002 LSB against 1 Tohm. The release deck at 10 Tohm gave the same overshoot and READY error within 0.02 mV.

Ramp resistor in rhigh gave nan
   With 0.4 V across the 500 kohm rhigh ramp resistor, the operating point ended with nan on every node. Fix: 250 kohm of rppd with 4 pF.

vin_drop made shorter (not kept)
   The vin_drop bench runs two whole enable sequences and was the longest single run. Three cuts changed what its rows judge or saved little. A drop 3.5 us after READY lifted VOUT to 176.9 mV at ss_cold as VIN returned, against 36.2 mV with the drop 14.5 us after READY. A restart window 4.5 us after READY read 1.90 mV against 0.99 mV 9.5 us after it, because VOUT still creeps by about 0.1 mV/us with the clock running. Stopping the first clock seven cycles earlier saved about 5% of the time points. The deck keeps its timing, and a real cut would need a deck that starts from the regulated state.

Default trtol with the co-simulated logic (not kept)
   ngspice lowers trtol from 7 to 1 for the whole circuit when an XSPICE device is present, and `set xtrtol=7` keeps the default. The enable run at tt then took 4,571 time points against 7,886 and 104 s against 162 s, with the same code and figures within 0.03 mV, but one of nine mismatch samples at tt ended on code 33 against 32 (its last decision at the margin, 1.49 against 3.28 mV). A copy of vin_drop with the drop 2.5 us after READY stopped with 'timestep too small' at 0.19 us at ss_cold, and with the KLU solver as well it stopped on a time reversal in the Icarus interface, which cannot step back. The same copy ran through at trtol 1. Fix: the decks with the logic keep ngspice's trtol of 1 and use KLU, with which the enable run at tt took 155 s against 162 s with the same figures.

One seed for a whole load sweep (not kept)
   dc, loop and psrr solve several loads or codes, each after a reload, a seed and a second reload, and each seed starts from the nodesets of the one before. Seeding once and stepping the load source with alter took a dc run from about 25 s to 11 s with the same figures at tt and ss_cold. In the clean-clone run of commit 301049b the single seed, at 1 mA, found no operating point for mismatch sample 3 at ss_cold, so untrimmed_error had no value, where the old sweep's first seed, at 0.1 mA, had converged on every sample. The decks seed at every point again. A code sweep cannot share a seed either, because a code change flips level shifters that the seed's nodesets hold, and trim_dac's operating point then fell back to a transient one.

Enhancer's start-up gated by cut alone
   The first repair of the load step after READY gated the common gate, its bias and the source-node clamp by cut alone. In its clean-clone run one dc sample (tt, sample 6) found no released operating point: the seed's gmin and source stepping failed, and ngspice's transient fallback left VOUT 260 mV off, while the same deck on the circuit before the repair converged. cut comes from a weak inverter behind 500 kohm, and in the stepping it turned the enhancer on late. Fix: READY_VB joins each of those gates, so that from READY on READY alone keeps the enhancer on, as before the repair; the dc bench at tt then found the released state in all 14 runs without a fallback. In the same clean-clone run 2 of the 72 release runs (tt, -20 C) stopped with 'timestep too small' just after the strobe, where the nodes that the start-up switches hold at VSS rang by about 0.1 uV from step to step under trapezoidal integration. With READY joined, 2 other runs of the 24 at tt stopped the same way, xmu=0.45 left 1 of 24 (at 7.5 us), and gear left 1 of the 72 in the next clean-clone run (ff_hot, -20 C, VIN 1.5 V, at 7.2 us, as cut falls). Fix: the release deck tightens chgtol (1e-16) and abstol (1e-13), as the latch bench does, and keeps trapezoidal integration; all 72 runs then ran, in 3,674 core-seconds at -j 8 against 2,276 and 2,455 for the runs with the default tolerances in the two clean-clone runs (signoff sim, 2026-12-26).

Supply-ramp run stopped with timestep too small
   Once the enhancer's source node was held at VSS while the release sink runs, the supply_ramp run at tt, VIN 2.0 V and 100 pF stopped at 0.22 us with 'timestep too small' in the bias_ok shifter, while VIN passed 0.9 V; the other five tt runs gave the figures of the earlier circuit within 3 uV. It was the one deck of the off states without the node shunt. Fix: 1 Tohm from every node, as in the other decks. The six tt runs then ran through, the five that had run before with the same figures to the printed digits, and the runs at ss_cold and ff_hot gave the figures of the earlier circuit within 6 uV (signoff sim, 2026-12-26).

Latch bench stopped with timestep too small
   6 of the latch bench's 24 runs stopped with 'timestep too small' at the strobe node 20 to 50 ns after a rising strobe, as the latch regenerated. A strobe load, the level shifter as driver, no node shunts and a 2 ns step limit each moved the stop elsewhere. Fix: the bench tightens chgtol to 1e-16 and abstol to 1e-13. At tt all 8 runs then completed, seed 1 among them, and the other seven moved by at most 0.24 mV. Every run of the later record at three corners completed.

Logic frozen in a hand run
   A copy of the logic wrapper run outside the sign-off tool kept a literal $ROOT path, Icarus printed that it could not open the file, and ngspice went on with the logic frozen at reset. The sign-off tool treats that message as an error. Fix: hand runs substitute the path in every included file.

Equaliser off at ss and -20 C
   Drains A and B sit near one NMOS gate-source voltage, so the NMOS equalising switch had about 0.75 V of drive at VIN 1.5 V and did not reset o1 between bits; the search ended 35 mV off. Fix: a transmission gate of 10 um devices.

Equaliser open near the drain level at ss, -20 C and VIN 1.5 V
   The transmission gate of the previous entry pulls o1 in from the rail, but with both drains near 0.75 V its NMOS has 0.75 V of gate drive and its PMOS 0.75 V of source-gate voltage, about 0.5 Mohm in all (tt at 1.5 V: 23 kohm; ss at -20 C and 1.7 V: 4 kohm). Each equalising half cycle then let o1 run on with the net current: in the first bit o1 came up from 0.15 V, passed drain B and was 82 mV above it when the integration began, so the first decision cleared the top bit in every sample and the search ended at code 30 or 31. `signoff sim records/ldo_records.toml null_sweep --corner ss_cold --at vdd=1.5 --samples 4` found codes 31, 30, 31 and 31 against null codes 31, 31, 33 and 36 (sample 4 9.33 mV), while the search state's own null was at 35.7 in sample 4; at VIN 1.8 V the same sample found 35. The sign-off rows of the trim are at VIN 1.8 V and did not see it; the release bench on seeded samples at the corner's own supply did. Fix: a bootstrapped NMOS switch from drain A to drain B (ldo_equalise), whose gate rides one VIN above drain B while EQ is high. Alone, with 200 nA of net current into o1, it left 0.17 mV between the drains at the end of the half cycle at ss, -20 C and 1.5 V, where the gate alone left 108 mV.

Slow release
   After run, the 2.5 uA pg sink slewed the pass gate and its Miller capacitor at 0.2 V/us, so VOUT reached its window only at 33 us. Fix: an 8 uA sink on pg while run is high and READY low.

Undershoot at ss
   With a 2 pF sense capacitor the slew-rate enhancer left 162 mV of undershoot at ss_cold. A 6 pF capacitor brought it to 115 mV in the first-cut run, and the whole run showed 165 to 171 mV at ss_cold. The enhancer's common-gate device passed only Cs dVOUT/dt, about 7 uA, into a pass gate that needs about 3 pC to move 0.4 V. Fix: the common-gate current is mirrored, less a 0.6 uA offset, eight times onto the pass gate, so the enhancer carries nothing at rest. `signoff sim signoff/ldo.toml load_step --corner tt,ss_cold,ff_hot` then gave 62 to 91 mV (worst at ss_cold 85 C), and a copy of the ss_cold 85 C run with the enhancer's enable held low gave 308 mV. The output mirror passes 0.4 V about 35 ns after the load starts to rise, with VOUT 50 mV down.

Release overshoot at ss_cold
   At ss_cold, 0.1 mA and 100 pF the output peaked 97 to 134 mV above its final value after release. The 12 kohm load and the 1 us reference ramp ask VOUT to rise at 1.2 V/us, while the pass-gate sinks (8 uA during the release and 1.9 uA from the second stage) slew pg against the 9 pF Miller capacitor at about 1.1 V/us, so o1 saturated near 0.1 V and recovered only after VOUT had passed its target. A 24 uA release sink held o1 high against the sink and left a 125 mV dip when READY turned the sink off, and 6 pF from VIN to pg delayed the pass device's turn-on and gave 99 mV. Fix: a 12 uA release sink. `signoff sim signoff/ldo.toml enable --corner tt,ss_cold,ff_hot --samples 0` gave 4.8 to 16.5 mV (worst at ff_hot, 100 pF).

Release overshoot at VIN 1.8 and 2.0 V
   With the 12 uA release sink the release bench still gave 100.5 mV at ss_cold and VIN 1.8 V (4.0 mV at 1.5 V, 32.4 mV at 2.0 V), 0.1 mA, no load capacitor. At run xmfs connects the feedforward sink's gate, parked at VIN and several times o1's capacitance, to o1, and the shared charge set o1 at 0.91 V at VIN 1.8 V and 1.04 V at 2.0 V against 0.72 V in regulation. The second stage then held pg near VIN against the release sink while the reference ramp was at its steepest, the amplifier wound up (o1 down to 0.13 V, gfv to 0.23 V) and VOUT slewed past the ramp at about 0.9 V/us. An equalise pulse in place of the preset in cycle 18 gave 129.8 mV, since the preset was not the cause. Fix: once EN and bias_ok are high the gate is parked at vbs, near o1's level in regulation, and it stays at VIN otherwise, so xmf1 still holds VOUT down during a supply ramp or a VIN drop. At 1 mA and -20 C the steep start of the one-section ramp still outran the sink (71.5 mV at ss_cold, 100 pF, 1.8 V), and a 200 kohm ramp gave 32.8 mV. Fix: the 250 kohm ramp in two sections with 2 pF between them, so that it starts with zero slope.

VOUT dipped after READY
   About 0.3 us after READY VOUT fell to between 1.038 and 1.118 V in every enable run and recovered in about 2 us. Probes of copies of the release bench at ss_cold and VIN 1.8 V showed that the release sink's cut at READY made it. The loop had been balancing the sink's 12 uA with o1 0.17 V above its level in regulation, and the 12 uA step on pg dipped VOUT by 110 mV. With the sink kept on after READY the dip was gone, and with the ramp bypass left open it stayed. Five hand-overs failed. A fade of the sink over 2 and 4 us after READY left 61.2 and 25.6 mV. A cut when VOUT crossed about 0.9 V tripped at half of VIN, early at VIN 1.5 V, where xm14 alone then slewed VOUT behind the ramp (122 to 125 mV overshoot at -20 C), and a stronger pull-up in its inverter chattered (19.4 mV). An rhigh delay of about 5 us with a hard cut left 7.4 mV of error at READY with READY at cycle 26, and at cycle 27 it cut 1.9 us after run at ff_hot, where VOUT caught up behind xm14 and overshot 102.0 mV (1 mA, 100 pF, 85 C). An rppd and MIM delay with a hard cut still dipped VOUT by 120 mV. Fix: the sink fades out 3 to 5 us after run through a delay of rppd and MIM, which track the ramp's own resistor and capacitor, and READY rises at cycle 28, 9 us after run, when the ramp is within 1 mV of its end and the loop has taken over. With READY at cycle 27 the enable bench still gave 9.1 to 9.6 mV at ss_cold and VIN 1.8 V.

Load step soon after READY
   The datasheet lets the user load the output at READY, but a 0.1 to 10 mA step with 1 us edges and 100 pF that starts 1 us after READY dipped VOUT by 228.4 to 328.5 mV (ready_step bench, the whole enable run with the step timed from READY, at tt, ss_cold and ff_hot and -20 and 85 C; worst at ss_cold and 85 C), while the released state gave at most 89.8 mV (row undershoot). Before READY the enhancer's source node srs had no DC path (xmse off, the common gate held at VSS by xmgo), so the release lifted it through Cs to about 1.19 V. After READY the 0.5 uA standing current pulled it down at well under 0.1 V/us, and the common gate stayed off for 7 to 18 us: a step in that window met the second stage alone. Holding srs at VSS up to READY, a trial reported with the fault and not run again here, removed the dip, but the common gate then turned on hard from a grounded source and lifted VOUT at READY. Holding srs at VSS while the release sink runs and shorting the mirror diode to VIN until READY gave 74.2 to 77.8 mV at the three corners, but lifted VOUT by 6.4 mV at READY (tt), when the linear copy's 0.5 uA reached pg at once. Fix: srs is held at VSS and the common gate off while the release sink runs (cut high) and READY is low; as the sink fades the common gate charges Cs to the working level and the linear copy runs, and only the class-B output, which carries nothing at rest, waits for READY. The row undershoot_after_ready then gave 60.8 to 90.0 mV over the same six cases (worst at ss_cold and 85 C), against 90.0 mV for the released state at the same corner (row undershoot), in the clean-clone run of e325c64 (2026-12-26). A copy of vin_drop with the drop 2.5 us after READY, which had lifted VOUT to 262.1 mV at ss_cold as VIN returned, gave 50.6 mV at ss_cold and 33.2 mV at tt on the circuit of e325c64 (2026-12-26).

Output rises while EN is low during a fast supply ramp
   In a 0.5 us ramp of VIN and DVDD with EN low, Cm2 ties pg to VOUT and the 0.1 mA load alone holds the pair. The earlier entry blamed about 1 pF of drain junction and the lack of a VIN-domain gate below 0.8 V of VIN. Probes of the supply_ramp bench (0 V sources in series with the pass drain, both Cm2 halves and xmf1, VIN 2.0 V, 0.1 mA, no load capacitor) showed otherwise. Below about 0.5 V of VIN no device conducts, and the pass device's gate-to-well capacitance through pg and Cm2 (5.7 uA) and its drain junction (1.9 uA) lift VOUT to 84 to 94 mV. At ff_hot the pass channel then conducts from about 0.4 V of VIN, because pg sits at VOUT (29.4 uA at the 344 mV peak). Once the hold-off's go falls (0.6 V of VIN at ff_hot, about 1.0 V at ss_cold), xmh lifts pg and Cm2 carries its displacement current into VOUT, 71.7 uA at the ss_cold peak of 722.6 mV (pass channel 3.7 uA) and up to 114 uA at ff_hot. A larger hold-off device and 3 to 8 pF from VIN to pg only lifted pg faster, so Cm2 injected more, and the DVDD-driven pull-down (100 um) is too small for these currents. A first clamp on VOUT (1000 um sg13_hv NMOS, gate at VIN through 9 pF) left 99.2 and 96.3 mV at ss_cold and ff_hot, because the passive rise comes before the clamp's threshold. Fix: in ldo_discharge a 2 mm clamp from VOUT to VSS whose gate is held at VIN while run is low and carried up by 20 pF from VIN, and 15 pF from VOUT to VSS that slows the passive rise. The supply_ramp bench then gave 20.6 to 55.4 mV over VIN 1.5, 1.8 and 2.0 V, 0 and 100 pF and the three corners. During the ramp the pass device conducts up to 2.5 mA into the clamp for about 0.2 us until xmh has lifted pg.

Output rises during power-up without DVDD at a light load
   off_without_dvdd was judged with 1.2 kohm and 100 pF on VOUT. With 12 kohm and no capacitor the 10 us ramp of VIN lifted VOUT to 135.8 mV at ff_hot (VIN 0.52 V), through the pass channel (9.6 uA) before any VIN-domain gate holds pg. Fix: the same clamp, which stays on without DVDD because every shifter output, run_v among them, is then low. The power_up bench at 0.1 mA with 0 and 100 pF gave 19.9 to 45.4 mV.

Output rises while VIN returns after a drop
   When VIN collapses with EN high, the loop and the enhancer pull pg down as VOUT falls, and the Miller capacitor then drives pg to -0.56 V as VOUT reaches 0. When VIN returns, the pass device conducts from about 0.3 V of VIN, long before the hold-off can act, and VOUT reached 382 mV at ss_cold. Fix: a pull-down on VOUT driven from DVDD while run is low (ldo_discharge, a thin-oxide inverter on DVDD and a 100 um pull-down). The whole run gave 20.7 to 29.2 mV (a 20 um pull-down behind a thick-oxide inverter had given 336 mV).

Load current source at power-up
   A 1 mA current source on VOUT pulled the output to -0.76 V while the pass device was held off. Fix: the enable and power-up benches load the output with a resistor.

Model bench gave no value under the reference-switch fault
   With tests/faults/reference_switch_on_cal_complement.patch applied, xsc stays on beside the fb switch in regulation, fb is tied to the reference through both switches and little of VOUT reaches the amplifier. The first seed of the model's released deck (model/released.sp) then found no operating point at tt. Dynamic gmin stepping stopped at a gmin of 9.29e-8 S, and a shunt of that size on every node put the hold-off's release at the same point (bias_ok between 0.74 and 0.86 V), so the loop had to settle in one step. True gmin and source stepping failed as well, and the transient fallback left VOUT at -0.13 V and the decision latch with DEC_V high. The model refuses a log with a transient fallback, so model_noise had no value at tt, while at ss_cold and ff_hot the stepping passed and the row failed at 96.48 and 98.4 %. Fix: the deck seeds twice. The first seed shrinks xsc, which is off in the released state, and the second solves the unchanged circuit from there without gmin stepping. `signoff sim signoff/ldo.toml model --corner tt,ss_cold,ff_hot --samples 0` printed the same figures as before on the clean design at the three corners, and on a copy with the patch applied it gave 98.23, 96.48 and 98.4 %.

Blocks
------

Divider lead became a lag
   CF1 was 0.1 pF, meant to place a zero at a third of the divider's pole. The loop bench's fit of v(fb)/v(vout) put the pole at 7.7 to 11.0 MHz below the zero at 10.1 to 17.7 MHz, a ratio of 0.62 to 0.77, because about 0.3 pF of the amplifier's input gate, the switch and the units' bodies sits on fb. The tap gives a ratio of 3 CF1/(CF1 + Cfb), so 3 needs no capacitance on fb, whatever CF1 is. CF1 is now 1 pF, which gave a ratio of 2.27 to 2.39 and a worst phase margin of 57.06 degrees against 53.11 in copies of the loop bench. The row divider_ratio stays open.

Search gain divided by the sink gate
   The feedforward sink's gate hung on o1 during the search, so o1 carried 9.1 pF and one integration gave a gain of about 3.4 from the amplifier input, and the latch's offset (about 4 mV sigma with 2/1 um inputs) read as most of the output error. Fix: the gate is switched off o1 while the pass device is held off and parked at VIN, where the preset leaves o1 (gain about 12), and the latch inputs are 6/3 and 6/6 um (1.9 mV sigma at tt, still over its budget and listed).

Divider mismatch outside the trim
   The search never sees the divider, and its 0.5 x 115 um segments gave 2.4 mV sigma at the output from the kit's mismatch terms. Fix: six equal 1.5 x 173 um units, four in RF1 and two in RF2 (0.77 mV sigma), which put about 70 fF on fb and cost about 0.2 degrees of margin.

Samples that did not correspond
   Untrimmed (dc) and trimmed (enable) errors were compared sample by sample, but the kit draws mismatch per device in the order of the flattened netlist, and the enable deck instantiates the logic's standard cells ahead of the analog part. Sample k of the two decks is a different draw. Fix: the null-code sweep's DC deck instantiates a copy of the logic's cells, and its decks print and compare the draw of three devices.

Mirror at the edge of saturation
   The cascode gate diode (0.6/4 um at 0.5 uA) left the NMOS mirror 0.100 V of drain voltage against a saturation voltage of 0.134 V at ss and -20 C. Fix: a weaker diode (0.3/6 um), which gives the mirror 0.24 to 0.29 V against 0.14 to 0.17 V over the corners and both temperatures, and its cascodes 0.30 to 0.51 V, in a core-only operating point.

Unequal trim DAC fingers
   The 0.75 um unit and 0.375 um half cells carried 1.15 and 0.71 units of the wide fingers' current, so the half step was 0.71 LSB. Fix: every weight is built from one 0.75/18 um finger of 9.0 nA at tt (9.4 nA at ss and -20 C, 8.6 nA at ff and 85 C against 9.0 and 9.1 nA for half of the old wide unit).

Bias stuck near zero with bias_ok high
   The bias_ok detector copied its load from the PMOS gate, which moves long before the NMOS gate during a kick, so it stopped the kick with the reference near zero. Fix: the detector load is copied from the NMOS gate.

Bias did not start on a VIN ramp at ss and -20 C
   A PMOS kick driven by the detector output rode up with VIN through coupling and never turned on. Fix: an NMOS kick that pulls the PMOS gate down, gated by a full-swing inverter and by EN.

bias_ok followed VIN below 0.6 V
   With every device below threshold a balanced inverter left its output low. Fix: a skewed inverter.

Down-shifter output floating without DVDD
   The thin-oxide PMOS discharged the output only to its own threshold. Fix: an hv NMOS gated by the DVDD detector pulls both down-shifter outputs to VSS.

Shifter pair not writable at ss, -20 C, VIN 2.0 V
   With 0.4 um cross-coupled PMOS the pair needed 0.96 V of DVDD. Fix: 0.8 um PMOS.

Latch offset from kickback into drain B
   A plain StrongARM swung drain B (behind about 100 kohm) by 25 to 100 mV and read 10 to 30 mV of offset. Fix: the input pair switches through long cascodes, the precharge is released 15 to 26 ns after the strobe, and 15 fF sits on each internal node.

Latch input range
   No single input pair works from 0.5 to 0.9 V at ss and -20 C with 1.5 V. Fix: an NMOS StrongARM with a weak PMOS pair folded in.

Latch inputs enlarged to 200 and 256 um2 (not kept)
   The latch's offset (1.9 mV sigma at tt with 6/3 and 6/6 um inputs) is over the 0.8 mV that the output-error budget allows. With 20/10 um NMOS and 16/16 um PMOS inputs, a copy of the project ran `signoff sim records/ldo_records.toml latch_offset --corner tt`: 1.60, 5.26, -1.58 and -0.73 mV on seeds 2, 3, 6 and 7, the other four void. Seed 3 doubled, which the input pairs' thresholds alone cannot explain (their share falls by 3.5 times with the area); which devices set the rest was not run. The larger gates would have cut the search gain from about 12 to about 7. Not kept; the row stays open.

Latch offset set by more than its inputs
   Copies of the latch bench in which the kit's mismatch was left on for one group of devices (mm_ok=0 on the rest) gave, at tt on seeds 1 to 8, these sigmas of the offset: NMOS inputs 2.72 mV, cross-coupled NMOS 3.39 mV, steering and fold devices 2.31 mV, cascodes 1.36 mV, PMOS inputs 0.82 mV, precharge, buffers and node capacitors 0.26 mV (7 runs), cross-coupled PMOS 0.08 mV, and 1.74 mV with every device. A device with mm_ok=0 draws no random number, so the groups took the same draws and their values move together (the NMOS inputs and the cross-coupled NMOS most visibly); they rank the groups but are not independent samples. Fix: the cross-coupled NMOS at 2/0.9 um and the steering devices at 2/4 um, four times the area at the same aspect ratio, which need no capacitance on o1. On the same seeds the bench gave 1.21 mV sigma at tt against 1.74 mV. The row stays missed, since the NMOS inputs alone are about 2.3 mV sigma by the kit's threshold term and larger inputs load o1.

xc1's bottom plate switched during the search (not kept)
   o1's capacitance in the search state sets the search gain, and xc1 is the largest part of it. xc1's bottom plate was opened during cal by a 4/0.45 um NMOS. At tt the null sweep then ended at code 32 in 6 of 8 samples, one code above the null in 5 of them, and a probe of the enable at ss_cold showed the boost gate gfv up to 312 mV off vbn1 at the end of a bit, since o1's larger swings pass through Cm and decay behind the 2.4 Mohm string. A 4/0.4 um PMOS was added to tie gfv to vbn1 during cal. With both, the search_capacitance bench gave 0.85 pF at 100 kHz and tt against 1.50 pF, and all 16 searches at tt and ss_cold ended within one code of the null. A review of the change found the PMOS at 1.6 to 3.5 Mohm, its well on VIN raising its threshold with vbn1 at 0.76 to 0.86 V, so it hardly held gfv; with gfv held, o1 carries 1.10 pF. An NMOS tie did not turn on at ss_cold, where vbn1 is 0.86 V. Neither change was kept. A tie in its own well on vbn1 conducts (8 to 15 kohm), but its junction would clamp gfv 0.6 V above vbn1 in regulation, which the load step benches would have to show harmless.
