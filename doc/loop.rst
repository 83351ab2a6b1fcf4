Regulator loop
==============

The regulator is a three-stage amplifier around the pass device, compensated by AC boosting and active feedback (ACB-AFFC) as described in "A capacitor-free CMOS LDO regulator with AC-boosting and active-feedback frequency compensation" (Zhou, Wang and Lai), Sections 3.1 and 3.2. This section gives the loop of this design, its small-signal equations for the sizes in the cells, and a comparison of the equations with the loop testbench.

How the loop works
------------------

The error amplifier compares INP (the reference) with INN (fb through the input switch). Its PMOS pair xm1 and xm2 feeds a cascoded NMOS mirror. The diode side (xmnb behind xmcb) sits on drain B, and the output side (xmna behind the common-gate device xmcg) drives o1 on drain A. The common-gate node cg, the source of xmcg, is a low-impedance node (1/gm of xmcg), and Ca (xca1 and xca2, 9 pF in all) couples VOUT into it. A rise of VOUT pushes current through Ca into cg, lowers the current of xmcg and so raises o1. This is the active-capacitive feedback path. Around the pass device it forms an inner loop that does not pass through the divider, and in the paper's terms xmcg is the feedback stage with transconductance g_mfa. The node o1 also carries xc1 (1.5 pF), the AC-boost capacitor Cm (xcm, 1 pF) and, through the switch xmfs, the 4.1 pF gate of the feedforward sink.

The second stage is xm10 into the diode xm12 (node d2), mirrored by xm13 onto the pass gate pg against the sink xm14. Its AC-boost path is xmfv, whose gate gfv is held at vbn1 through 2.4 Mohm of rhigh and is driven from o1 through Cm above about 64 kHz. Above that corner xmfv adds its transconductance to that of xm10 at d2. The pass device xmp (2.5 mm) has the Miller capacitor Cm2 (xcm2a and xcm2b, 12 pF) from pg to VOUT. The feedforward sink xmf1 takes its gate from o1, so it pulls VOUT down in phase with the pass path, and it holds a standing current of about 43 uA in the pass device at the lowest load.

The slew-rate enhancer senses VOUT through Cs (xcs, 6 pF) into the common-gate device xms. Its current is copied 1:1 onto pg through xsd, xsl, xsld and xslo. For small signals this linear copy is a second Miller path from VOUT to pg, buffered by xms, and unlike Cm2 it has no feedthrough to the output. The class-B copy (xsm, xso, xsn, xsg) carries nothing at rest and has no small-signal gain. The paper treats its enhancer as outside the frequency response, but in this design the linear copy sets a zero near the crossover of the inner loop.

The divider has RF1 = 2 RF2 (four and two units of 29.7 kohm rppd), so beta = RF2/(RF1 + RF2) = 1/3. CF1 across RF1 gives the zero z_f and the pole p_f of the paper's Eq. (1), and Cfb is the capacitance at fb. CF1 is 1 pF. The figures of this document and its model were made with CF1 at 0.1 pF, before the review of the third landing, and they were not made again since. With 1 pF the loop bench fits z_f and p_f near 1.4 and 3.2 MHz at tt and gives a worst phase margin of 57.06 degrees (ff_hot, -20 C) against 53.11 (copies of the loop bench, 2026-12-25). It is made up of the 10 fF wire estimate and the body capacitance of the rppd units, 16.1 fF at each end of each unit from the area and perimeter terms of the kit's rppd model. The 286 fF at INN sits on the amplifier side of the switch.

Two loops therefore close around the pass device. The outer loop runs from VOUT through the divider, the amplifier, the second stage and the pass device. The inner loop runs from VOUT through Ca, cg, o1, the second stage and the pass device. The loop testbench breaks the outer loop at fb and both loops together at VOUT, and it needs a margin at both breaks. A break at fb leaves the inner loop closed, so an unstable inner loop can show a good margin there.

Small-signal equations
----------------------

Voltages are small-signal node voltages, and each equation is the sum of the currents leaving a node. VIN, the bias lines (vcg, vbn1, vsg, vbs, IBC) and the logic levels are AC ground. The pair is taken with an ideal tail, so a signal v_in at INN gives Gm/2 into o1 from xm1 and takes Gm/2 less through the mirror from cg, with

.. math::

   G_m = \frac{2 g_{m1} g_{m2}}{g_{m1} + g_{m2}}, \qquad
   G_{cg} = g_{m,cg} + g_{mb,cg} + g_{ds,cg}, \qquad
   G_s = g_{m,s} + g_{mb,s} + g_{ds,s}.

The nodes of the loop are o1 (v_1), cg, gfv, d2, gf, pg, srs (v_s), VOUT (v_o) and fb:

.. math::

   (g_1 + g_{fs} + s C_1) v_1 + s C_m (v_1 - v_{fv}) - g_{fs} v_{gf} - G_{cg} v_{cg} - \tfrac{1}{2} G_m v_{in} = 0

   (G_{cg} + g_{ds,na} + s C_{cg}) v_{cg} - g_{ds,cg} v_1 + s C_a (v_{cg} - v_o) - \tfrac{1}{2} G_m v_{in} = 0

   (1/R_{fv} + s C_{fv}) v_{fv} + s C_m (v_{fv} - v_1) = 0

   (g_{m12} + g_{d2} + s C_{d2}) v_{d2} + g_{m10} v_1 + g_{mfv} v_{fv} = 0

   (g_{fs} + s C_{gf}) v_{gf} - g_{fs} v_1 = 0

   (g_{pg} + s C_{pg}) v_{pg} + g_{m13} v_{d2} + s C_{m2} (v_{pg} - v_o) - k_s G_s v_s = 0

   (G_s + g_{sb} + s C_{s,p}) v_s + s C_s (v_s - v_o) = 0

   (g_o + s C_o) v_o + g_{mp} v_{pg} + g_{mf1} v_{gf} + s C_{m2} (v_o - v_{pg}) + s C_s (v_o - v_s)
   + s C_a (v_o - v_{cg}) + (1/R_{F1} + s C_{F1}) (v_o - v_{fb}) = 0

   (1/R_{F2} + s C_{fb}) v_{fb} + (1/R_{F1} + s C_{F1}) (v_{fb} - v_o) = 0

Here g_1 holds the output conductances of xm1 and xmcg, g_fs is the on-conductance of xmfs (5.1 mS), g_sb is that of the enhancer's bias device xmsb, k_s is the gain of the enhancer's mirrors (1), C_gf is mostly the gate of xmf1, and g_o and C_o hold the pass device's output conductance, its drain junction, the load capacitance and the wire estimates. With the loop closed, v_in = v_fb. The divider alone gives the paper's Eq. (1):

.. math::

   \frac{v_{fb}}{v_o} = \beta \, \frac{1 + s/z_f}{1 + s/p_f}, \qquad
   z_f = \frac{1}{R_{F1} C_{F1}}, \qquad
   p_f = \frac{1}{(R_{F1} \parallel R_{F2}) (C_{F1} + C_{fb})}.

Pole and zero estimates
-----------------------

Above the dominant pole and below about 1 MHz the equations reduce to two integrators. The inner loop, broken at VOUT, sees the Ca path and the divider path add at o1, which integrates on C_o1. The pass stage, with its Miller capacitor and the enhancer's copy of Cs, is then a second integrator:

.. math::

   T_{in}(s) \approx
   \left[ \frac{s C_a G_{cg}}{G_{cg} + s C_a} + \beta G_m \right]
   \frac{1}{s C_{o1}} \;
   \frac{G_{2h} \, (1 + s/z_{ff})}{s \left( C_{m2} + \dfrac{C_s G_s}{G_s + s C_s} \right)},
   \qquad
   G_{2h} = \frac{g_{m13}}{g_{m12}} \left( g_{m10} + g_{mfv} \frac{C_m}{C_m + C_{fv}} \right),
   \qquad
   z_{ff} = \frac{g_{mp} \, G_{2h}}{(C_{m2} + C_s) \, g_{mf1}}.

C_o1 is the capacitance at o1 together with the sink gate (behind the low resistance of xmfs). Cm adds little to it above the boost corner, because gfv then follows o1. G_2h is the paper's high-frequency gain of the second stage with the AC-boost path. The feedforward sink reaches VOUT without the second integrator, because above the pass gate's pole the pass stage with its Miller capacitor leaves VOUT at about 1/gm_p. Its path therefore adds the left-half-plane zero z_ff. In the paper the same device (A_opf1, Section 3.2) forms the push-pull output with the pass device. Since gm_p grows with the load and gm_f1 does not, z_ff moves from 2.4 MHz at 0.1 mA to 44 MHz at 10 mA. Apart from it, the two integrators are rescued by three features. The first is the zero where the divider path equals the Ca path, near beta Gm/Ca. The second is the enhancer's zero G_s/Cs, at which its copy of Cs fades. The third is the Ca path's own pole G_cg/Ca, which is the paper's z_2 = g_mfa/C_a. In the paper that is a zero of the outer loop, and here it sits above the inner crossover, so it limits the lead instead. The mid-band crossover is close to

.. math::

   f_{in} \approx \frac{C_a}{C_{o1}} \, \frac{G_{2h}}{2 \pi \left( C_{m2} + C_s / \sqrt{1 + (f_{in} / f_s)^2} \right)},
   \qquad f_s = \frac{G_s}{2 \pi C_s}.

The outer loop, broken at fb, sees the inner loop closed. Where the inner loop gain is large, the current of Ca must cancel the amplifier current, so

.. math::

   T_{fb}(s) \approx \frac{\beta G_m}{s C_a} \, \frac{1 + s/z_f}{1 + s/p_f} \, \frac{T_{in}}{1 + T_{in}},
   \qquad f_{fb} \approx \frac{\beta G_m}{2 \pi C_a}.

This is the paper's single-pole behaviour (Eq. (2) to (4)), with the unity-gain frequency set by Gm and Ca. The inner loop's closing shows up as a pair of poles near 1.3 MHz. The remaining estimates are the output pole of the pass stage with its Miller capacitor, the right-half-plane zero of Cm2, the boost corner, and the poles of the amplifier mirror and of d2:

.. math::

   p_o = \frac{g_{mp} C_{m2}}{C_{pg} C_{m2} + C_{pg} C_o + C_{m2} C_o}, \quad
   z_{rhp} = \frac{g_{mp}}{C_{m2}}, \quad
   f_{b} = \frac{1}{2 \pi R_{fv} (C_m + C_{fv})}, \quad
   p_{m} = \frac{g_{m,nb}}{C_{db}}, \quad
   p_{d2} = \frac{g_{m12}}{C_{d2}}.

The values below are those of the operating point described in the next section, at tt, 27 C, VIN 1.8 V and mid-scale trim.

============================================  ===========  ===========  ===========
Quantity                                      0.1 mA       1 mA         10 mA
============================================  ===========  ===========  ===========
Gm (xm1, xm2 at 5.1 uA each)                  61.0 uS      61.0 uS      61.0 uS
G_cg (xmcg at 5.7 uA)                         103 uS       103 uS       103 uS
G_2h                                          37.6 uS      37.5 uS      37.2 uS
C_o1                                          6.66 pF      6.65 pF      6.65 pF
gm of xmp                                     3.33 mS      14.9 mS      60.2 mS
gm of xmf1                                    544 uS       542 uS       535 uS
f_fb = beta Gm / (2 pi Ca)                    0.358 MHz    0.358 MHz    0.358 MHz
f_in                                          0.511 MHz    0.510 MHz    0.506 MHz
G_cg / (2 pi Ca)                              1.80 MHz     1.80 MHz     1.80 MHz
f_s, enhancer zero                            0.431 MHz    0.431 MHz    0.431 MHz
z_ff / 2 pi, feedforward zero                 2.03 MHz     9.11 MHz     37.0 MHz
f_b, boost corner                             64 kHz       64 kHz       64 kHz
p_o / 2 pi with 100 pF                        4.20 MHz     17.9 MHz     69.6 MHz
z_rhp / 2 pi                                  44 MHz       197 MHz      798 MHz
p_m / 2 pi, amplifier mirror                  9.9 MHz      9.9 MHz      9.9 MHz
z_f / 2 pi and p_f / 2 pi                     13.2, 9.3    13.2, 9.3    13.2, 9.3
p_d2 / 2 pi                                   174 MHz      174 MHz      172 MHz
============================================  ===========  ===========  ===========

Without a load capacitor the output pole lies above 100 MHz at every load. Note that the sink gate is 4.1 pF of the 6.65 pF at o1, so the feedforward stage also lowers the inner crossover through its capacitance. The right-half-plane zero stays far above the crossovers because the feedforward sink keeps at least 150 uA in the pass device.

Model
-----

The loop model is model/loop.py. It holds the nine equations above, which the model bench uses to shape the noise of each block (Model of offset, trim residue and noise), and a full network on the same nodes with every device carried in full. In the full network each MOS device contributes its gm, gmb and gds and its complete charge matrix (the intrinsic capacitances with their transcapacitances, the overlap capacitances and the junctions), and the network also includes the tail node, the mirror nodes drain B and xb, the switches and the latch input devices on o1, and the divider as six rppd units with their body capacitance. Only the enhancer's mirrors are taken as ideal current copies, and the steering switches on drain A contribute only their capacitance. The loop is then broken at fb and at VOUT, with the double injection of measure/loop_margin.py (the model calls its loop_gain) and the same phase-margin interpolation. The poles and zeros that the model prints are those of the voltage transfer with the loop side driven by an ideal source and a copy of its load placed on the return node. Their margins agree with the double injection to within 0.5 degrees in every case.

The operating point is made of two DC solutions, both written and run by `python3 model/ldo_model.py loop --out build/work/loop/model`. The decks are in model/loop_report.py, and model/spice.py runs ngspice and reads its logs. The first is the bias block alone, with the diodes that its three sinks feed in the regulator and a nodeset that selects its working state. It gives 1.0078, 1.0024 and 0.9986 uA on IBC, IBP and IBS. The second is the loop testbench's circuit with the fourteen level shifters replaced by ideal VIN-level sources (through 1 kohm) in the released state at mid-scale trim, and the bias block replaced by ideal sinks of those three currents. Both are found by gmin stepping. With the bias block in place the whole deck does not converge by DC. In a hand run at tt and 27 C, gmin and source stepping failed and ngspice's transient fallback left gfv 116 mV above vbn1 and the enhancer's 6 pF node unsettled. The loop task therefore rejects a log in which ngspice fell back on a transient, and an operating point with VOUT more than 10 mV from 1.2 V or gfv more than 30 mV from vbn1. The run used here has VOUT at 1.1997 V and gfv 14 mV below vbn1 at every load. The loop task also breaks the nine equations at fb and at VOUT, with their values summed from the device values of the same deck, and prints their margins beside those of the full network. With CF1 at 1 pF, a run on 2026-12-25 gave the nine equations 72.0 to 74.4 degrees at fb and 59.8 to 73.4 degrees at VOUT, against 68.3 to 70.9 and 58.6 to 72.4 degrees in the full network, with crossovers about 3% and 10 to 11% higher. They leave out the mirror node, the tail node and the divider's body capacitance and give up to 3.7 degrees more margin, so the margins are taken from the full network only. The testbench runs in the table below take their operating point from the DC solution of the whole circuit, with the shifters and the bias block in place (Design review, R1). The sign-off run's margins are in the README's results table.

Model against testbench
-----------------------

Each entry is the phase margin in degrees and the crossover in MHz. The model column and every other model figure in this section were printed by the same full network when it stood in doc/loop_model.py, with the options that are now `python3 model/ldo_model.py loop --out build/work/loop/model --bench Schematic=build/work/loop/tt/spec --bench Extracted=build/work/loop/tt_ext/spec --sensitivity`. The testbench columns are from `signoff sim signoff/ldo.toml loop --corner tt --at temp=27 --schematic --out build/work/loop/tt -j 2` (schematic of every block, worst 55.16 degrees at 0.586 MHz) and the same command without --schematic into build/work/loop/tt_ext (extracted core, worst 54.69 degrees at 0.562 MHz), both on the commit that set Cm2 to 12 pF.

=====  ======  ======  =============  =============  =============
Break  Load    C       Model          Schematic      Extracted
=====  ======  ======  =============  =============  =============
fb     0.1 mA  0 pF    63.9 at 0.281  63.4 at 0.278  62.3 at 0.275
fb     0.1 mA  100 pF  63.0 at 0.286  62.5 at 0.282  61.4 at 0.280
fb     1 mA    0 pF    62.0 at 0.288  61.3 at 0.285  60.2 at 0.282
fb     1 mA    100 pF  61.7 at 0.289  61.1 at 0.286  60.0 at 0.283
fb     10 mA   0 pF    61.3 at 0.290  60.6 at 0.287  59.5 at 0.284
fb     10 mA   100 pF  61.2 at 0.290  60.6 at 0.287  59.4 at 0.284
VOUT   0.1 mA  0 pF    68.4 at 0.618  68.0 at 0.606  67.1 at 0.579
VOUT   0.1 mA  100 pF  62.0 at 0.627  61.6 at 0.615  61.1 at 0.588
VOUT   1 mA    0 pF    58.6 at 0.604  58.1 at 0.592  57.6 at 0.567
VOUT   1 mA    100 pF  57.2 at 0.607  56.7 at 0.594  56.2 at 0.570
VOUT   10 mA   0 pF    56.0 at 0.599  55.5 at 0.586  55.0 at 0.562
VOUT   10 mA   100 pF  55.6 at 0.599  55.2 at 0.586  54.7 at 0.562
=====  ======  ======  =============  =============  =============

The model and the schematic testbench agree to within 0.7 degrees and 2.2% in crossover. The model is higher in every case, by 0.5 to 0.7 degrees at fb and 0.4 to 0.5 degrees at VOUT, and its crossover is 1.0 to 2.2% higher. Both have a single unity crossing in every case. Its known omissions all take phase:

- The enhancer's mirror nodes (sp, sl and sn) are ideal copies in the model. Node sp has 6 uS of diode against the gates of three 2/1 um devices and the drain of xms, a pole of some tens of MHz in the linear path onto pg, which is part of both loops.
- The bias lines are AC ground. The cascode gate vcg hangs on a weak 0.3/6 um diode and carries the gate-source capacitance of xmcg and xmcb, and vbn1 carries the gate of xm14 and the rhigh string.
- The input switch xsf (about 1 kohm) is a short in the model, and the body capacitance of the rhigh segments and the 55 mohm series resistance of each MIM capacitor are left out.
- The operating points differ slightly: the model's comes from a DC solution with ideal logic levels and bias currents, the testbench's from its power-up transient.

The estimates of the previous section explain the shape of both loop gains but not the last few degrees. The outer crossover (0.28 to 0.29 MHz) lies below beta Gm/(2 pi Ca) = 0.358 MHz because the model's loop gain broken at VOUT is only 2.6 there, so T_in/(1 + T_in) is not yet 1, and because the enhancer pole at 0.29 to 0.30 MHz, which turns into a zero at 0.43 MHz, lowers the magnitude. The inner crossover (0.60 to 0.63 MHz) lies above f_in (0.51 MHz) because the divider path and the Ca path add with some lead and the Ca pole at 1.8 MHz only begins to act. The 100 pF load costs most at 0.1 mA, where the output pole comes down to 4.1 to 4.5 MHz (4.20 MHz estimated) and the VOUT-break margin falls from 68.4 to 62.0 degrees in the model (68.0 to 61.6 in the testbench). Without a load capacitor the VOUT-break margin still falls with the load (68.4, 58.6 and 56.0 degrees in the model), and the feedforward zero is the reason. With the transconductance of xmf1 removed, the model gives 54.3, 55.3 and 55.1 degrees at 0.1, 1 and 10 mA. At 0.1 mA z_ff lies at 2.0 MHz and adds about 14 degrees at the crossover, while at 10 mA it lies at 37 MHz and adds less than one. The least margin of the design is therefore at full load, 55.2 degrees in the schematic testbench at 10 mA and 100 pF, where the inner loop has only the divider, enhancer and boost zeros to recover phase.

The extracted core gives 1.1 to 1.2 degrees less than the schematic at fb and 0.5 to 0.9 degrees less at VOUT, with crossovers about 1% and 4% lower. In the drawn core the pair and the mirror are separate single-finger instances with drawn junction areas (pre_layout=0), and 0.13 and 0.15 pF of wiring sit on drains A and B. These differences were not analysed further, and the model describes the schematic only.

The poles and zeros the model finds (in MHz, at 1 mA with no load capacitor) are listed below. A pair is given by its magnitude and q.

=============  ======================================================  =======================================================
Break          Poles                                                   Zeros
=============  ======================================================  =======================================================
fb             5.0e-8 (dominant), 0.0551 (boost), 0.299 (enhancer),    0.0575 (boost), 0.433 (enhancer), 4.51 (q 0.56, Ca path),
               1.32 (q 0.58, inner loop), 8.57 (p_f), 12.2 (mirror)    17.6 (z_f with the divider's body capacitance)
VOUT           4.7e-6, 0.0042 (o1), 0.0744 (boost), 0.657              0.0575 (boost), 0.337 (divider and Ca paths),
               (enhancer), 1.80 and 1.84 (Ca path), 10.8 and 13        0.433 (enhancer), 1.82 (Ca path), 10.6 and 13.3
               (mirror, divider)                                       (mirror, divider), 11.7 (z_ff)
=============  ======================================================  =======================================================

The labels come from the --sensitivity option of the loop task, which raises one capacitance or transconductance at a time by 20% and prints the roots that move. The 11.7 MHz zero at the VOUT break moves with the transconductances of the second stage, the pass device and xmf1, and it is z_ff (9.11 MHz estimated). The 1.80 to 1.84 MHz pole and zero at the VOUT break are the Ca path and the copy of its load, and they nearly cancel. The boost corner is a doublet in both loops, so Cm raises G_2h above 64 kHz without costing phase. No case shows a stability fault: every margin is above 54 degrees and no case has a second unity crossing.
