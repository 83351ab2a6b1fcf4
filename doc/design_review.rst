Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand. A second reading of the plan added three cases (S1 to S3 below). Each row names the failing case, its severity, what the design does about it, and the row or run that covers it. Rows are those of the sign-off configuration; a row still open is listed in signoff/pending with its figure.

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
     - row release_overshoot (enable, 0.1 mA, 0 and 100 pF, every corner), missed at ss_cold with 134 mV (open). The sign of the last decision is set by each sample's offset and not forced by the bench.
   * - 3
     - Capacitance at fb turns the CF1 lead into a lag.
     - serious
     - rppd 0.5 um wide in the divider, one 10 um switch at fb, input pair of 80 um2; the loop reaches its margin without the lead.
     - row phase_margin (loop, both break points); the loop bench prints divider_phase_deg, the phase of fb against VOUT from 1 to 5 MHz.
   * - 4
     - A soft-start RC left in the reference path adds noise and an offset that the search never sees.
     - serious
     - The 250 kohm ramp resistor is shorted by a 10 um switch during the search and once READY is high. In regulation INP passes two 10 um switches in series (the bypass and the always-on input switch) and INN one (the fb switch); the search compares the two inputs through the same input switches as regulation.
     - rows noise and noise_stretch (released state). A per-switch noise list and a run against a reference tied straight to the amplifier are not made yet (pending).
   * - 5
     - Supply ripple enters in proportion to the trim code.
     - moderate
     - The DAC sources run at l = 8 um, so their output conductance is small against the tail's; the bench reports the worst code.
     - row psrr (codes 0, 32 and 63; the deck prints each).
   * - 6
     - With EN high during a VIN ramp the search runs unpowered and ends on a rail code.
     - serious
     - bias_ok from the bias block resets the sequencer asynchronously while low, and the search starts only after it is high and synchronised.
     - startup bench (VIN ramp case, bias_ok printed); power_up bench (VIN drop with EN high, rows off_after_vin_drop and restart_after_vin_drop).
   * - 7
     - With DVDD absent a cross-coupled shifter floats and can turn the pass device on.
     - serious
     - Every up-shifter falls to Q = 0 without DVDD; the pass gate is held at VIN unless shifted EN, run and bias_ok are all high.
     - rows off_without_dvdd and hold_off_without_dvdd (power_up, ramps of 10 and 100 us).
   * - 8
     - EN as a synchronous reset does nothing while the clock is stopped.
     - moderate
     - EN resets the logic asynchronously and is released through two flops; the VIN-domain hold-off acts on shifted EN without the clock.
     - row off_time (power_up, EN falling with the clock stopped); the logic bench's reset checks.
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
     - rows off_after_vin_drop, ready_low_after_vin_drop and restart_after_vin_drop (power_up). READY and run drop and the output restarts with the clock, but VOUT still reaches 382 mV at ss_cold while VIN returns (off_after_vin_drop, open).
