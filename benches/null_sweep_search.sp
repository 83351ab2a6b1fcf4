null_sweep_search: the enable search on one draw, final code and output after release
.include ../cells/ldo.sp
.include ../cells/ldo_logic.sp
.option rshunt=1e12
.param vdd=1.8 dvdd=1.2 iload=1m

* supplies and reference, as in the enable testbench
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
rload vout 0 {1.2/iload}

.control
* devices whose mismatch shows the draw, compared with the other deck
let draw_pair = @n.xldo.xanalog.xpass.xmfs.nsg13_hv_nmos[delvto]*1e6
let draw_latch = @n.xldo.xanalog.xlatch.xinput_a.nsg13_hv_nmos[delvto]*1e6
let draw_shift = @n.xldo.xanalog.xlatch.xinput_b.nsg13_hv_nmos[delvto]*1e6
echo "draw $&draw_pair $&draw_latch $&draw_shift"

save v(vout) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(dvdd)
tran 10n 46u 0 50n uic
meas tran vout_final avg v(vout) from=42u to=46u
meas tran ready_level find v(ready) at=46u
meas tran logic_level find v(dvdd) at=46u
meas tran code_bit5 find v(trim5) at=46u
meas tran code_bit4 find v(trim4) at=46u
meas tran code_bit3 find v(trim3) at=46u
meas tran code_bit2 find v(trim2) at=46u
meas tran code_bit1 find v(trim1) at=46u
meas tran code_bit0 find v(trim0) at=46u
let error_mv = (vout_final - 1.2)*1000
let half_logic = logic_level/2
let ready_ok = ready_level gt half_logic
let found = 32*(code_bit5 gt half_logic) + 16*(code_bit4 gt half_logic) + 8*(code_bit3 gt half_logic) + 4*(code_bit2 gt half_logic) + 2*(code_bit1 gt half_logic) + (code_bit0 gt half_logic)
echo "search $&found $&error_mv $&ready_ok"
.endc
.end
