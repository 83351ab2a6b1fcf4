.subckt ldo_core VIN VSS IBC INP INN VOUT DA DB PG EQ_V EQ_VB PRESET_VB HALF_V HALF_VB
+ T5_V T5_VB T4_V T4_VB T3_V T3_VB T2_V T2_VB T1_V T1_VB T0_V T0_VB

* bias
xmpb IBC IBC VIN VIN sg13_hv_pmos w=20u l=4u ng=2 $ 1 uA diode, 50 nA per um of width at l = 4 um
xmpn vbn1 IBC VIN VIN sg13_hv_pmos w=20u l=4u ng=2 $ 1 uA into the nmos diode
xmnd vbn1 vbn1 VSS VSS sg13_hv_nmos w=2u l=4u $ nmos reference for the second stage sink
xmpc vcg IBC VIN VIN sg13_hv_pmos w=10u l=4u $ 0.5 uA for the cascode gate
xmnc vcg vcg VSS VSS sg13_hv_nmos w=0.3u l=6u $ weak diode, leaves the mirror 0.24 to 0.29 V of vds against 0.14 to 0.17 V of vdsat

* input pair and tail
xmtail tail IBC VIN VIN sg13_hv_pmos w=200u l=4u ng=20 $ 10 uA, weak inversion keeps vds,sat near 0.1 V
xm1 DA INP tail tail sg13_hv_pmos w=40u l=2u ng=4 $ reference side, 80 um2 for flicker, gm held down for the outer crossover, bulk on source
xm2 DB INN tail tail sg13_hv_pmos w=40u l=2u ng=4 $ feedback side, same area, gate kept small for cfb

* mirror load with common-gate node for ca
xmcb DB vcg xb VSS sg13_hv_nmos w=10u l=1u $ matches the common-gate device, equal vds below
xmnb xb DB VSS VSS sg13_hv_nmos w=40u l=5u ng=4 $ mirror diode through the cascode, 200 um2 for flicker
xmcg DA vcg cg VSS sg13_hv_nmos w=10u l=1u $ common-gate device, gm sets the ca zero
xmna cg DB VSS VSS sg13_hv_nmos w=40u l=5u ng=4 $ mirror output

* active-capacitive feedback
* bottom plates on VOUT, where their parasitic is lost in the load
xca1 cg VOUT cap_cmim w=54.8u l=54.8u $ ca, two halves of 4.5 pF, each under the largest mim device
xca2 cg VOUT cap_cmim w=54.8u l=54.8u

* trim dac, offset binary steering
* Every weight is built from one 0.75/18 um finger of 9 nA (half a unit), so the half step and the
* binary ratios do not depend on narrow-width effects.
xmu5 s5 IBC VIN VIN sg13_hv_pmos w=48u l=18u ng=64 $ 32 units
xma5 DA T5_VB s5 VIN sg13_hv_pmos w=2u l=0.45u $ steering switch, kept small against drain loading
xmb5 DB T5_V s5 VIN sg13_hv_pmos w=2u l=0.45u
xmu4 s4 IBC VIN VIN sg13_hv_pmos w=24u l=18u ng=32 $ 16 units
xma4 DA T4_VB s4 VIN sg13_hv_pmos w=1u l=0.45u
xmb4 DB T4_V s4 VIN sg13_hv_pmos w=1u l=0.45u
xmu3 s3 IBC VIN VIN sg13_hv_pmos w=12u l=18u ng=16 $ 8 units
xma3 DA T3_VB s3 VIN sg13_hv_pmos w=0.5u l=0.45u
xmb3 DB T3_V s3 VIN sg13_hv_pmos w=0.5u l=0.45u
xmu2 s2 IBC VIN VIN sg13_hv_pmos w=6u l=18u ng=8 $ 4 units
xma2 DA T2_VB s2 VIN sg13_hv_pmos w=0.5u l=0.45u
xmb2 DB T2_V s2 VIN sg13_hv_pmos w=0.5u l=0.45u
xmu1 s1 IBC VIN VIN sg13_hv_pmos w=3u l=18u ng=4 $ 2 units
xma1 DA T1_VB s1 VIN sg13_hv_pmos w=0.5u l=0.45u
xmb1 DB T1_V s1 VIN sg13_hv_pmos w=0.5u l=0.45u
xmu0 s0 IBC VIN VIN sg13_hv_pmos w=1.5u l=18u ng=2 $ 1 unit, 18 nA at tt
xma0 DA T0_VB s0 VIN sg13_hv_pmos w=0.5u l=0.45u
xmb0 DB T0_V s0 VIN sg13_hv_pmos w=0.5u l=0.45u

* half-step cell, two half units: one fixed on A, one moved from B to A after the search
xmh1 DA IBC VIN VIN sg13_hv_pmos w=0.75u l=18u $ one finger, always on A
xmh2 sh IBC VIN VIN sg13_hv_pmos w=0.75u l=18u $ one finger, neutral on B during the search
xmha DA HALF_VB sh VIN sg13_hv_pmos w=0.5u l=0.45u
xmhb DB HALF_V sh VIN sg13_hv_pmos w=0.5u l=0.45u

* equalise and preset
* Drains A and B sit near one vgs, where at ss, -20 C and VIN 1.5 V neither half of this gate is on
* (about 0.5 Mohm with both drains at 0.75 V); it pulls o1 in from far off, and the bootstrapped
* switch of ldo_equalise holds the drains together near their level.
xmeqn DA EQ_V DB VSS sg13_hv_nmos w=10u l=0.45u $ transmission gate, brings 1.5 pF in from the rail within the half cycle at ss, 1.5 V
xmeqp DA EQ_VB DB VIN sg13_hv_pmos w=10u l=0.4u
xmpre DA PRESET_VB VIN VIN sg13_hv_pmos w=2u l=0.45u $ lifts o1 to the pass-off side before release

* second stage, dc path
xm10 d2 DA VSS VSS sg13_hv_nmos w=40u l=5u ng=4 $ same density as the mirror, so o1 rests at the drain B level
xm12 d2 d2 VIN VIN sg13_hv_pmos w=10u l=1u $ mirror diode
xm13 PG d2 VIN VIN sg13_hv_pmos w=5u l=1u $ 1:2, a faster pg pole raised the inner-loop crossover into the output pole
xm14 PG vbn1 VSS VSS sg13_hv_nmos w=5u l=4u $ 2.5 uA sink at tt (1.9 uA at ss and -20 C), pulls pg to 0.2 V at full load

* ac-boost path through cm
xcm DA gfv cap_cmim w=26u l=26u $ cm, 1 pF
xmfv d2 gfv VSS VSS sg13_hv_nmos w=2u l=4u $ 1 uA at tt (0.6 uA at ss and -20 C), small beside the pg sink so pg can still reach 0.2 V
* 2.4 mohm to the nmos reference, corner about 64 khz with cm. A pseudo-resistor held the gate
* at its power-down level for milliseconds after each enable.
xrfv1 vbn1 rf1 VSS rhigh w=0.5u l=184u $ four segments of 596 kohm at tt (effective width 0.42 um)
xrfv2 rf1 rf2 VSS rhigh w=0.5u l=184u
xrfv3 rf2 rf3 VSS rhigh w=0.5u l=184u
xrfv4 rf3 gfv VSS rhigh w=0.5u l=184u

xc1 DA VSS cap_cmim w=31.6u l=31.6u $ 1.5 pF at o1, lowers the gain of the inner ca loop
.ends ldo_core
