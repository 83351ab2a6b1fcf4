supply_ramp: VIN and DVDD rise together with EN low, output off
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ldo.sp
.include ../cells/ldo_bias.sp
.include ../cells/ldo_shift.sp
.include ../cells/ldo_switch.sp
.include ../cells/ldo_core.sp
.include ../cells/ldo_pass.sp
.include ../cells/ldo_divider.sp
.include ../cells/ldo_latch.sp
.include ../cells/ldo_equalise.sp
.include ../cells/ldo_discharge.sp
* 1 Tohm from every node, so nodes that float while the regulator is off still converge: without
* it the run at tt, VIN 2.0 V and 100 pF stopped with 'timestep too small' at 0.22 us, and the
* five other tt runs gave the same figures to the printed digits with and without it (2026-12-26)
.option rshunt=1e12
.param vdd=1.8 dvdd=1.2 iload=0.1m cload=1f ramp=0.5u
.csparam tstop={ramp+2.5u}

* supplies rise from 0 V as in the enable deck, so the run starts without an operating point (uic)
vin vin 0 pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {ramp} {dvdd})
vref vref_source 0 0.4
rref vref_source vref 1k

* logic held in reset
* With EN low the logic is in reset and its buffers hold every output low except trim bit 5,
* which resets high and follows DVDD. Those levels through 1 kohm stand in for the logic, so
* the deck leaves it out.
vlow low 0 0
ren low en_d 1k
rrun low run_d 1k
rcal low cal_d 1k
req low eq_d 1k
rstrobe low strobe_d 1k
rhalf low half_d 1k
rpreset low preset_d 1k
rready low ready_d 1k
rt5 dvdd t5_d 1k
rt4 low t4_d 1k
rt3 low t3_d 1k
rt2 low t2_d 1k
rt1 low t1_d 1k
rt0 low t0_d 1k

xana vin 0 dvdd vout vref en_d run_d cal_d eq_d strobe_d half_d preset_d ready_d
+ t5_d t4_d t3_d t2_d t1_d t0_d dec_d bok_d ldo_analog
cdec dec_d 0 5f
cbok bok_d 0 5f

* load
vload vout load 0
rload load 0 {1.2/iload}
cload vout 0 {cload}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(xana.pg)
tran 1n $&tstop 0 10n uic
meas tran vout_peak max v(vout) from=0 to=$&tstop
let vout_max_mv = vout_peak*1000
print vout_max_mv
.endc
.end
