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
   With the bias block's bias_ok driving the hold-off gate, and with fourteen cross-coupled shifters, gmin and source stepping failed, and a plain Newton start found the bias block's zero-current state. The benches now take their operating point from a 100 us power-up transient (ngspice's optran with a 20 us supply ramp) and seed the loop nodes with .nodeset. A 30 us transient left the slew-rate enhancer's 6 pF node and the AC-boost gate unsettled (the enhancer was found off). Open: about one run in eight still stops with 'timestep too small' during that transient, listed in signoff/pending. The enable and power-up decks start from a supply ramp with uic and need no operating point.

Ramp resistor in rhigh gave nan
   With 0.4 V across the 500 kohm rhigh ramp resistor, the operating point ended with nan on every node. Fix: 250 kohm of rppd with 4 pF.

Logic frozen in a hand run
   A copy of the logic wrapper run outside the sign-off tool kept a literal $ROOT path, Icarus printed that it could not open the file, and ngspice went on with the logic frozen at reset. The sign-off tool treats that message as an error. Fix: hand runs substitute the path in every included file.

Equaliser off at ss and -20 C
   Drains A and B sit near one NMOS gate-source voltage, so the NMOS equalising switch had about 0.75 V of drive at VIN 1.5 V and did not reset o1 between bits; the search ended 35 mV off. Fix: a transmission gate of 10 um devices.

Slow release
   After run, the 2.5 uA pg sink slewed the pass gate and its Miller capacitor at 0.2 V/us, so VOUT reached its window only at 33 us. Fix: an 8 uA sink on pg while run is high and READY low.

Undershoot at ss
   With a 2 pF sense capacitor the slew-rate enhancer left 162 mV of undershoot at ss_cold. A 6 pF capacitor brought it to 115 mV in the first-cut run; the whole run still shows 165 to 171 mV at ss_cold (open, listed).

Load current source at power-up
   A 1 mA current source on VOUT pulled the output to -0.76 V while the pass device was held off. Fix: the enable and power-up benches load the output with a resistor.

Blocks
------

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
