Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and the fix that was made.

Regulator loop
--------------

Inner Ca loop unstable
   With Ca at 2.4 pF the loop broken at the amplifier input showed 83 degrees at every load, while the loop broken at VOUT crossed unity near 10 MHz with -50 degrees at 1 mA and 100 pF. The path VOUT, Ca, the common-gate node, o1, the second stage and the pass device integrates twice (at o1 and at pg) before the output pole. Fix: 1.5 pF from o1 to ground, a 1:2 second-stage mirror, a Miller capacitor from pg to VOUT, a larger Ca and a 40 uA minimum pass current, which together bring the output break to the same crossover region as the input break.

A stronger second stage made the margin worse
   Doubling the current of the pg mirror raised the inner-loop crossover into the output pole at 0.1 mA and 100 pF (margin from 26 to 18 degrees). Fix: the mirror was halved instead.

Mirror load in triode
   The first NMOS mirror (10/10 um at 5 uA) needed 0.9 V of gate drive, so drain B sat at 1.09 V and the feedback-side input device had 65 mV across it. Fix: 40/5 um devices, with drains A and B near 0.68 V.

Trim span twice the target
   With the input pair at 40/2 um the span came out at 47 mV, and a wider pair that raised gm lowered the phase margin to 33 degrees. Fix: the pair was kept and the DAC unit current cut to about 19 nA at l = 8 um.

Pass gate could not reach its low end at ss and 1.5 V
   At 10 mA the output fell to 0.53 V. With o1 at 0 V the AC-boost device still put 2.5 uA into the mirror, so pg was held at 0.5 V against a 2.5 uA sink. Fix: the AC-boost device now carries 1 uA.

AC-boost gate held at its power-down level
   A pseudo-resistor biased the AC-boost gate; after an enable it kept the gate near 0 V for milliseconds, so the loop in the enable run was not the loop of the AC bench. Fix: 2 Mohm of rhigh, which settles in a few microseconds.

Quiescent current over the limit
   A feedforward sink sized as 8 times the second-stage input drew 59 uA once o1 settled above the mirror level, for 103 uA in all at 0.1 mA. Fix: the second-stage currents were lowered so the sink carries about 32 uA.

Simulation
----------

Operating points that did not converge
   With the bias block's bias_ok driving the hold-off gate, and with fourteen cross-coupled shifters, gmin and source stepping failed and the transient fallback stopped on a time step. Fix: the benches take their operating point from a 30 us transient with ngspice's optran, and seed the loop nodes with .nodeset.

Logic frozen in a hand run
   A copy of the logic wrapper run outside the sign-off tool kept a literal $ROOT path, Icarus printed that it could not open the file, and ngspice went on with the logic frozen at reset. The sign-off tool treats that message as an error. Fix: hand runs substitute the path in every included file.

Load current source at power-up
   A 1 mA current source on VOUT pulled the output to -0.76 V while the pass device was held off. Fix: the enable and power-up benches load the output with a resistor.
