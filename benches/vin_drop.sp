vin_drop: VIN drops to 0 and returns with EN and DVDD high and the clock stopped, the clock returns, then EN falls with the clock stopped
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
* 1 Tohm from every node, so nodes that float while VIN is away still converge
.option rshunt=1e12
* KLU: the enable run at tt took 155 s against 162 s with the same figures; no .noise here
.option klu
* trapezoidal integration takes fewer time points than gear on the search's edges
.option method=trap
.param vdd=1.8 dvdd=1.2

* supplies rise from 0 V, so the run starts without an operating point (uic); VIN drops to 0
* and returns in 10 us at 42 us
vin vin 0 pwl(0 0 0.5u {vdd} 42u {vdd} 43u 0 47u 0 57u {vdd})
vdvdd dvdd_source 0 pwl(0 0 0.5u {dvdd})
rdvdd dvdd_source dvdd 10

* EN from 1 us to 114 us; the clock runs to 36.5 us, stops over the drop and returns from
* 72.5 us to 108.5 us
ven en_source 0 pwl(0 0 1u 0 1.005u {dvdd} 114u {dvdd} 114.005u 0)
ren en_source en 1k
vclk clk_source 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u 36)
vclk2 clk_late clk_source pulse(0 {dvdd} 72.5u 5n 5n 495n 1u 36)
rclk clk_late clk 1k
vref vref_source 0 0.4
rref vref_source vref 1k

xldo vin 0 dvdd vout vref en clk ready trim5 trim4 trim3 trim2 trim1 trim0 ldo
cpins ready 0 5f
vload vout load 0
rload load 0 1.2k
cload vout 0 100p

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xldo.xanalog.pg) v(ready) v(en) i(vload)
tran 10n 118u 0 50n uic
wrdata vin_drop_waveform.txt v(vin) v(vout) v(xldo.xanalog.pg) v(ready) v(en)

* before the drop
meas tran vout_before avg v(vout) from=36u to=41u
meas tran ready_before min v(ready) from=36u to=41u

* VIN drop with the clock stopped
meas tran vout_drop max v(vout) from=43u to=71u
let drop_vout_max_mv = vout_drop*1000
meas tran ready_after_drop max v(ready) from=44u to=71u

* restart once the clock returns
meas tran vout_restart avg v(vout) from=107u to=113u
let restart_error_mv = abs(vout_restart - 1.2)*1000

* EN falls with the clock stopped
let gap = v(vin) - v(xldo.xanalog.pg)
meas tran off_time when gap=0.1 fall=last from=114u
let off_us = off_time*1e6 - 114
print vout_before ready_before drop_vout_max_mv ready_after_drop restart_error_mv off_us
.endc
.end
