psrr: supply rejection at 10 mA for trim codes 0, 32 and 63, and at 0.1 mA for code 32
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
.param vdd=1.8 dvdd=1.2 code=32 iload=10m

* supplies and reference
vin vin 0 dc {vdd} ac 1
vdvdd dvdd 0 {dvdd}
vref vref_source 0 0.4
rref vref_source vref 1k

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
set rejection_plots = ( )
foreach code 0 32 63
  alterparam code=$code
  reset
  .include released_seed.inc
  op
  let released_fb = v(xldo.fb)
  let released_window = 0.04
  .include released_check.inc
  ac dec 10 10 10meg
  wrdata psrr_code{$code}.txt v(vout) v(vin)
  meas ac rejection_code{$code}_db find vdb(vout) at=10k
  let rejection_db = rejection_code{$code}_db
  set rejection_plots = ( $rejection_plots $curplot )
end
let worst = -1000
foreach plot $rejection_plots
  let rejection_here = {$plot}.rejection_db
  if rejection_here > worst
    let worst = rejection_here
  end
end
let psrr_10k_db = -worst
print psrr_10k_db

* lightest load at mid-scale, for the datasheet only
alterparam code=32
alterparam iload=0.1m
reset
.include released_seed.inc
op
let released_fb = v(xldo.fb)
let released_window = 0.04
.include released_check.inc
ac dec 10 10 10meg
wrdata psrr_light.txt v(vout) v(vin)
meas ac light_10k_db find vdb(vout) at=10k
let psrr_light_10k_db = -light_10k_db
print psrr_light_10k_db
.endc
.end
