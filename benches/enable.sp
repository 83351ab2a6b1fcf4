enable: whole regulator from EN, trim search in the loop
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/ldo.sp
.include ../cells/ldo_logic.sp
.include ../cells/ldo_bias.sp
.include ../cells/ldo_shift.sp
.include ../cells/ldo_switch.sp
.include ../cells/ldo_core.sp
.include ../cells/ldo_pass.sp
.include ../cells/ldo_divider.sp
.include ../cells/ldo_latch.sp
.include ../cells/ldo_equalise.sp
.include ../cells/ldo_discharge.sp
* 1 Tohm from every node, so nodes that float while the regulator is off still converge
.option rshunt=1e12
* KLU: the enable run at tt took 155 s against 162 s with the same figures; no .noise here
.option klu
* trapezoidal integration takes fewer time points than gear on the search's edges
.option method=trap
.param vdd=1.8 dvdd=1.2 iload=1m cload=1f

* supplies and reference
* supplies rise from 0 V, so the run starts without an operating point (uic)
vin vin 0 pwl(0 0 0.5u {vdd})
vdvdd dvdd 0 pwl(0 0 0.5u {dvdd})
vref vref_source 0 0.4
rref vref_source vref 1k

* enable at 1 us, clock for 32 cycles, then stopped
ven en_source 0 pulse(0 {dvdd} 1u 5n 5n 1 2)
ren en_source en 1k
vclk clk_source 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u 32)
rclk clk_source clk 1k

xldo vin 0 dvdd vout vref en clk ready trim5 trim4 trim3 trim2 trim1 trim0 ldo
cpins ready 0 5f
ctrim5 trim5 0 5f
ctrim4 trim4 0 5f
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f

* load
vload vout load 0
rload load 0 {1.2/iload}
cload vout 0 {cload}

.control
set wr_singlescale
set wr_vecnames
save i(vload) v(vout) v(en) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vin) i(vdvdd) v(xldo.xanalog.pg) v(xldo.cal_d) v(xldo.run_d)
tran 10n 50u 0 50n uic
meas tran ready_us when v(ready)=0.6 rise=1
meas tran vout_final avg v(vout) from=42u to=46u
meas tran vout_peak max v(vout) from=20u to=50u
meas tran supply_ua avg i(vin) from=46u to=50u
meas tran logic_ua avg i(vdvdd) from=46u to=50u
meas tran load_ua avg i(vload) from=46u to=50u
let vout_error_mv = abs(vout_final - 1.2)*1000
let overshoot_mv = (vout_peak - vout_final)*1000
let iq_ua = -(supply_ua + logic_ua + load_ua)*1e6
print vout_error_mv overshoot_mv iq_ua

* output from READY to the end of the run
let ready_at = ready_us
meas tran ready_max max v(vout) from=$&ready_at to=50u
meas tran ready_min min v(vout) from=$&ready_at to=50u
let ready_error_mv = (ready_max - vout_final)*1000
if (vout_final - ready_min)*1000 gt ready_error_mv
  let ready_error_mv = (vout_final - ready_min)*1000
end
print ready_error_mv

* output while EN is still low, over the supply ramp
meas tran vout_off max v(vout) from=0 to=1u
let off_ramp_mv = vout_off*1000
print off_ramp_mv
wrdata enable_waveform.txt v(vout) v(en) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* final code from the trim pins
meas tran code_bit5 find v(trim5) at=46u
meas tran code_bit4 find v(trim4) at=46u
meas tran code_bit3 find v(trim3) at=46u
meas tran code_bit2 find v(trim2) at=46u
meas tran code_bit1 find v(trim1) at=46u
meas tran code_bit0 find v(trim0) at=46u
let final_code = 32*(code_bit5 gt 0.5) + 16*(code_bit4 gt 0.5) + 8*(code_bit3 gt 0.5) + 4*(code_bit2 gt 0.5) + 2*(code_bit1 gt 0.5) + (code_bit0 gt 0.5)
print final_code

* last decision of the search: 1 cleared bit 0, 0 kept it
let last_decision = 1 - (code_bit0 gt 0.5)
print last_decision
.endc
.end
