trim_dac: span and step of the trim dac referred to the amplifier input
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
* 0.1 Tohm from every node: with 1 Tohm code 1 found no operating point at ss_cold and -20 C,
* and at tt 0.1 Tohm moved the span by 0.01 mV and each step by under 0.002 LSB
.option rshunt=1e11
.param vdd=1.8 dvdd=1.2 code=32 half=0 iload=1m

* supplies and reference
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref_source 0 0.4
rref vref_source vref 1k

.include released_drive.inc
vhalf half_s 0 {dvdd*half}
rhalf half_s half 1k

xldo vin 0 dvdd vout vref en run low low low half low ready t5 t4 t3 t2 t1 t0 dec bok ldo_analog
iload vout 0 {iload}
cdec dec 0 5f
cbok bok 0 5f

.nodeset v(vout)=1.2 v(xldo.fb)=0.4
.include released_nodeset.inc

.control
set wr_singlescale
set wr_vecnames
save all
set released = ( )
foreach code 0 1 31 32 63 32
  alterparam code = $code
  if $#released = 5
    alterparam half = 1
  end
  reset
  .include released_seed.inc
  op
  set released = ( $released $curplot )
  wrdata trim_point{$#released}.txt v(vout) v(xldo.fb) v(en) v(half) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
  let fb_mv = v(xldo.fb)*1000

  * the released state, with fb and VOUT given room for the trim span; an Error line voids the run
  let gate_offset = abs(v(xldo.xcore.gfv) - v(xldo.xcore.vbn1))
  let bias_margin = v(xldo.bok_v) - 0.9*v(vin)
  let parked = v(xldo.xshift.dns)
  let hold_margin = v(xldo.xpass.go) - 0.9*v(vin)
  let gate_gap = v(vin) - v(xldo.pg)
  let output_gap = abs(v(vout) - 1.2)
  if gate_offset gt 0.05
    echo "Error: at code $code the second-stage gate is more than 50 mV from its reference"
  end
  if bias_margin lt 0
    echo "Error: at code $code bias_ok is low"
  end
  if parked gt 0.1
    echo "Error: at code $code the level shifters are parked"
  end
  if hold_margin lt 0
    echo "Error: at code $code the hold-off is engaged"
  end
  if gate_gap lt 0.1
    echo "Error: at code $code the pass gate is within 0.1 V of VIN"
  end
  if output_gap gt 0.1
    echo "Error: at code $code the output is more than 0.1 V from 1.2 V"
  end
end

set point1 = $released[1]
set point2 = $released[2]
set point3 = $released[3]
set point4 = $released[4]
set point5 = $released[5]
set point6 = $released[6]

* fb follows the amplifier's input offset, so each step is read at fb
let middle = ({$point3}.fb_mv + {$point4}.fb_mv)/2
let low_side = abs({$point1}.fb_mv - middle)
let high_side = abs({$point5}.fb_mv - middle)
let range_mv = low_side
if high_side < low_side
  let range_mv = high_side
end
let lsb_mv = abs({$point5}.fb_mv - {$point1}.fb_mv)/63
let bit0_step_mv = abs({$point2}.fb_mv - {$point1}.fb_mv)
let middle_step_mv = abs({$point4}.fb_mv - {$point3}.fb_mv)
let half_step_mv = abs({$point6}.fb_mv - {$point4}.fb_mv)
let bit0_step_lsb = bit0_step_mv/lsb_mv
let middle_step_lsb = middle_step_mv/lsb_mv
let half_step_lsb = half_step_mv/lsb_mv
print range_mv lsb_mv low_side high_side bit0_step_mv bit0_step_lsb middle_step_mv middle_step_lsb half_step_mv half_step_lsb
.endc
.end
