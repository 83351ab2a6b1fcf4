reference_direct: output and noise through the input switches against the reference tied straight to the amplifier
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ldo_bias.sp
.include ../cells/ldo_shift.sp
.include ../cells/ldo_switch.sp
.include ../cells/ldo_core.sp
.include ../cells/ldo_pass.sp
.include ../cells/ldo_divider.sp
.include ../cells/ldo_latch.sp
.include ../cells/ldo_equalise.sp
.include ../cells/ldo_discharge.sp
* 1 Tohm from every node, as in the noise bench
.option rshunt=1e12
.param vdd=1.8 dvdd=1.2 iload=1m direct=0

* supplies and reference
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref_source 0 dc 0.4 ac 1
rref vref_source vref 1k noisy=0

* released state, trim at mid-scale
vhigh high_s 0 {dvdd}
vlow low_s 0 0
rhigh high_s high 1k
rlow low_s low 1k

xshift vin 0 dvdd ibs
+ high high low low low low low high high low low low low low
+ en_v en_vb run_v run_vb cal_v cal_vb eq_v eq_vb strobe_v strobe_vb half_v half_vb preset_v preset_vb ready_v ready_vb
+ t5_v t5_vb t4_v t4_vb t3_v t3_vb t2_v t2_vb t1_v t1_vb t0_v t0_vb
+ dec_v bok_v dec_d bok_d ldo_shift
xbias vin 0 en_v en_vb ibc ibp ibs bok_v ldo_bias
xswitch vin 0 vref fb inp_switch inn_switch cal_v cal_vb run_v run_vb ready_v ready_vb ldo_switch
xcore vin 0 ibc inp inn vout da db pg eq_v eq_vb preset_vb half_v half_vb
+ t5_v t5_vb t4_v t4_vb t3_v t3_vb t2_v t2_vb t1_v t1_vb t0_v t0_vb ldo_core
xpass vin 0 pg da vout ibp en_v run_v bok_v ready_v ready_vb ldo_pass
xdivider vout fb 0 ldo_divider
xlatch vin 0 da db strobe_v strobe_vb dec_v ldo_latch
xequalise vin 0 da db eq_v eq_vb ldo_equalise
xdischarge vout 0 dvdd vin high run_v ldo_discharge
xwfb fb 0 cparasitic c=10f
xwda da 0 cparasitic c=25f
xwdb db 0 cparasitic c=15f
xwout vout 0 cparasitic c=200f
cdec dec_d 0 5f
cbok bok_d 0 5f

* amplifier inputs from the switches (direct=0) or straight from the reference and fb (direct=1);
* the open path is 1 Tohm and both are noiseless
rswitch_p inp_switch inp {1e-3 + direct*1e12} noisy=0
rswitch_n inn_switch inn {1e-3 + direct*1e12} noisy=0
rdirect_p vref inp {1e-3 + (1-direct)*1e12} noisy=0
rdirect_n fb inn {1e-3 + (1-direct)*1e12} noisy=0

iload vout 0 {iload}

.nodeset v(vout)=1.2 v(fb)=0.4
.include loop_nodeset.inc

.control
foreach path 0 1
  alterparam direct = $path
  reset
  .include loop_seed.inc
  op
  let released_fb = v(fb)
  let released_window = 0.005
  .include loop_check.inc
  let output_mv = (v(vout) - 1.2)*1000
  if $path = 0
    set switched_mv = "$&output_mv"
  else
    set direct_mv = "$&output_mv"
  end
  noise v(vout) vref dec 20 10 100k 1
  let noise_uvrms = onoise_total*1e6
  if $path = 0
    set switched_uvrms = "$&noise_uvrms"

    * every device's integrated share, for the switch list of the post script
    set filetype=ascii
    write switched_noise.raw
  else
    set direct_uvrms = "$&noise_uvrms"
  end
end

let switched_vout_mv = $switched_mv
let direct_vout_mv = $direct_mv
let switched_noise_uvrms = $switched_uvrms
let direct_noise_uvrms = $direct_uvrms
let switch_shift_mv = switched_vout_mv - direct_vout_mv
let switch_noise_uvrms = sqrt(abs(switched_noise_uvrms^2 - direct_noise_uvrms^2))
print switched_vout_mv direct_vout_mv switched_noise_uvrms direct_noise_uvrms switch_shift_mv switch_noise_uvrms
.endc
.end
