core_trim: trim dac span of the core alone, referred to the amplifier input
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ldo_core.sp
.include ../cells/ldo_bias.sp
.param vdd=1.8 code=32

* supply, and the regulator's own bias block as the source of ibc
vin vin 0 {vdd}
ven en_s 0 {vdd}
ven_b en_b_s 0 0
ren en_s en 1k
ren_b en_b_s en_b 1k
xbias vin 0 en en_b ibc ibp ibs bok ldo_bias
rpass ibp vin 100k
rshift ibs vin 100k
cbok bok 0 5f

* reference through the switch resistance, offset swept on the feedback side
vref ref 0 0.4
voffset ref_n ref 0
rinp ref inp 1k
rinn ref_n inn 1k
vout vout_s 0 1.2
rout vout_s vout 1k

* code lines as the level shifters drive them, half step neutral on B, equaliser and preset off
vt5 t5_s 0 {vdd*floor(code/32)}
vt4 t4_s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3_s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0_s 0 {vdd*(code-2*floor(code/2))}
vt5b t5b_s 0 {vdd*(1-floor(code/32))}
vt4b t4b_s 0 {vdd*(1-floor(code/16)+2*floor(code/32))}
vt3b t3b_s 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vt2b t2b_s 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vt1b t1b_s 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vt0b t0b_s 0 {vdd*(1-code+2*floor(code/2))}
vlow low_s 0 0
vhigh high_s 0 {vdd}
rt5 t5_s t5 1k
rt4 t4_s t4 1k
rt3 t3_s t3 1k
rt2 t2_s t2 1k
rt1 t1_s t1 1k
rt0 t0_s t0 1k
rt5b t5b_s t5b 1k
rt4b t4b_s t4b 1k
rt3b t3b_s t3b 1k
rt2b t2b_s t2b 1k
rt1b t1b_s t1b 1k
rt0b t0b_s t0b 1k
rhalf low_s half 1k
rhalfb high_s halfb 1k
req low_s eq 1k
reqb high_s eqb 1k
rpreb high_s preb 1k

xcore vin 0 ibc inp inn vout da db pg eq eqb preb half halfb
+ t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b ldo_core

* next stages: latch inputs on both drains, feedforward device on A, pass device on pg
xlatch_na 0 da 0 0 sg13_hv_nmos w=2u l=1u
xlatch_nb 0 db 0 0 sg13_hv_nmos w=2u l=1u
xlatch_pa vin da vin vin sg13_hv_pmos w=2u l=2u
xlatch_pb vin db vin vin sg13_hv_pmos w=2u l=2u
xfeed 0 da 0 0 sg13_hv_nmos w=320u l=5u ng=16
xpass vin pg vin vin sg13_hv_pmos w=2500u l=0.4u ng=250

.nodeset v(da)=0.6 v(db)=0.6 v(xcore.cg)=0.12 v(xcore.d2)=1.0 v(pg)=0.9

.control
save v(da) v(db) v(xcore.tail) v(ibc) v(vin)
foreach code 0 31 32 63
  alterparam code=$code
  reset
  dc voffset -60m 60m 0.25m
  meas dc null_v when v(da)=v(db)
  let null_mv = null_v*1000
  meas dc tail_at find v(xcore.tail) when v(da)=v(db)
  meas dc ibc_at find v(ibc) when v(da)=v(db)
  meas dc da_at find v(da) when v(da)=v(db)
  meas dc vin_at find v(vin) when v(da)=v(db)
end
let middle_mv = (dc2.null_mv + dc3.null_mv)/2
let low_side = abs(dc1.null_mv - middle_mv)
let high_side = abs(dc4.null_mv - middle_mv)
let range_mv = low_side
if high_side < low_side
  let range_mv = high_side
end
let lsb_mv = abs(dc4.null_mv - dc1.null_mv)/63

* bias on, pair on and the drains inside the mirror's range at each null
let state_ok = 1
foreach plot dc1 dc2 dc3 dc4
  let tail_v = {$plot}.tail_at
  let da_v = {$plot}.da_at
  let bias_headroom = {$plot}.vin_at - {$plot}.ibc_at
  if bias_headroom < 0.4
    let state_ok = 0
  end
  if tail_v - 0.4 < 0.3
    let state_ok = 0
  end
  if da_v < 0.2
    let state_ok = 0
  end
  if da_v > tail_v - 0.1
    let state_ok = 0
  end
end
if state_ok < 1
  echo "core_trim: the pair or the mirror is not in its working state at a null"
  let range_mv = 0
end
let da_null_v = dc3.da_at
let tail_null_v = dc3.tail_at
print range_mv lsb_mv low_side high_side middle_mv da_null_v tail_null_v state_ok
.endc
.end
