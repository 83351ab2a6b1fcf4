ready_step: whole regulator from EN, a 0.1 to 10 mA step with 1 us edges starting 1 us after READY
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
* as in the enable bench: 1 Tohm from every node, KLU, trapezoidal integration
.option rshunt=1e12
.option klu
.option method=trap
.param vdd=1.8 dvdd=1.2

* supplies and reference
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

* load: 0.1 mA and 100 pF throughout
rload vout 0 12k
cload vout 0 100p

* a timer that counts 1 V per us from READY (1 uA into 1 pF)
bclock 0 since_ready i = 1u*0.5*(1 + tanh((v(ready) - 0.6)/0.02))
csince since_ready 0 1p
* 9.9 mA more from 1 to 2 us after READY, back to 0.1 mA from 10 to 11 us after READY
bstep vout 0 i = 9.9m*(uramp(v(since_ready) - 1) - uramp(v(since_ready) - 2) - uramp(v(since_ready) - 10) + uramp(v(since_ready) - 11))

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(ready) v(since_ready) v(xldo.xanalog.pg) v(xldo.xanalog.xpass.srs)
tran 10n 50u 0 50n uic
wrdata ready_step_waveform.txt v(vout) v(ready) v(since_ready) v(xldo.xanalog.pg) v(xldo.xanalog.xpass.srs)
meas tran ready_us when v(ready)=0.6 rise=1
let step_at = ready_us + 1u
let step_end = ready_us + 10u
let back_end = ready_us + 16u
* VOUT just before the step, the dip while 10 mA flows, and the peak after the load falls
let before_from = ready_us + 0.5u
meas tran before avg v(vout) from=$&before_from to=$&step_at
meas tran lowest min v(vout) from=$&step_at to=$&step_end
meas tran highest max v(vout) from=$&step_end to=$&back_end
let undershoot_mv = (before - lowest)*1000
let overshoot_mv = (highest - before)*1000
print undershoot_mv overshoot_mv
* where the enhancer's source node stands at READY and at the step
meas tran srs_at_ready find v(xldo.xanalog.xpass.srs) when v(ready)=0.6 rise=1
meas tran srs_at_step find v(xldo.xanalog.xpass.srs) at=$&step_at
print srs_at_ready srs_at_step
.endc
.end
