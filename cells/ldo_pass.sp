.subckt ldo_pass VIN VSS PG O1 VOUT IBP EN_V RUN_V BOK_V READY_V READY_VB

* pass device
xmp VOUT PG VIN VIN sg13_hv_pmos w=2500u l=0.4u ng=250 $ 10 mA at 0.29 V drop with pg at 0.2 V, ss and 85 C

* feedforward sink
* The sink gate is cut from o1 while the pass is held off, so that the gate, most of o1's
* capacitance in the search state, does not divide the search's integration gain.
* Park the gate at vbs, near o1's level in regulation, once EN and bias_ok are high. The gate
* holds several times o1's charge, so at run it sets where o1 starts. Parked at VIN it lifted
* o1 to 0.91 V (release testbench, ss_cold, VIN 1.8 V), the second stage then held pg up against
* the release sink while the reference ramped, and the amplifier wound up. With EN or bias_ok low it stays at VIN, so
* xmf1 still holds VOUT down while the supply ramps.
xmf1 VOUT gf VSS VSS sg13_hv_nmos w=320u l=5u ng=16 $ 8x the second-stage input device, about 32 uA keeps the output pole above the crossover at 0.1 mA and 100 pF
xmfs gf go O1 VSS sg13_hv_nmos w=40u l=0.45u ng=4 $ on in regulation; four times wider moved the phase margin at 10 mA and 100 pF by 0.1 degree
xmfp gf go fp VIN sg13_hv_pmos w=2u l=0.45u $ parks the sink gate at VIN while held off
xmfpe fp EN_V VIN VIN sg13_hv_pmos w=2u l=0.45u $ with EN low
xmfpb fp BOK_V VIN VIN sg13_hv_pmos w=2u l=0.45u $ or with bias_ok low
xmfn gf nh fn1 VSS sg13_hv_nmos w=2u l=0.45u $ parks the sink gate at vbs while held off
xmfne fn1 EN_V fn2 VSS sg13_hv_nmos w=2u l=0.45u $ with EN high
xmfnb fn2 BOK_V vbs VSS sg13_hv_nmos w=2u l=0.45u $ and bias_ok high

* hold-off: pg at VIN unless en, run and bias_ok are all high
xna1 nh EN_V VIN VIN sg13_hv_pmos w=0.5u l=0.45u $ nand3 pull-ups, minimum size
xna2 nh RUN_V VIN VIN sg13_hv_pmos w=0.5u l=0.45u
xna3 nh BOK_V VIN VIN sg13_hv_pmos w=0.5u l=0.45u
xnb1 nh EN_V n1 VSS sg13_hv_nmos w=1u l=0.45u $ series stack, wider
xnb2 n1 RUN_V n2 VSS sg13_hv_nmos w=1u l=0.45u
xnb3 n2 BOK_V VSS VSS sg13_hv_nmos w=1u l=0.45u
xia go nh VIN VIN sg13_hv_pmos w=1u l=0.45u $ inverter to the hold-off gate
xib go nh VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xmh PG go VIN VIN sg13_hv_pmos w=10u l=0.45u $ holds pg within mV of VIN against the 10 uA second stage

* slew-rate enhancement
xmpdd IBP IBP VIN VIN sg13_hv_pmos w=4u l=4u $ diode for the 1 uA bias sink
xmpd vbs IBP VIN VIN sg13_hv_pmos w=4u l=4u $ 1 uA to the nmos reference
xmnd vbs vbs VSS VSS sg13_hv_nmos w=2u l=4u $ nmos reference
xmpg pgs IBP VIN VIN sg13_hv_pmos w=4u l=4u $ 1 uA to the common-gate bias
* Start-up: while the release sink runs (cut high) the source node is held at VSS and the common
* gate is off, so the release does not lift the source node through cs, which the 0.5 uA standing
* current would take many microseconds to pull back. As cut falls the common gate charges cs up
* to the working level and the linear copy passes that charge to pg 1:1; the class-B output,
* which would pass it eight times over, waits for READY. At READY the enhancer is at its working
* point and nothing steps. From READY on, READY alone keeps the enhancer on, so the released state
* does not hang on the slow cut node.
xmpge vsg cut pgs VIN sg13_hv_pmos w=1u l=0.45u $ on once the release sink has faded
xmpgr vsg READY_VB pgs VIN sg13_hv_pmos w=1u l=0.45u $ and on while ready, whatever cut does
xmgd vsg vsg VSS VSS sg13_hv_nmos w=1u l=4u $ about 0.8 V, one vgs above the source node
xmgo vsg cut go1 VSS sg13_hv_nmos w=1u l=0.45u $ holds the common gate off while the release sink runs
xmgr go1 READY_VB VSS VSS sg13_hv_nmos w=1u l=0.45u $ and before ready only
xms sp vsg srs VSS sg13_hv_nmos w=10u l=0.45u $ common gate, passes cs dvout/dt to the mirrors
xmsb srs vbs sx VSS sg13_hv_nmos w=1u l=4u $ 0.5 uA standing current
xmse sx RUN_V VSS VSS sg13_hv_nmos w=1u l=0.45u $ off before run
xmsc srs cut sc1 VSS sg13_hv_nmos w=1u l=0.45u $ minimum size, holds the source node near VSS while cs carries the ramp's current
xmscr sc1 READY_VB VSS VSS sg13_hv_nmos w=1u l=0.45u $ before ready only
xsd sp sp VIN VIN sg13_hv_pmos w=2u l=1u $ diode
* linear copy onto pg, a small-signal path that the loop's phase margin depends on
xsl sl sp VIN VIN sg13_hv_pmos w=2u l=1u $ 1:1 copy
xsld sl sl VSS VSS sg13_hv_nmos w=1u l=1u $ diode
xslo PG sl VSS VSS sg13_hv_nmos w=1u l=1u $ 1:1 onto pg
* Class-B copy: the offset sink takes 0.6 uA from the mirrored 0.5 uA standing current, so this
* mirror carries nothing at rest and adds eight times the excess only on a dip.
xsm sn sp VIN VIN sg13_hv_pmos w=2u l=1u $ 1:1 copy
xso sn vbs VSS VSS sg13_hv_nmos w=1.2u l=4u $ 0.6 uA offset, 1.2 times the standing current
xsn sn sn VSS VSS sg13_hv_nmos w=1u l=1u $ diode of the output mirror
xsnr sn READY_VB VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum size, holds the class-B output off until ready
xsg PG sn VSS VSS sg13_hv_nmos w=8u l=1u ng=8 $ eight times the excess, pulls pg down on a dip
* release sink: pulls pg down faster while the reference ramps, then hands over to the loop
* Fade the sink out 3 to 5 us after run, while the reference still ramps, rather than cut it at
* READY. The loop balances the sink's 12 uA with o1, and a cut at READY dipped VOUT by up to
* 110 mV just as READY rose (release testbench, ss_cold). A cut at a VOUT level came too early at
* VIN 1.5 V, and an rhigh delay came 2.5 times earlier at ff_hot than at ss_cold. The delay uses the ramp's own rppd and MIM
* devices, so it follows the ramp over the corners.
xmrs PG READY_VB rs0 VSS sg13_hv_nmos w=2u l=0.45u $ off once ready
xmrv rs0 cut rs1 VSS sg13_hv_nmos w=2u l=0.45u $ off once the delay has run out
xmrr rs1 RUN_V rs2 VSS sg13_hv_nmos w=2u l=0.45u $ off before run
xmrb rs2 vbs VSS VSS sg13_hv_nmos w=24u l=4u $ 12 uA, so VOUT can rise at 1.2 V/us against cm2 and the loop follows the ramp
* sink delay, 3 us
xrd1 RUN_V rd1 VSS rppd w=0.5u l=480u $ 250 kohm, as the ramp resistor
xrd2 rd1 rd VSS rppd w=0.5u l=480u $ 250 kohm
xcd1 rd VSS cap_cmim w=44.7u l=44.7u $ 3 pF
xcd2 rd VSS cap_cmim w=44.7u l=44.7u $ 3 pF
xcp cut rd VIN VIN sg13_hv_pmos w=1u l=2u $ long, the input passes its threshold slowly
xcn cut rd VSS VSS sg13_hv_nmos w=0.5u l=10u $ weak, so the sink fades over about 1 us
xcc cut VSS cap_cmim w=25.8u l=25.8u $ 1 pF

xcm2a PG VOUT cap_cmim w=63.2u l=63.2u $ inner miller around the pass device, two halves of 6 pF under the largest mim device, 9 pF left 40 deg at ss with fast passives
xcm2b PG VOUT cap_cmim w=63.2u l=63.2u
xcs VOUT srs cap_cmim w=63.2u l=63.2u $ cs, 6 pF, couples a vout dip into the common gate

xwpg PG VSS cparasitic c=50f
xwout VOUT VSS cparasitic c=100f
.ends ldo_pass
