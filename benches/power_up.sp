power_up: VIN ramps without DVDD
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
.param vdd=1.8 dvdd=1.2 iload=0.1m cload=1f

* VIN: 0 to 2 V in 10 us and, after a drop, in 100 us, both without DVDD and with EN low;
* the clock runs throughout
vin vin 0 pwl(0 0 10u 2.0 15u 2.0 16u 0 20u 0 120u 2.0 124u 2.0 125u 2.0)
vdvdd dvdd_source 0 0
rdvdd dvdd_source dvdd 10
ven en_source 0 0
ren en_source en 1k
vclk clk_source 0 pulse(0 1.2 0.5u 5n 5n 495n 1u 125)
rclk clk_source clk 1k
vref vref_source 0 0.4
rref vref_source vref 1k

xldo vin 0 dvdd vout vref en clk ready trim5 trim4 trim3 trim2 trim1 trim0 ldo
cpins ready 0 5f
vload vout load 0
rload load 0 {1.2/iload}
cload vout 0 {cload}

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xldo.xanalog.pg) v(ready) v(en) i(vload)
tran 10n 125u 0 50n uic
meas tran vout_max_ramps max v(vout) from=0 to=125u
let gap = v(vin) - v(xldo.xanalog.pg)
meas tran pg_gap_fast max gap from=10u to=15u
meas tran pg_gap_slow max gap from=120u to=124u
let vout_max_mv = vout_max_ramps*1000
let hold_gap_mv = pg_gap_fast*1000
if pg_gap_slow > pg_gap_fast
  let hold_gap_mv = pg_gap_slow*1000
end
print vout_max_mv hold_gap_mv
.endc
.end
