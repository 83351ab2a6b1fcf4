.subckt ldo_equalise VIN VSS DA DB EQ_V EQ_VB

* bootstrapped equalising switch from drain A to drain B
* Drains A and B sit near one NMOS gate-source voltage (about 0.75 V at ss and -20 C), where the
* core's transmission gate has neither half on at VIN 1.5 V. While EQ_V is high the gate of xms
* rides one VIN above drain B, so it conducts at every corner and supply. While EQ_V is low
* cb is charged to VIN and the gate is held at VSS.
xms DA gate DB VSS sg13_hv_nmos w=2u l=0.45u $ the switch; small, since its channel charge lands on o1 when it opens
xcb top bottom cap_cmim w=12u l=12u $ about 0.2 pF, over ten times the gate node, so the gate reaches most of VIN above drain B
xcharge top gate VIN top sg13_hv_pmos w=1u l=0.4u $ charges cb to VIN while the gate is low; its well on top, which rises above VIN
xbottom bottom EQ_VB VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds the bottom plate at VSS while EQ_V is low
xtop gate EQ_VB top top sg13_hv_pmos w=2u l=0.4u $ puts the charged cb on the gate while EQ_V is high
xfollow bottom gate DB VSS sg13_hv_nmos w=1u l=0.45u $ lifts the bottom plate to drain B, so the gate follows it
xoff gate EQ_VB VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds the gate at VSS while EQ_V is low

* wire estimates
xwgate gate VSS cparasitic c=2f
xweq EQ_V VSS cparasitic c=5f
xweqb EQ_VB VSS cparasitic c=10f
.ends ldo_equalise
