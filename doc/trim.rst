Offset trim
===========

At every enable the pass device is held off, both amplifier inputs sit on the reference through their input switches, and the successive-approximation search in the trim logic sets the six-bit steering DAC from the decisions of the StrongARM latch on drains A and B. Each bit equalises the drains for half a cycle (a transmission gate in the core, and a bootstrapped switch beside it that holds them together near their level), sets the trial bit, lets o1 integrate for one cycle and strobes the latch. The half-step cell then adds half an LSB towards the higher code. What the search cannot see is the divider, the latch's own offset referred back through the search gain, and whatever moves between the search state and regulation.

Search gain
-----------

The search gain is the move of o1 in one integration cycle for 1 mV at the amplifier input, set by the net current into o1 and o1's capacitance in the search state. The feedforward sink's gate is switched off o1 while the pass device is held off and parked at VIN, so o1 carries xc1, Cm, the second-stage input, the latch inputs and wiring. The search_capacitance bench (`make search-capacitance`) drives o1 against drain B in the search state at code 32 and reads the capacitance from the admittance:

.. list-table::
   :header-rows: 1

   * - Corner
     - At 10 kHz (pF)
     - At 100 kHz (pF)
   * - tt
     - 1.82
     - 1.50
   * - ss_cold
     - 1.88
     - 1.49
   * - ff_hot
     - 1.75
     - 1.55

The capacitance falls with frequency because the boost gate gfv, behind its 2.4 Mohm string, follows o1 through Cm. With 30.9 nA per mV into o1 at tt (from a hand deck of the search state) the gain is 17 to 21, in line with the model's 17.5 (Model of offset, trim residue and noise). The gain of about 12 given here before rested on 2.6 pF from the same hand deck, which the bench did not reproduce. The figures are from `signoff sim records/ldo_records.toml search_capacitance` on 2026-12-25.

o1's swing in one bit also lingers on gfv, which recovers behind 2.4 Mohm and drags o1 in the next bit. A copy of the enable deck run at ss_cold without mismatch left gfv 157, 219, 96, 36, 7 and -7 mV off vbn1 at the end of bits 5 to 0 (Design review, Findings of the later records, F4).

Output-error budget
-------------------

Each term is a 3-sigma bound at the output, at tt, VIN 1.8 V and 1 mA, from the runs named in the notes below the table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - Term
     - Budget (mV)
     - Measured (mV)
     - Source
   * - Trim residue
     - 1.2
     - 0.98
     - half of the 1.88 to 2.01 mV code step at the output; the DC error at the null code was 0.23 to 0.96 mV
   * - Latch decision
     - 0.6
     - 0.65
     - 1.23 mV sigma of latch offset at tt over the search gain of 17 to 21, times 3 to the output
   * - Search state against regulation, loop gain and load
     - 2.7
     - 1.0
     - a systematic -0.44 code (-0.85 mV) with a 3-sigma spread of 0.19 mV; transient against DC at the found code 0.03 to 0.06 mV
   * - Divider
     - 2.5
     - 2.3
     - 0.77 mV sigma from an 80-seed run of the divider alone with the kit's mismatch terms
   * - Sum
     - 7.0
     - 4.9
     -

The latch's term is 0.53 to 0.65 mV over the two ends of the search gain, about its budget of 0.6 mV, while the row latch_offset still asks for the 0.8 mV that the budget allowed at a gain of 12. The systematic -0.44 code between search and regulation, and a +1.15 mV mean of the divider's share on the eight full-circuit samples (+0.04 mV from the divider alone), are not yet explained.

Null-code sweep
---------------

`make null-sweep` runs records/ldo_records.toml. For each fixed-seed sample it runs the enable sequence with the logic in d_cosim and reports the final code and the output after release, then sets every code in the released state by DC and reports the output error, the null code and the code found. Mismatch is drawn per device in the order of the flattened netlist, so sample k of a deck with the logic's standard cells ahead of the analog part and sample k of a deck without them draw different mismatch. The sweep's DC deck therefore instantiates a copy of the logic's cells with their XSPICE devices removed, and all three decks print the draw of three devices, which must agree. The same holds for the sign-off benches: sample k of the dc bench (untrimmed_error) and sample k of the enable bench (output_error) are different samples.

`signoff sim records/ldo_records.toml null_sweep --corner tt,ss_cold,ff_hot` (`make null-sweep`) ran on 2026-12-25 with the extracted core, the bootstrapped equalising switch and the latch's enlarged cross-coupled and steering devices, seeds 1 to 8, VIN 1.8 V, 1 mA, and the corner's own DVDD. Each cell gives the code found, the null code and the output error after trim in mV; the search-state null is the code at which the net current into o1 changes sign in the search state.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - tt
     - found / null
     - 32 / 31
     - 30 / 31
     - 32 / 33
     - 35 / 35
     - 32 / 32
     - 32 / 32
     - 33 / 34
     - 33 / 34
   * - 
     - error (mV)
     - -1.59
     - 1.16
     - 1.42
     - 0.26
     - 0.76
     - 0.65
     - 1.55
     - 1.04
   * - 
     - search-state null
     - 31.49
     - 30.18
     - 32.30
     - 35.22
     - 31.97
     - 32.14
     - 33.97
     - 33.33
   * - ss_cold
     - found / null
     - 32 / 31
     - 30 / 31
     - 32 / 33
     - 35 / 36
     - 32 / 33
     - 32 / 33
     - 34 / 34
     - 33 / 34
   * - 
     - error (mV)
     - -0.42
     - 1.30
     - 1.95
     - 2.15
     - 2.11
     - 1.90
     - 1.07
     - 2.90
   * - 
     - search-state null
     - 31.48
     - 30.02
     - 32.25
     - 35.61
     - 31.93
     - 32.22
     - 34.29
     - 33.59
   * - ff_hot
     - found / null
     - 32 / 31
     - 30 / 31
     - 32 / 33
     - 34 / 35
     - 32 / 32
     - 32 / 32
     - 33 / 33
     - 32 / 33
   * - 
     - error (mV)
     - -2.05
     - 1.29
     - 1.16
     - 1.15
     - 0.52
     - 0.21
     - 0.77
     - 2.34
   * - 
     - search-state null
     - 31.49
     - 30.37
     - 32.28
     - 34.74
     - 32.01
     - 32.05
     - 33.60
     - 33.04

Every search ended within one code of the null code, so trim_finds_null is met at every corner. The other 23 searches took the same codes as with the earlier latch. Seed 8 at tt, whose search-state null is 33.33, now ends at 33 (1.04 mV after trim) where it ended at 32 (2.87 mV), two codes below its null, since code 33 left o1 only a third of a code from balance and the earlier latch's offset decided it the wrong way. The search-state null lies 0.35 to 0.50 code above the regulation null in every sample, the systematic shift of the output-error budget. Mean and 3-sigma band of the output error after trim: tt 0.66 mV, -2.34 to 3.65; ss_cold 1.62 mV, -1.37 to 4.60; ff_hot 0.67 mV, -3.14 to 4.48, so output_error_3sigma is met at every corner.

The first runs of the sweep at ss_cold and ff_hot took VIN 1.8 V and DVDD 1.2 V from the decks' own defaults in place of the corner's DVDD, since the decks' parameter lines came after the header (Design review, Findings of the later records); the sweep now leaves to the header every parameter that it sets.

Search at VIN 1.5 V
-------------------

The trim rows of the sign-off run are at VIN 1.8 V. On seeded samples at the corner's own supply (records/ldo_records.toml, release_signs), ss_cold at VIN 1.5 V ended every search at code 30 or 31, and sample 4 was 9.3 mV off. The equalising transmission gate is about 0.5 Mohm with both drains near 0.75 V at ss, -20 C and 1.5 V, so o1 ran on through each equalising half cycle and began the first integration 82 mV above drain B (Design failures, Equaliser open near the drain level). The null-code sweep at that supply, `signoff sim records/ldo_records.toml null_sweep --corner ss_cold --at vdd=1.5 --samples 4`, before and after the bootstrapped switch:

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
   * - Null code
     - 31
     - 31
     - 33
     - 36
   * - Code found, gate alone
     - 31
     - 30
     - 31
     - 31
   * - Output error, gate alone (mV)
     - 1.25
     - 0.92
     - 3.45
     - 9.33
   * - Code found, with the bootstrapped switch
     - 32
     - 30
     - 32
     - 35
   * - Output error, with the bootstrapped switch (mV)
     - -0.81
     - 0.91
     - 1.48
     - 2.20

The sweep with the bootstrapped switch ran again on 2026-12-25 with the latch's enlarged cross-coupled and steering devices and gave the same codes and errors. The release_signs record used the latch before that change. In both runs the search state's own null (the code where the net current into o1 changes sign) was at 31.5, 30.0, 32.3 and 35.7, so the analog side saw the offset and the decisions did not. With the switch the rows trim_finds_null (every code within one of its null) and output_error_3sigma (4.8 mV) are met at 1.5 V.

Trim DAC
--------

The trim_dac bench sets codes 0, 1, 31, 32 and 63 and the half-step state in the released state and refers each output step to the amplifier input. At tt and 27 C it gave a span of 18.999 mV and an average LSB of 0.603 mV, a bit-0 step of 1.004 LSB, a 31-to-32 step of 0.999 LSB and a half step of 0.499 LSB (the clean-clone run named in the README). Before the review of the third landing the bench set a 1 Gohm shunt on every node, which took about 1 nA from each DAC source node whatever its weight, and it then gave a span of 19.94 mV, a 31-to-32 step of 1.18 LSB and a half step of 0.46 LSB. The bench now sets 0.1 Tohm, because at 1 Tohm code 1 found no operating point at ss_cold and -20 C (Design failures, Node shunt counted as quiescent current).

Latch offset
------------

`make latch-offset` drives the latch alone with drains A and B through their search-state impedances, drain A on 1.5 pF as the search_capacitance record gives, and ramps the difference slowly in both directions. With the cross-coupled NMOS at 2/0.9 um and the steering devices at 2/4 um it gave, on seeds 1 to 8 on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Corner
     - Offsets (mV)
     - Sigma (mV)
   * - tt
     - 0.20, 1.06, 2.30, 0.22, 0.82, 0.05, 3.63, 1.19
     - 1.23
   * - ss_cold
     - -1.44, -1.23, -0.13, -0.86, -1.45, -1.37, 3.86, -2.24
     - 1.90
   * - ff_hot
     - -1.06, -0.08, 1.17, -2.53, -0.18, -2.46, 1.51, 0.19
     - 1.50

All 24 runs completed, since the bench tightens ngspice's charge and current tolerances. Without that, 6 of 24 runs had stopped with 'timestep too small' as the latch regenerated (Design failures, Latch bench stopped with timestep too small). Hysteresis stayed within 0.24 mV. The row latch_offset asks for 0.8 mV, the latch's share of the output-error budget at the search gain of 12 that this document gave before, and is missed at every corner.

The devices that set the offset were found with copies of the bench that kept the kit's mismatch on one group of devices only. They ran at tt on seeds 1 to 8 with the earlier latch and 2.6 pF on drain A:

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Sigma (mV)
   * - NMOS inputs, 6/3 um
     - 2.72
   * - cross-coupled NMOS, 1/0.45 um
     - 3.39
   * - steering and fold devices
     - 2.31
   * - cascodes
     - 1.36
   * - PMOS inputs, 6/6 um
     - 0.82
   * - precharge, buffers and node capacitors (7 runs)
     - 0.26
   * - cross-coupled PMOS
     - 0.08
   * - every device
     - 1.74

A device left without mismatch draws no random number, so the groups took the same draws and their values move together. They rank the groups but do not add up to the whole. The cross-coupled NMOS and the steering devices were then drawn at four times the area with the same aspect ratio, which adds no capacitance on o1. On the same seeds and the same bench this gave 1.21 mV sigma at tt against 1.74 mV. The NMOS inputs stay as they are, because the kit's threshold term alone gives about 2.3 mV sigma for the 6/3 um pair and larger inputs add to o1's capacitance. Inputs of 20/10 um NMOS and 16/16 um PMOS were tried once and not kept (Design failures, Latch inputs enlarged to 200 and 256 um2).
