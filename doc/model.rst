Model of offset, trim residue and noise
=======================================

The model in model/ldo_model.py predicts three things from the design's own sizes and operating point: the input offset of the error amplifier, what the trim search leaves of it, and the output noise. It runs as the command bench ``model`` of the sign-off configuration, so at each corner it simulates its blocks through the same header and netlist as every other bench, with the drawn core taken from its extraction. It reads no result of another bench and keeps no cache.

Parameters from block simulations
---------------------------------

The released deck (model/released.sp) solves the whole regulator at 1 mA with code 31 and the half step on. It reaches that state from two seeds, the first with the search's reference switch (xsc) shrunk, since that switch is off in the released state, and the second on the unchanged circuit. The deck then checks that it is the released state (fb within 5 mV of VREF, the pass gate off VIN), and prints the operating point of every device (ids, gm, gmb, gds and the capacitances) together with the node voltages and bias currents. It then runs .noise on VOUT, which is the figure the model is compared with.

The block deck (model/blocks.sp) places each block alone at those voltages: the amplifier and second stage with o1 and pg held, the pass block with pg and VOUT held, the divider with fb held, the input switches open-circuit between INP and INN, and the bias block with its lines held. The deck fails unless drain B and the two bias currents land within 5 mV or 2 % of the regulator's values. A .noise analysis of each held port gives every device's noise density there, split into its thermal and flicker generators. An AC analysis gives the transfer from each bias line to o1, pg and VOUT.

Loop transfer
-------------

The nine node equations of the loop (o1, cg, gfv, d2, gf, pg, srs, VOUT and fb) are those of the small-signal section of the regulator loop document. They are written in model/loop.py, next to the full network that gives the loop's margins on the same nodes, and are closed here with the amplifier input on fb. Their values come from the released operating point: the pair's Gm, the common-gate conductance, the second-stage and pass transconductances, the node capacitances summed from every device on the node, and Ca, Cm, Cm2, Cs and CF1 from the drawn capacitors. The model refuses an operating point at which the equations have a pole in the right half plane. Each block's noise enters where it is held: a voltage in series with the amplifier input, a current into o1, pg, VOUT or fb, or a bias line through its sensed transfer. The model's output noise is the sum in power of every shaped generator, integrated from 10 Hz to 100 kHz with the power-law rule of ngspice's own integration.

Offset and search
-----------------

The input offset is the net current into drain A from the pair, the mirror and the eight DAC weights (six code bits, the fixed half cell and the half cell that moves after the search), over the pair's Gm. Each device has a threshold term and a mobility term of the Pelgrom form, sigma = A / sqrt(W L), with A the kit's delvto_mm and factuo_mm of the thick-oxide devices. The divider's segments take the sheet, width and length terms of the kit's rppd. The search repeats the decision order of the trim logic: start at 100000, clear the trial bit on a decision of 1 and set the next lower bit either way, then move the half cell to A. Each decision compares the current into A over one 1 us integration on the search-state capacitance of o1 against the latch's own offset. That offset is the root sum of the latch's NMOS and PMOS input pairs, each counted in full. Runs of the latch with the mismatch of one group of devices at a time found shares of the same order in the cross-coupled NMOS, the steering and the cascode devices, which the model leaves out (Offset trim, Latch offset).

The model leaves out what moves between the search and regulation (the input switch that changes and o1's level, a systematic -0.44 code in the offset trim document's budget) and the DAC's output conductance against VIN.

Noise against .noise
--------------------

Run: ``make trim-yield`` (build/records/trim_yield) on 2026-12-24, commit c41d137, core extracted, every other block from its schematic, 1 mA, each corner at its own supply and temperature. The same target on 2026-12-25, with the bootstrapped equalising switch and the enlarged latch devices, printed the same figures to the digits given here. The row model_noise asks for at most 15 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - model (uVrms)
     - 53.03
     - 50.51
     - 56.47
   * - .noise of the regulator (uVrms)
     - 53.27
     - 50.78
     - 56.68
   * - model against .noise (%)
     - 0.45
     - 0.53
     - 0.38

The close agreement shows the loop transfer more than the device noise, because the generators are the kit's own at the same operating point. Each named source's share of the model's noise power at tt, in percent:

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_cold
     - ff_hot
   * - divider, thermal
     - 21.3
     - 21.5
     - 20.4
   * - pair, flicker
     - 18.6
     - 17.1
     - 20.3
   * - pair, thermal
     - 16.3
     - 16.4
     - 16.2
   * - mirror, flicker
     - 17.7
     - 16.3
     - 18.7
   * - mirror, thermal
     - 16.0
     - 15.5
     - 16.3
   * - tail and DAC
     - 4.1
     - 5.0
     - 3.4
   * - bias block
     - 4.9
     - 6.4
     - 3.7
   * - input switches
     - 0.63
     - 1.31
     - 0.57
   * - second stage
     - 0.24
     - 0.27
     - 0.21
   * - pass block
     - 0.09
     - 0.09
     - 0.08
   * - divider, flicker
     - 0.12
     - 0.13
     - 0.10

The divider and the amplifier's pair and mirror carry nine tenths of the noise. The divider's 60 kohm lower leg is the largest single source, and the pair and mirror split their part about evenly between flicker and thermal noise.

Trim yield
----------

``make trim-yield`` draws 10,000 samples at each corner (numpy's default generator, seed 1), runs the search on each and writes the histogram of the output error after trim to trim_error.csv in each corner's run folder. The run named above gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - input offset, sigma (mV)
     - 1.06
     - 1.04
     - 1.07
   * - LSB at the input (mV)
     - 0.601
     - 0.521
     - 0.710
   * - search gain (o1 per amplifier input)
     - 17.5
     - 15.3
     - 20.1
   * - latch offset at drains A and B, sigma (mV)
     - 2.56
     - 2.56
     - 2.56
   * - residue above half an LSB (% of samples)
     - 19.3
     - 26.1
     - 14.9
   * - largest residue (LSB)
     - 1.38
     - 1.64
     - 1.06
   * - divider's share at the output, sigma (mV)
     - 0.74
     - 0.74
     - 0.74
   * - output error untrimmed (code 32), sigma (mV)
     - 3.26
     - 3.20
     - 3.31
   * - output error after trim, mean (mV)
     - -0.002
     - -0.007
     - -0.009
   * - output error after trim, sigma (mV)
     - 1.01
     - 1.01
     - 1.04
   * - output error after trim, 99.73 % of samples within (mV)
     - 2.91
     - 2.86
     - 2.93
   * - output error after trim, largest (mV)
     - 4.06
     - 3.87
     - 3.58
   * - samples within 8 mV untrimmed (%)
     - 97.1
     - 97.9
     - 96.3
   * - samples within 8 mV after trim (%)
     - 100
     - 100
     - 100

Every sample ends within 8 mV at every corner. The model's search gain takes the pair's whole Gm into o1 and counts Cm in full. The search_capacitance record gives o1 1.82 pF at 10 kHz and 1.50 pF at 100 kHz at tt, which with 30.9 nA per mV into o1 puts the gain at 17 to 21, against the model's 17.5 (Offset trim, Search gain). The residue exceeds half an LSB in 15 to 26 % of the samples because the latch's offset, referred back through the search gain, is 0.13 to 0.17 mV at the amplifier input against an LSB of 0.52 to 0.71 mV.

Model against one transistor sample
-----------------------------------

``make model-sample`` (model/sample.toml) runs the released deck with seeded mismatch, reads back each device's drawn threshold and mobility shift, and gives them to the model in place of random draws. The same draw is then swept by DC over the codes around the model's null until the code of least output error has a neighbour on each side. The deck checks that every sweep drew the same mismatch as the sample deck.

Run: ``make model-sample`` (build/records/model_sample) on 2026-12-24, seeds 1 and 2 at each corner, core extracted. VOUT is at code 31 with the half step on, 1 mA. The row model_null_code of model/sample.toml asks for the model's null code within one code of the transistors' and was met at every corner.

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - VOUT at code 31, transistors (V)
     - VOUT at code 31, model (V)
     - Model less transistors at the amplifier input (mV)
     - Null code, transistors
     - Null code, model
     - Search code, model without latch offset
   * - tt, 1
     - 1.19496
     - 1.19490
     - -0.019
     - 28
     - 28
     - 28
   * - tt, 2
     - 1.19745
     - 1.19819
     - 0.246
     - 30
     - 30
     - 30
   * - ss_cold, 1
     - 1.19512
     - 1.19509
     - -0.011
     - 28
     - 28
     - 28
   * - ss_cold, 2
     - 1.19749
     - 1.19811
     - 0.208
     - 29
     - 30
     - 30
   * - ff_hot, 1
     - 1.19480
     - 1.19474
     - -0.020
     - 29
     - 28
     - 29
   * - ff_hot, 2
     - 1.19739
     - 1.19830
     - 0.302
     - 30
     - 30
     - 30

The model's offset is within 0.02 mV of the transistors on seed 1 and 0.21 to 0.30 mV high on seed 2 at every corner, so the difference is in the draw and not in the corner. The model leaves out the cascodes of the mirror, the tail and the second stage, and seed 2 is likely to draw more there. That reading was not checked by a run.

Files and commands
------------------

The model's equations are kept apart from the netlists and the ngspice runs that feed them.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - model/ldo_model.py
     - offset, trim search and noise shaping, and the command line of the three tasks
   * - model/loop.py
     - the small-signal equations of the loop: the nine node equations, the full network, the double injection, margins, poles and zeros, and the estimates of the regulator loop document
   * - model/loop_report.py
     - the loop task's own DC decks (the bias block alone, then the loop testbench's circuit) and its margin table
   * - model/spice.py
     - reading of subcircuits, the kit's files, ngspice runs with their error check, and the reading of logs and rawfiles
   * - model/released.sp, model/blocks.sp
     - the released deck and the block deck of the noise task
   * - model/sample.toml
     - the configuration of ``make model-sample``

.. list-table::
   :header-rows: 1

   * - Command
     - Run by
   * - ``python3 model/ldo_model.py noise``
     - the bench ``model`` of signoff/ldo.toml, and ``make trim-yield``
   * - ``python3 model/ldo_model.py sample``
     - model/sample.toml, through ``make model-sample``
   * - ``python3 model/ldo_model.py loop --out FOLDER [--bench NAME=FOLDER] [--sensitivity]``
     - hand runs for the regulator loop document, with the loop testbench's run folders as --bench

The noise and sample tasks run only as command benches, because they read the header, netlist and run folder that the sign-off tool gives them. The loop task reads the cells and the kit directly and runs at tt and 27 C only.
