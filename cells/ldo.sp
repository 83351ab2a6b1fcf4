.subckt ldo VIN VSS DVDD VOUT VREF EN CLK READY TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* trim logic on dvdd
xlogic DVDD VSS EN CLK bok_d dec_d en_d run_d cal_d eq_d strobe_d half_d preset_d ready_d
+ t5_d t4_d t3_d t2_d t1_d t0_d READY TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ldo_logic

* analog part
xanalog VIN VSS DVDD VOUT VREF en_d run_d cal_d eq_d strobe_d half_d preset_d ready_d
+ t5_d t4_d t3_d t2_d t1_d t0_d dec_d bok_d ldo_analog
.ends ldo

.subckt ldo_analog VIN VSS DVDD VOUT VREF
+ EN_D RUN_D CAL_D EQ_D STROBE_D HALF_D PRESET_D READY_D T5_D T4_D T3_D T2_D T1_D T0_D DEC_D BOK_D

* level shifters
xshift VIN VSS DVDD ibs
+ EN_D RUN_D CAL_D EQ_D STROBE_D HALF_D PRESET_D READY_D T5_D T4_D T3_D T2_D T1_D T0_D
+ en_v en_vb run_v run_vb cal_v cal_vb eq_v eq_vb strobe_v strobe_vb half_v half_vb preset_v preset_vb ready_v ready_vb
+ t5_v t5_vb t4_v t4_vb t3_v t3_vb t2_v t2_vb t1_v t1_vb t0_v t0_vb
+ dec_v bok_v DEC_D BOK_D ldo_shift

* regulator
xbias VIN VSS en_v en_vb ibc ibp ibs bok_v ldo_bias
xswitch VIN VSS VREF fb inp inn cal_v cal_vb run_v run_vb ready_v ready_vb ldo_switch
xcore VIN VSS ibc inp inn VOUT da db pg eq_v eq_vb preset_vb half_v half_vb
+ t5_v t5_vb t4_v t4_vb t3_v t3_vb t2_v t2_vb t1_v t1_vb t0_v t0_vb ldo_core
xpass VIN VSS pg da VOUT ibp en_v run_v bok_v ready_v ready_vb ldo_pass
xdivider VOUT fb VSS ldo_divider
xlatch VIN VSS da db strobe_v strobe_vb dec_v ldo_latch
xequalise VIN VSS da db eq_v eq_vb ldo_equalise
xdischarge VOUT VSS DVDD VIN RUN_D run_v ldo_discharge

* wire estimates
xwfb fb VSS cparasitic c=10f
* o1's route to the latch, the equaliser and xmfs adds to the capacitance that sets the search gain
xwda da VSS cparasitic c=25f
xwdb db VSS cparasitic c=15f
xwout VOUT VSS cparasitic c=200f
.ends ldo_analog
