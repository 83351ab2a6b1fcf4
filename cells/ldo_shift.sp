.subckt ldo_shift VIN VSS DVDD IBS
+ EN_D RUN_D CAL_D EQ_D STROBE_D HALF_D PRESET_D READY_D T5_D T4_D T3_D T2_D T1_D T0_D
+ EN_V EN_VB RUN_V RUN_VB CAL_V CAL_VB EQ_V EQ_VB STROBE_V STROBE_VB HALF_V HALF_VB PRESET_V PRESET_VB READY_V READY_VB
+ T5_V T5_VB T4_V T4_VB T3_V T3_VB T2_V T2_VB T1_V T1_VB T0_V T0_VB
+ DEC_V BOK_V DEC_D BOK_D

* dvdd detector
xdp DN VSS VIN VIN sg13_hv_pmos w=0.3u l=20u $ 0.3 uA pull-up, the only standing current of the bank
xdn DN DVDD VSS VSS sg13_hv_nmos w=0.5u l=3u $ long, trips between 0.55 and 0.85 V of DVDD over corners
* Tie DN and DNS to VIN and DOK to VSS through capacitors. While VIN ramps from 0 without DVDD the
* pull-ups have no headroom yet; without the capacitors VB trailed VIN up to about 1 V on a 1 us ramp.
xdc DN VIN cap_cmim w=4u l=4u $ 24 fF, several times the gate load of DN
xop DOK DN VIN VIN sg13_hv_pmos w=2u l=0.4u $ drives the 14 nand gates
xon DOK DN VSS VSS sg13_hv_nmos w=1u l=0.45u $ half of xop in width, pmos is 4x weaker
xoc DOK VSS cap_cmim w=4u l=4u $ 24 fF, as xdc
xsp DNS DOK VIN VIN sg13_hv_pmos w=2u l=0.4u $ drives the 14 nor gates and latch clamps
xsn DNS DOK VSS VSS sg13_hv_nmos w=1u l=0.45u $ as xon
xsc DNS VIN cap_cmim w=4u l=4u $ 24 fF, as xdc

* bias termination
xib IBS IBS VIN VIN sg13_hv_pmos w=2u l=4u $ diode load for the 1 uA sink

* up
xen EN_D EN_V EN_VB VIN VSS DVDD DOK DNS ldo_shift_up
xrun RUN_D RUN_V RUN_VB VIN VSS DVDD DOK DNS ldo_shift_up
xcal CAL_D CAL_V CAL_VB VIN VSS DVDD DOK DNS ldo_shift_up
xeq EQ_D EQ_V EQ_VB VIN VSS DVDD DOK DNS ldo_shift_up
xstrobe STROBE_D STROBE_V STROBE_VB VIN VSS DVDD DOK DNS ldo_shift_up
xhalf HALF_D HALF_V HALF_VB VIN VSS DVDD DOK DNS ldo_shift_up
xpreset PRESET_D PRESET_V PRESET_VB VIN VSS DVDD DOK DNS ldo_shift_up
xready READY_D READY_V READY_VB VIN VSS DVDD DOK DNS ldo_shift_up
xt5 T5_D T5_V T5_VB VIN VSS DVDD DOK DNS ldo_shift_up
xt4 T4_D T4_V T4_VB VIN VSS DVDD DOK DNS ldo_shift_up
xt3 T3_D T3_V T3_VB VIN VSS DVDD DOK DNS ldo_shift_up
xt2 T2_D T2_V T2_VB VIN VSS DVDD DOK DNS ldo_shift_up
xt1 T1_D T1_V T1_VB VIN VSS DVDD DOK DNS ldo_shift_up
xt0 T0_D T0_V T0_VB VIN VSS DVDD DOK DNS ldo_shift_up

* down
xdec DEC_V DEC_D VSS DVDD DNS ldo_shift_down
xbok BOK_V BOK_D VSS DVDD DNS ldo_shift_down

* clamp lines across the bank
xwdok DOK VSS cparasitic c=20f
xwdns DNS VSS cparasitic c=20f
.ends ldo_shift

.subckt ldo_shift_up D V VB VIN VSS DVDD DOK DNS

* input buffer on dvdd
xip1 IB D DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ near minimum, a light load on the logic buffer
xin1 IB D VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ half of xip1 for a mid-rail trip
xip2 I IB DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ as xip1, drives one hv gate
xin2 I IB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as xin1

* cross-coupled pair
xna A I VSS VSS sg13_hv_nmos w=2u l=0.45u $ writes the pair from about 0.9 V of gate at ss_cold and VIN 2.0 V
xnb B IB VSS VSS sg13_hv_nmos w=2u l=0.45u $ as xna
xpa A B VIN VIN sg13_hv_pmos w=0.5u l=0.8u $ long, at l=0.4u the operating point failed at ss_cold and VIN 2.0 V
xpb B A VIN VIN sg13_hv_pmos w=0.5u l=0.8u $ as xpa
xnc B DNS VSS VSS sg13_hv_nmos w=1u l=0.45u $ parks the pair at V low without DVDD, twice xpb in width

* V = nor(A, DNS)
xvp1 VM A VIN VIN sg13_hv_pmos w=2u l=0.4u $ series pair, 150 fF rises in 7.3 ns at ss_cold
xvp2 V DNS VM VIN sg13_hv_pmos w=2u l=0.4u $ as xvp1
xvn1 V A VSS VSS sg13_hv_nmos w=1u l=0.45u $ half of xvp1, nmos is 4x stronger
xvn2 V DNS VSS VSS sg13_hv_nmos w=1u l=0.45u $ clamp, as xvn1

* VB = nand(B, DOK)
xbp1 VB B VIN VIN sg13_hv_pmos w=1u l=0.4u $ 150 fF rises in 7.1 ns at ss_cold
xbp2 VB DOK VIN VIN sg13_hv_pmos w=1u l=0.4u $ clamp, as xbp1
xbn1 VB B BM VSS sg13_hv_nmos w=2u l=0.45u $ series pair, twice the width of a single nmos
xbn2 BM DOK VSS VSS sg13_hv_nmos w=2u l=0.45u $ as xbn1
.ends ldo_shift_up

.subckt ldo_shift_down V D VSS DVDD DNS

* The first gate is thick oxide, so that VIN never reaches a thin gate.
xhp M V DVDD DVDD sg13_hv_pmos w=2u l=0.4u $ only 1.08 V of gate drive at ss_cold
xhn M V VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ full VIN drive
xlp D M DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ drives one standard-cell input
xln D M VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as xlp
* Without DVDD, xlp leaves D floating at its threshold, about 0.2 V; pull it to VSS.
xlz D DNS VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum, only holds a floating node
.ends ldo_shift_down
