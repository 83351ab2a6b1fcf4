release: the last bit of the search, preset, run and READY as the trim logic times them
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
* 1 Tohm from every node: with the pass held off, the equaliser's bootstrap node has no DC path,
* and without it gmin and source stepping failed and ngspice fell back on a transient (ss_cold,
* VIN 1.8 V, 0.1 mA, -20 C, 2026-12-26).
* 10 Tohm gave the same figures within 0.02 mV (ss_cold, VIN 1.8 V, 0.1 mA, -20 C).
.option rshunt=1e12
* trapezoidal integration takes fewer time points than gear on the control edges. With ngspice's
* default charge and current tolerances runs stopped with 'timestep too small' (2 of the 24 at tt,
* 1 of those 24 with xmu=0.45, 1 of the 72 with gear); with these all 72 ran, in 3,674
* core-seconds at -j 8 (2026-12-26)
.option method=trap chgtol=1e-16 abstol=1e-13
.param vdd=1.8 dvdd=1.2 iload=0.1m cload=1f code=32 decision=1

* The run starts near the end of the last equalise pulse of the search (cycle 15 of the logic,
* 17.9 us into the enable testbench) with the pass held off. Bit 0 is on trial until cycle 17,
* when the decision sets the final code and the half step. Preset and cal low follow at cycle 18,
* run at 19 and READY at 28, one clock period apart. A decision of 1 clears bit 0.
.param trial={2*floor(code/2)+1}
.param final={trial-decision}
.csparam dvdd={dvdd}

* supplies and reference
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref_source 0 0.4
rref vref_source vref 1k

* controls as the logic drives them, each through 1 kohm with 1 ns edges
ven en_s 0 {dvdd}
veq eq_s 0 pwl(0 {dvdd} 0.1u {dvdd} 0.101u 0)
vstrobe strobe_s 0 pwl(0 0 1.1u 0 1.101u {dvdd} 1.6u {dvdd} 1.601u 0)
vhalf half_s 0 pwl(0 0 1.6u 0 1.601u {dvdd})
vcal cal_s 0 pwl(0 {dvdd} 2.6u {dvdd} 2.601u 0)
vpreset preset_s 0 pwl(0 0 2.6u 0 2.601u {dvdd} 3.6u {dvdd} 3.601u 0)
vrun run_s 0 pwl(0 0 3.6u 0 3.601u {dvdd})
vready ready_s 0 pwl(0 0 12.6u 0 12.601u {dvdd})
vt5 t5_s 0 {dvdd*floor(final/32)}
vt4 t4_s 0 {dvdd*(floor(final/16)-2*floor(final/32))}
vt3 t3_s 0 {dvdd*(floor(final/8)-2*floor(final/16))}
vt2 t2_s 0 {dvdd*(floor(final/4)-2*floor(final/8))}
vt1 t1_s 0 {dvdd*(floor(final/2)-2*floor(final/4))}
vt0 t0_s 0 pwl(0 {dvdd*(trial-2*floor(trial/2))} 1.6u {dvdd*(trial-2*floor(trial/2))} 1.601u {dvdd*(final-2*floor(final/2))})
ren en_s en 1k
req eq_s eq 1k
rstrobe strobe_s strobe 1k
rhalf half_s half 1k
rcal cal_s cal 1k
rpreset preset_s preset 1k
rrun run_s run 1k
rready ready_s ready 1k
rt5 t5_s t5 1k
rt4 t4_s t4 1k
rt3 t3_s t3 1k
rt2 t2_s t2 1k
rt1 t1_s t1 1k
rt0 t0_s t0 1k

xldo vin 0 dvdd vout vref en run cal eq strobe half preset ready t5 t4 t3 t2 t1 t0 dec bok ldo_analog

* the logic's input buffers on the two returned lines
xbok_load bok_b bok dvdd 0 sg13g2_buf_1
xdec_load dec_b dec dvdd 0 sg13g2_buf_1

* load
vload vout load 0
rload load 0 {1.2/iload}
cload vout 0 {cload}

.nodeset v(vout)=0 v(xldo.pg)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(ready) v(run) v(xldo.pg) v(xldo.da) v(xldo.db) v(xldo.xswitch.refr) v(xldo.fb)
+ v(xldo.xcore.gfv) v(xldo.xcore.vbn1) v(xldo.xcore.d2) v(xldo.xcore.cg) v(xldo.xpass.cut) i(vload)
tran 5n 16.6u 0 50n

* held-off state at the start
let held_faults = 0
if v(vin)[0] - v(xldo.pg)[0] gt 0.05
  echo Error: operating point not held off: pass gate more than 50 mV below VIN
  let held_faults = held_faults + 1
end
if v(vout)[0] gt 0.05
  echo Error: operating point not held off: VOUT above 50 mV
  let held_faults = held_faults + 1
end

* o1 against drain B as the preset starts
meas tran o1_preset find v(xldo.da) at=2.6u
meas tran db_preset find v(xldo.db) at=2.6u
let o1_drift_mv = (o1_preset - db_preset)*1000
print o1_drift_mv

* release and hand-over
meas tran vout_final avg v(vout) from=16.1u to=16.6u
meas tran vout_peak max v(vout) from=3.6u to=16.6u
meas tran ready_max max v(vout) from=12.6u to=16.6u
meas tran ready_min min v(vout) from=12.6u to=16.6u
meas tran vout_at_ready find v(vout) at=12.6u
meas tran pg_at_ready find v(xldo.pg) at=12.6u
meas tran o1_at_ready find v(xldo.da) at=12.6u
meas tran refr_at_ready find v(xldo.xswitch.refr) at=12.6u
let overshoot_mv = (vout_peak - vout_final)*1000
let ready_error_mv = (ready_max - vout_final)*1000
if (vout_final - ready_min)*1000 gt ready_error_mv
  let ready_error_mv = (vout_final - ready_min)*1000
end
let vout_error_mv = abs(vout_final - 1.2)*1000
let ready_offset_mv = (vout_at_ready - vout_final)*1000
let ramp_short_mv = (0.4 - refr_at_ready)*1000
print overshoot_mv ready_error_mv vout_error_mv ready_offset_mv ramp_short_mv pg_at_ready o1_at_ready
wrdata release_waveform.txt v(vout) v(ready) v(run) v(xldo.pg) v(xldo.da) v(xldo.db) v(xldo.xswitch.refr) v(xldo.fb)
+ v(xldo.xcore.gfv) v(xldo.xcore.vbn1) v(xldo.xcore.d2) v(xldo.xcore.cg) v(xldo.xpass.cut)
.endc
.end
