noise: integrated output noise in the released state at 1 mA
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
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
.param vdd=1.8 dvdd=1.2 code=32 iload=1m

* supplies and reference
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref_source 0 dc 0.4 ac 1
rref vref_source vref 1k noisy=0

.include released_drive.inc

xldo vin 0 dvdd vout vref en run low low low low low ready t5 t4 t3 t2 t1 t0 dec bok ldo_analog
iload vout 0 {iload}
cdec dec 0 5f
cbok bok 0 5f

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
noise v(vout) vref dec 20 10 100k
let vout_uvrms = onoise_total*1e6
print vout_uvrms
display
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
