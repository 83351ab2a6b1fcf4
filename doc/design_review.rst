Design review
=============

The plan was reviewed before design work by working concrete cases through it. A second reading of the plan added three cases (S1 to S3 below). Each row names the failing case, its severity, what the design does about it, and the row or run that covers it. Rows are those of the sign-off configuration; a row still open is listed in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The search decides on o1, an integrating node that was never reset. From code 000000 the MSB trial moves o1 by only 0.14 V in a cycle, so history decides the bit.
     - serious
     - The code resets to 100000, and drains A and B are shorted for the first half of every bit cycle before one cycle of integration.
     - enable bench (function_typical, output_error); the logic bench checks that eq is high at the start of each bit and low through the integration. The comparison with a DC null sweep and a 111111 start is not run yet (pending).
   * - 2
     - Release with o1 low puts VIN on the load: VOUT passes 1.32 V within about 13 ns at ff_hot, 0.1 mA.
     - serious
     - A preset cycle lifts o1 to the pass-off side before run; the reference ramps from 0 V; the SRE is enabled only at READY.
     - row release_overshoot (enable, 0.1 mA, 0 and 100 pF, every corner, nominal devices). The bench does not force the sign of the last decision, so the record release_overshoot_samples (`make release-signs`, records/ldo_records.toml, 2026-12-25) runs the enable deck on seeded samples, which print their last decision: four samples at each corner, 0 and 100 pF, 0.1 mA, gave a last decision of 0 in sample 4 at tt (code 35) and at ss_cold (code 35) and 1 in the others, and 1 in all four at ff_hot; a second draw at ff_hot (`--seed 2`) gave 0 in its third sample (code 29). The overshoot was 1.4 to 25.8 mV over the 24 runs of the first draw and 15.6 to 25.9 mV over the 8 of the second, at most 60. At each corner and load the samples whose last decision was 0 lay within the range of the others or at most 0.14 mV above it.
   * - 3
     - Capacitance at fb turns the CF1 lead into a lag.
     - serious
     - rppd 0.5 um wide in the divider, one 10 um switch at fb, input pair of 80 um2; the loop reaches its margin without the lead.
     - row phase_margin (loop, both break points); the loop bench prints divider_phase_deg, the phase of fb against VOUT from 1 to 5 MHz.
   * - 4
     - A soft-start RC left in the reference path adds noise and an offset that the search never sees.
     - serious
     - The 250 kohm ramp resistor is shorted by a 10 um switch during the search and once READY is high. In regulation INP passes two 10 um switches in series (the bypass and the always-on input switch) and INN one (the fb switch); the search compares the two inputs through the same input switches as regulation.
     - rows noise and noise_stretch (released state); `make reference-direct` (records/ldo_records.toml) sets the released state with the switches in the path beside the reference and fb tied straight to the amplifier, and lists each switch's share of the integrated noise. At tt, ss_cold and ff_hot the switches move VOUT by less than 0.001 mV and add 4.2 to 5.8 uVrms in quadrature to 50.4 to 56.5 uVrms (xsp, xsf and xbr 2.6 to 3.5 uVrms each, the ramp resistor 0.1 to 0.2 uVrms).
   * - 5
     - Supply ripple enters in proportion to the trim code.
     - moderate
     - The DAC sources run at l = 8 um, so their output conductance is small against the tail's; the bench reports the worst code.
     - row psrr (codes 0, 32 and 63; the deck prints each).
   * - 6
     - With EN high during a VIN ramp the search runs unpowered and ends on a rail code.
     - serious
     - bias_ok from the bias block resets the sequencer asynchronously while low, and the search starts only after it is high and synchronised.
     - startup bench (VIN ramp case, bias_ok printed); vin_drop bench (VIN drop with EN high, rows off_after_vin_drop and restart_after_vin_drop).
   * - 7
     - With DVDD absent a cross-coupled shifter floats and can turn the pass device on.
     - serious
     - Every up-shifter falls to Q = 0 without DVDD; the pass gate is held at VIN unless shifted EN, run and bias_ok are all high.
     - rows off_without_dvdd and hold_off_without_dvdd (power_up, ramps of 10 and 100 us).
   * - 8
     - EN as a synchronous reset does nothing while the clock is stopped.
     - moderate
     - EN resets the logic asynchronously and is released through two flops; the VIN-domain hold-off acts on shifted EN without the clock.
     - row off_time (vin_drop, EN falling with the clock stopped); the logic bench's reset checks.
   * - 9
     - The undershoot budget does not close with a 100 ns SRE.
     - serious
     - The SRE couples VOUT through 6 pF into a common-gate device; its current, less a 0.6 uA offset, is mirrored eight times onto the pass gate, so the enhancer carries nothing at rest and pulls the gate down as soon as VOUT falls.
     - row undershoot (load_step, every corner and temperature). The recorded run with the SRE off is not made yet (pending).
   * - 10
     - A sign-only search leaves a residue of one LSB, not half.
     - serious
     - A half-step cell of two half units adds half an LSB after the search (see S1 for its direction).
     - logic bench (residue within half an LSB over the span in steps of 0.1 LSB, behavioural analog side); row trim_lsb.
   * - 11
     - The trim span was not checked where it is smallest (fast process, cold).
     - moderate
     - The span is sized at 20 mV at 27 C.
     - row trim_range at -20, 27 and 85 C at every corner; row trim_lsb at 85 C.
   * - 12
     - The enable timing has about 2 us of slack.
     - moderate
     - The sequence is 26 cycles including the synchroniser; the ramp lasts five cycles.
     - stretch row enable_time (settle_us at every corner).
   * - 13
     - The CPU budget counted 24 enable runs where the rows need 28.
     - moderate
     - The enable deck ends at 50 us; circuit faults are aimed at the short trim_dac bench.
     - the time of the whole sign-off run, recorded in the README.
   * - 14
     - The noise table counted the input switches as suppressed.
     - moderate
     - The switches are sized near 1 kohm and sit in the released-state noise run.
     - row noise.
   * - S1
     - After keep-or-clear the target always lies above the final code, so a half step taken towards the last decision moves the wrong way half of the time and leaves up to 1.5 LSB.
     - serious
     - The half-step cell is neutral during the search (one half unit on each drain) and afterwards always adds half an LSB towards the higher code.
     - logic bench (residue over the whole span, both results of the last bit); enable bench.
   * - S2
     - Injection at the amplifier input leaves the Ca loop closed, so an unstable inner loop can report a large margin.
     - serious
     - The loop bench injects at VOUT as well, ahead of the divider and Ca, and reports the worst margin over every unity crossing of both breaks. The Ca loop was unstable in the first cut (see failures) and was mended.
     - row phase_margin; row small_step_settles (0.5 mA step at 10 mA with no load capacitance).
   * - S3
     - After READY, with the clock stopped, a VIN collapse either leaves run high or leaves the output off with no clock to restart it.
     - serious
     - bias_ok low resets the sequencer and READY asynchronously, so run drops and the pass gate returns to VIN without the clock. The clock is required while EN is high and READY low.
     - rows off_after_vin_drop, ready_low_after_vin_drop and restart_after_vin_drop (vin_drop). READY and run drop and the output restarts with the clock. VOUT reached 382 mV at ss_cold while VIN returned in the first cut; with the DVDD-driven pull-down of R3 it stays under 49.3 mV (off_after_vin_drop, clean-clone run of 2026-12-26).

Review of the first landing
---------------------------

The first landing was reviewed from one clean-clone run of the sign-off, the run folders' waveforms and logs, the netlists and short operating-point runs. Each finding below was mended at its cause or is listed in signoff/pending with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The AC, DC and noise decks took their operating point from a 100 us transient that ngspice repeated before every analysis (455 s a loop run), and about one run in eight was void. Without it every stepping method failed and the short fallback returned an unsettled state.
     - serious
     - The level shifters were not the cause. The pass hold-off releases last during gmin stepping, behind the 0.25 uA bias_ok branch, so the whole loop has to let go in one step. Each deck now solves once with the hold-off device shrunk, copies every inner net into a nodeset, reloads the circuit and solves the unchanged circuit from there (benches/released_state.py writes the includes). The 1 Gohm node shunt, which held the AC-boost gate 14 mV low, is now 1 Tohm. Each deck then checks the released state (gfv within 10 mV of vbn1, bias_ok high, shifters not parked, hold-off released, fb at the reference, VOUT near 1.2 V) and prints an error line, which voids the run, otherwise.
     - every run of dc, loop, noise, psrr, load_step, small_step and trim_dac, with no transient-fallback note; a loop run takes 30 to 61 s at tt.
   * - R2
     - The trim hardly trimmed: on the same seeds 9 of 23 samples ended worse than untrimmed.
     - serious
     - Sample k of the dc deck and sample k of the enable deck do not draw the same mismatch, because the enable deck instantiates the logic's standard cells first, so that comparison set different samples side by side. The causes read from the cells were mended: the divider is six equal 1.5 x 173 um units (0.77 mV sigma at the output from the kit's terms, was 2.4), the feedforward sink's gate is switched off o1 while the pass is held off (search gain about 12, was 3.4), the latch inputs are 6/3 and 6/6 um (1.9 mV sigma at tt), and every DAC weight is built from one finger (half step 0.46 LSB at tt).
     - record null_sweep (make null-sweep, 2026-12-25, tt, ss_cold and ff_hot, 8 seeds each): 23 of 24 searches end within one code of their null, seed 8 at tt two codes low (trim_finds_null missed there, pending); output error after trim -2.05 to 2.90 mV, 3-sigma band within -3.14 to 4.70 mV (output_error_3sigma met); locked row output_error; rows trim_range and trim_lsb; record latch_offset (missed, pending).
   * - R3
     - After release at ss_cold with 100 pF VOUT peaked at 1.333 V. VOUT rose to 159 mV while EN was low during the supply ramp, and to 382 mV while VIN returned after a drop.
     - serious
     - The release sink is 12 uA, so the Miller-limited slew of VOUT exceeds the reference ramp's and o1 no longer saturates. A DVDD-driven pull-down (ldo_discharge) holds VOUT low while run is low, which mends the return after a drop. The supply-ramp case was not mended then, and the cause given at the time (no VIN-domain gate holding the pass gate below about 0.8 V of VIN) was wrong. It is mended at its cause in N3 below.
     - row release_overshoot (24.6 mV worst); row off_after_vin_drop (36.2 mV worst); row off_during_supply_ramp (344 mV worst, missed after three attempts, pending); clean-clone run of 2026-12-25.
   * - R4
     - Undershoot of 171 mV at ss_cold 85 C.
     - serious
     - The enhancer's common-gate current is mirrored eight times, less an offset, onto the pass gate, beside its linear 1:1 path, which the loop's margin needs.
     - row undershoot (59.5 to 87.0 mV); a recorded copy of the ss_cold 85 C run with the enhancer off gave 308 mV (Design failures, Undershoot at ss).
   * - R5
     - Ca and Cm2 were each one MIM device over the largest the kit allows.
     - serious
     - Each is two equal 54.8 um instances. Ca's bottom plates are on VOUT, where their parasitic is lost in the load.
     - DRC of the drawn core (ldo_core configuration).
   * - R6
     - The NMOS mirror had 0.100 V of drain voltage against 0.134 V of saturation voltage at ss and -20 C.
     - moderate
     - A weaker cascode-gate diode gives the mirror 0.24 to 0.29 V against 0.14 to 0.17 V, and the cascodes 0.30 to 0.51 V. The cascodes are drawn as a matched pair.
     - rows phase_margin and output_error at every corner; LVS of the drawn core.
   * - R7
     - The whole run took 2344 s.
     - moderate
     - Follows from R1. The null-code sweep (about 10 minutes a sample) and the latch offset run (about 4 minutes a sample) are records outside the sign-off run.
     - the time of the whole run, printed by .ci/run: 1380 s on a clean clone of commit d8fd146 on 2026-12-25, under the 30-minute aim (1638 s on commit 25afd56, 2108 s on 2026-12-24).
   * - R8
     - Statements that disagreed with the netlists or with simulation.
     - minor
     - Made true: the ramp resistor is 250 kohm; INP passes two switches in regulation and INN one; Cs is 6 pF; the enable deck ends at 50 us; the feedforward sink carries 32 to 42 uA; xmf1's gate, not xc1, set the search gain, and it is now switched off o1 during the search; xm14 and xmfv carry 1.9 and 0.6 uA at ss and -20 C; the AC-boost string is 2.4 Mohm. The divider's comment now gives its own figures. The loop equations and their comparison with the loop bench are in Regulator loop.
     - reading; Regulator loop, the table of equations against the loop bench.

Findings of the later records
-----------------------------

The records outside the sign-off run (Offset trim) were run at every corner on 2026-12-25, and their per-sample figures were read beside each other. Each finding below was mended at its cause or is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - At ss_cold and VIN 1.5 V every search ended at code 30 or 31 (9.3 mV off in one sample). The trim rows of the sign-off run are at VIN 1.8 V and did not see it.
     - serious
     - The equalising transmission gate is about 0.5 Mohm with both drains near 0.75 V at ss, -20 C and 1.5 V. A bootstrapped NMOS switch (ldo_equalise) now holds the drains together (Design failures, Equaliser open near the drain level).
     - record trimmed_error_corner_supply (release_signs, 0.26 to 2.20 mV over tt, ss_cold at 1.5 V and ff_hot at 2.0 V); the null sweep at ss_cold and 1.5 V (Offset trim, Search at VIN 1.5 V).
   * - F2
     - The null sweep's decks set vdd and dvdd after the sign-off header, so the corner sweeps ran with DVDD 1.2 V and ignored --at.
     - moderate
     - The sweep leaves to the header every parameter that the header sets, and fails on a deck line that mixes such a parameter with an expression.
     - tests of measure/null_sweep.py; the sweep at VIN 1.5 V, whose decks carry the corner's values.
   * - F3
     - The latch offset record is void in 6 of 24 runs ('timestep too small' at the strobe node as the latch regenerates), and the measured values are over the 0.8 mV budget at every corner (1.9, 2.0 and 4.1 mV sigma).
     - moderate
     - The bench's tighter charge and current tolerances end the void runs. Runs with one group's mismatch at a time found the cross-coupled NMOS and the steering devices beside the NMOS inputs, and both were enlarged fourfold at the same aspect ratio (Design failures, Latch offset set by more than its inputs). The row is still missed.
     - record latch_offset, pending; its effect shows in trim_finds_null and in the model's trim yield.
   * - F4
     - A copy of the enable deck that saves o1, drain B and the boost gate, run at ss_cold and 1 mA without mismatch, left gfv 157, 219, 96, 36, 7 and -7 mV off vbn1 at the end of bits 5 to 0. o1's swing in one bit passes through Cm onto gfv, which recovers behind 2.4 Mohm and drags o1 in the next bit.
     - moderate
     - Not mended. Ties of gfv to vbn1 during the search did not conduct at the drain level (Design failures, xc1's bottom plate switched during the search). A tie in its own well would, and its junction must then be shown harmless in regulation.
     - the null-code sweep, whose found codes include the effect.
   * - F5
     - The search gain of about 12 rested on 2.6 pF at o1 from a hand deck, while the model gave 17.5 at tt.
     - minor
     - The search_capacitance bench drives o1 against drain B in the search state and gives 1.50 pF at 100 kHz and 1.82 pF at 10 kHz at tt, which puts the gain at 17 to 21 and agrees with the model. The latch bench now loads drain A with 1.5 pF.
     - record search_capacitance (Offset trim, Search gain).


Review of the third landing
---------------------------

The third landing was reviewed from the run folders of a clean-clone run of the sign-off on commit b1d2432 and from short runs outside it. It found the release, the hand-over to READY and the off states unjudged at conditions that no row looked at, and the run too long for the conditions that were missing. Each finding below was mended at its cause or is listed in signoff/pending with its best figure. The figures in the last column are those of the clean-clone run named in the README unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - The release overshot at high VIN at the slow, cold corner: 118.5 mV at ss_cold, 0.1 mA, VIN 1.8 V, and 153 to 211 mV over the eight mismatch samples at 1 mA. release_overshoot ran at each corner's own supply only.
     - serious
     - At run the feedforward sink's gate, parked at VIN, shared its charge with o1 and set it at 0.91 V (VIN 1.8 V) and 1.04 V (2.0 V) against 0.72 V in regulation. The second stage then held pg near VIN while the reference ramp was at its steepest, and the amplifier wound up. The gate is now parked at vbs once EN and bias_ok are high, and the ramp has two sections, so it starts with zero slope (Design failures, Release overshoot at VIN 1.8 and 2.0 V).
     - row release_overshoot on the new release bench at VIN 1.5, 1.8 and 2.0 V, 0.1 and 1 mA, 0 and 100 pF, -20 and 85 C, every corner: worst 20.18 mV (ss_cold, 0.1 mA, 100 pF, -20 C, VIN 1.5 V) over 72 runs; row release_overshoot_samples on the eight samples of output_error at each corner: 0 to 1.15 mV over the 24 runs at VIN 1.8 V and 1 mA.
   * - N2
     - About 0.3 us after READY, VOUT dipped to 1.038 to 1.118 V in every enable run and recovered in about 2 us, while READY tells the chip that the output is in regulation.
     - serious
     - The 12 uA release sink was cut at READY while the loop held o1 0.17 V high to balance it. The ramp bypass and the enhancer's enable made no visible step. The sink now fades out 3 to 5 us after run through an rppd and MIM delay, and READY rises at cycle 28 of the logic, 9 us after run (Design failures, VOUT dipped after READY).
     - new row ready_error (largest abs(VOUT - final) from READY to the end of the run, at most 8 mV) at the conditions of N1: worst 2.96 mV (ss_cold, 0.1 mA, no load capacitor, -20 C, VIN 1.5 V) over 72 runs; row ready_error_samples on the samples: 0.41 to 1.87 mV over the 24 runs.
   * - N3
     - During a 0.5 us supply ramp with EN low VOUT rose to 594 mV at ss_cold and VIN 1.8 V and 724 mV at 2.0 V, and the recorded cause (drain junction, no gate below 0.8 V) was wrong.
     - serious
     - Cm2 ties pg to VOUT, and three currents lift the pair against the light load: the pass device's coupling before anything conducts, the pass channel at ff_hot, and Cm2's displacement current once the hold-off lifts pg. A 2 mm clamp on VOUT in ldo_discharge, whose gate is held at VIN while run is low, and 15 pF on VOUT hold it (Design failures, Output rises while EN is low during a fast supply ramp). The clamp is off in regulation and leaks 10.7 nA at ff_hot and 85 C. Copies of the loop, noise, psrr and load_step benches before and after the clamp at tt and at each row's worst corner moved phase margin by 0.05 degrees, noise and PSRR by less than 0.001, and undershoot by 0.7 to 1.1 mV.
     - row off_during_supply_ramp on the new supply_ramp bench at VIN 1.5, 1.8 and 2.0 V, 0.1 mA, 0 and 100 pF, every corner: 20.0 to 54.9 mV over 18 runs, worst at ff_hot, VIN 2.0 V, no load capacitor.
   * - N4
     - off_without_dvdd was judged at 1 mA with 100 pF. At 0.1 mA without a capacitor the 10 us ramp lifted VOUT to 135.8 mV at ff_hot.
     - serious
     - The power_up bench takes the load current and capacitance as parameters, and the clamp of N3 holds VOUT, since run_v is low without DVDD.
     - rows off_without_dvdd and hold_off_without_dvdd at 0.1 mA, 0 and 100 pF: off_without_dvdd 18.8 to 44.8 mV (worst at ff_hot, no load capacitor), hold_off_without_dvdd 1.77 to 2.37 mV.
   * - N5
     - CF1 gave lag: the divider's pole lay below its zero (divider_phase_deg -5.3 to -7.4 degrees).
     - moderate
     - The tap's pole over its zero is 3 CF1/(CF1 + Cfb), so the specification's 3 needs no capacitance on fb, and about 0.3 pF of the amplifier's gate and the units' bodies sit there. CF1 is now 1 pF, which gives a lead and 3 to 4 degrees more phase margin (Design failures, Divider lead became a lag). The row stays open.
     - new row divider_ratio (loop bench, the fit of v(fb)/v(vout) from 0.1 to 30 MHz): 2.27 to 2.39 with CF1 at 1 pF (0.62 to 0.77 with 0.1 pF), missed and listed in signoff/pending.
   * - N6
     - The quiescent current was given at typical only, and moves by tens of percent over the corners.
     - minor
     - A stretch row prints it at ss_cold and ff_hot at 0.1 mA, and the datasheet tables all three corners. The figures of the review (93.3, 69.8 and 122.2 uA) carried the node shunt's current (N8).
     - rows quiescent and quiescent_corners: 81.0 uA at tt (limit 100 uA), 61.9 uA at ss_cold and 107.0 uA at ff_hot, averaged 14.5 to 19.5 us after READY.
   * - N7
     - The documents claimed that the DAC units and the tail form one matched array, while the tail halves (l = 4 um) frame the DAC (l = 18 um), and bit 1 and the half-step slot break the DAC's point symmetry.
     - minor
     - The layout script and the datasheet now say what is drawn. The array was not redrawn. The half step of 0.45 to 0.47 LSB quoted by the review came from runs with the 1 Gohm shunt (N8).
     - row trim_lsb and the trim_dac bench: half step 0.499 LSB and middle step 0.999 LSB at tt and 27 C, trim_lsb 0.712 mV at ff_hot and 85 C.
   * - N8
     - Five decks set a 1 Gohm shunt on every node, and ldo_bias, ldo_latch, ldo_equalise, ldo_discharge and o1's route carried no wire estimate.
     - moderate
     - The shunt was not harmless. It added about 12.3 uA to the quiescent current at tt, bent the DAC and moved the release by 18 mV (Design failures, Node shunt counted as quiescent current). Every deck now sets 1 Tohm, and trim_dac 0.1 Tohm, since at 1 Tohm code 1 found no operating point at ss_cold and -20 C. The blocks carry wire estimates, 25 fF on o1 among them, which left the search's code and output error at tt unchanged.
     - one run of enable and of trim_dac at tt at each shunt on 2026-12-25: quiescent 93.3 against 81.0 uA, half step 0.46 against 0.50 LSB, middle step 1.18 against 1.00 LSB, code 32 at both.
   * - N9
     - The whole run took 1518 s, the enable bench about 6,500 of its 10,600 core-seconds, and the conditions of N1 to N4 did not fit as more enable runs.
     - moderate
     - The release bench starts from the held-off state after the search (code and last decision through the real shifters) and runs 16.6 us, and the supply_ramp bench 3 us. The enable bench lost its runs at 100 pF. vin_drop was not shortened, since each cut changed what its rows judge (Design failures, vin_drop made shorter). The decks with the co-simulated logic use the KLU solver. Each run prints its start, and `make run-time` tables each bench's share.
     - the run-time table of the clean-clone run of commit 6f43b32: 1296 s and 9,065 core-seconds (enable 3,685 for 30 runs, release 1,117 for 72, vin_drop 842 for 3, supply_ramp 121 for 18), within the 30 minutes and the 12,000 core-seconds. The run of a2707fe on the same benches took 2937 s and 21,291 core-seconds, and its unchanged benches ran 2.0 to 2.7 times slower than in this one.
   * - N10
     - A 10 mA step 1 us after READY dipped VOUT 328.5 mV: the enhancer's source node floated during release.
     - serious
     - Source node held at VSS until the release sink fades; class-B waits for READY.
     - undershoot_after_ready: worst 90.0 mV.
