dc: output over load at the corner's supply, trim at mid-scale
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
save all @n.xldo.xdivider.xrf2b.nr1[ibody]
set released = ( )
foreach load 0.1m 0.3m 1m 3m 10m
  alterparam iload = $load
  reset
  .include released_seed.inc
  op
  set released = ( $released $curplot )
  let released_fb = v(xldo.fb)
  let released_window = 0.005
  .include released_check.inc
end

* loads in order 0.1, 0.3, 1, 3 and 10 mA
let load_error_mv = 0
let count = 0
foreach plot $released
  let count = count + 1
  let error_mv = abs({$plot}.vout - 1.2)*1000
  if error_mv > load_error_mv
    let load_error_mv = error_mv
  end
  if count = 3
    let vout_error_mv = error_mv
    let divider_ua = abs({$plot}.@n.xldo.xdivider.xrf2b.nr1[ibody])*1e6
  end
  if count = 5
    let full_load_error_mv = error_mv
  end
end
print full_load_error_mv load_error_mv vout_error_mv divider_ua
.endc
.end
