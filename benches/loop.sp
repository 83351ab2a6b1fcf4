loop: Tian's double injection at the amplifier input and at the output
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
* 1 Tohm from every node: 1 Gohm held the gate behind the 2 Mohm string of the second stage 14 mV low
.option rshunt=1e12
.param vdd=1.8 dvdd=1.2 iload=1m cload=0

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

xshift vin 0 dvdd ibs
+ high high low low low low low high high low low low low low
+ en_v en_vb run_v run_vb cal_v cal_vb eq_v eq_vb strobe_v strobe_vb half_v half_vb preset_v preset_vb ready_v ready_vb
+ t5_v t5_vb t4_v t4_vb t3_v t3_vb t2_v t2_vb t1_v t1_vb t0_v t0_vb
+ dec_v bok_v dec_d bok_d ldo_shift
xbias vin 0 en_v en_vb ibc ibp ibs bok_v ldo_bias
xswitch vin 0 vref fb_loop inp inn cal_v cal_vb run_v run_vb ready_v ready_vb ldo_switch
xcore vin 0 ibc inp inn vout_loop da db pg eq_v eq_vb preset_vb half_v half_vb
+ t5_v t5_vb t4_v t4_vb t3_v t3_vb t2_v t2_vb t1_v t1_vb t0_v t0_vb ldo_core
xpass vin 0 pg da vout ibp en_v run_v bok_v ready_v ready_vb ldo_pass
xdivider vout_loop fb 0 ldo_divider
xlatch vin 0 da db strobe_v strobe_vb dec_v ldo_latch
xequalise vin 0 da db eq_v eq_vb ldo_equalise
xdischarge vout 0 dvdd vin high run_v ldo_discharge
xwfb fb 0 cparasitic c=10f
xwda da 0 cparasitic c=25f
xwdb db 0 cparasitic c=15f
xwout vout 0 cparasitic c=200f
cdec dec_d 0 5f
cbok bok_d 0 5f

* break points: fb between divider and input switch, vout between pass and feedback side
vfb fb_loop fb dc 0 ac 0
ifb 0 fb dc 0 ac 0
vout vout_loop vout dc 0 ac 0
iout 0 vout dc 0 ac 0

iload vout 0 {iload}
cload vout 0 {cload}

.nodeset v(vout)=1.2 v(vout_loop)=1.2 v(fb)=0.4 v(fb_loop)=0.4
.include loop_nodeset.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach load 0.1m 1m 10m
  alterparam iload = $load
  reset
  .include loop_seed.inc
  op
  let released_fb = v(fb)
  let released_window = 0.005
  .include loop_check.inc
  foreach capacitance 0p 100p
    alter cload c = $capacitance
    alter vfb ac = 1
    ac dec 20 10 100meg
    wrdata v_fb_{$load}_{$capacitance}.txt v(fb) v(fb_loop)
    alter vfb ac = 0
    alter ifb ac = 1
    ac dec 20 10 100meg
    wrdata i_fb_{$load}_{$capacitance}.txt vfb#branch
    alter ifb ac = 0
    alter vout ac = 1
    ac dec 20 10 100meg
    wrdata v_out_{$load}_{$capacitance}.txt v(vout) v(vout_loop) v(fb)
    alter vout ac = 0
    alter iout ac = 1
    ac dec 20 10 100meg
    wrdata i_out_{$load}_{$capacitance}.txt vout#branch
    alter iout ac = 0
  end
end
.endc
.end
