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
* every node gets 1 gohm to ground, so nodes that float while the regulator is off still converge
.option rshunt=1e9
.param vdd=1.8 dvdd=1.2 code=32 iload=1m

* supplies and reference
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref_source 0 0.4
rref vref_source vref 1k

* released state, code held by the bench
ven en_s 0 {dvdd}
vrun run_s 0 {dvdd}
vready ready_s 0 {dvdd}
vlow low_s 0 0
vt5 t5_s 0 {dvdd*floor(code/32)}
vt4 t4_s 0 {dvdd*(floor(code/16)-2*floor(code/32))}
vt3 t3_s 0 {dvdd*(floor(code/8)-2*floor(code/16))}
vt2 t2_s 0 {dvdd*(floor(code/4)-2*floor(code/8))}
vt1 t1_s 0 {dvdd*(floor(code/2)-2*floor(code/4))}
vt0 t0_s 0 {dvdd*(code-2*floor(code/2))}
ren en_s en 1k
rrun run_s run 1k
rready ready_s ready 1k
rlow low_s low 1k
rt5 t5_s t5 1k
rt4 t4_s t4 1k
rt3 t3_s t3 1k
rt2 t2_s t2 1k
rt1 t1_s t1 1k
rt0 t0_s t0 1k

xldo vin 0 dvdd vout vref en run low low low low low ready t5 t4 t3 t2 t1 t0 dec bok ldo_analog
iload vout 0 {iload}
cdec dec 0 5f
cbok bok 0 5f
.nodeset v(vout)=1.2 v(xldo.fb)=0.4 v(xldo.da)=0.64 v(xldo.db)=0.68 v(xldo.pg)=1.1 v(xldo.xcore.cg)=0.12 v(xldo.xcore.d2)=0.97 v(xldo.xcore.gfv)=0.79

.control
optran 0 0 0 100n 100u 20u
save v(vout) @n.xldo.xdivider.xrf2.nr1[ibody]
foreach load 0.1m 0.3m 1m 3m 10m
  alter iload dc = $load
  op
end
let full_load_error_mv = abs(op5.vout - 1.2)*1000
let vout_error_mv = abs(op3.vout - 1.2)*1000
let divider_ua = abs(op3.@n.xldo.xdivider.xrf2.nr1[ibody])*1e6
let load_error_mv = abs(op1.vout - 1.2)*1000
foreach plot op2 op3 op4 op5
  let error_mv = abs({$plot}.vout - 1.2)*1000
  if error_mv > load_error_mv
    let load_error_mv = error_mv
  end
end
print full_load_error_mv load_error_mv vout_error_mv divider_ua
.endc
.end
