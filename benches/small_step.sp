small_step: a 0.5 mA step at 10 mA with no load capacitance must settle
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
* 1 Tohm from every node: 1 Gohm held the gate behind the 2 Mohm string of the second stage 14 mV low
.option rshunt=1e12
.param vdd=1.8 dvdd=1.2

* supplies and reference
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref_source 0 0.4
rref vref_source vref 1k

* released state, trim at mid-scale
vhigh high_s 0 {dvdd}
vlow low_s 0 0
rhigh high_s high 1k
rlow low_s low 1k

xldo vin 0 dvdd vout vref high high low low low low low high high low low low low low dec bok ldo_analog
cdec dec 0 5f
cbok bok 0 5f

* load
iload vout 0 pwl(0 10m 5u 10m 5.01u 10.5m)
.nodeset v(vout)=1.2 v(xldo.fb)=0.4
.include released_nodeset.inc

.control
save all
.include released_seed.inc
op
let released_fb = v(xldo.fb)
let released_window = 0.005
.include released_check.inc
tran 1n 10u 0 5n
meas tran settled_peak max v(vout) from=9u to=10u
meas tran settled_valley min v(vout) from=9u to=10u
meas tran step_dip min v(vout) from=5u to=6u
let ring_mv = (settled_peak - settled_valley)*1000
print ring_mv
.endc
.end
