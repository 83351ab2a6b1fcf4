load_step: 0.1 to 10 mA in 1 us with 100 pF, released state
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
iload vout 0 pwl(0 0.1m 5u 0.1m 6u 10m 15u 10m 16u 0.1m)
cload vout 0 100p
.nodeset v(vout)=1.2 v(xldo.fb)=0.4
.include released_nodeset.inc

.control
set wr_singlescale
set wr_vecnames
save all
.include released_seed.inc
op
let released_fb = v(xldo.fb)
let released_window = 0.005
.include released_check.inc
tran 2n 25u 0 10n
wrdata load_step_waveform.txt v(vout)
meas tran before avg v(vout) from=3u to=5u
meas tran lowest min v(vout) from=5u to=15u
meas tran highest max v(vout) from=15u to=25u
let undershoot_mv = (before - lowest)*1000
let overshoot_mv = (highest - before)*1000
print undershoot_mv overshoot_mv
.endc
.end
