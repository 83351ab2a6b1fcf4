.subckt ldo_logic DVDD VSS EN CLK BOK_D DEC_D EN_D RUN_D CAL_D EQ_D STROBE_D HALF_D PRESET_D READY_D
+ T5_D T4_D T3_D T2_D T1_D T0_D READY TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* input buffers
xin_en en_b EN DVDD VSS sg13g2_buf_1 $ smallest cell, drives only a bridge
xin_clk clk_b CLK DVDD VSS sg13g2_buf_1 $ smallest cell, drives only a bridge
xin_bok bok_b BOK_D DVDD VSS sg13g2_buf_1 $ smallest cell, drives only a bridge
xin_dec dec_b DEC_D DVDD VSS sg13g2_buf_1 $ smallest cell, drives only a bridge

* enable straight through
xen_d EN_D EN DVDD VSS sg13g2_buf_2 $ buf_2 for switch gates and wire across the block

* into the logic
* A single threshold at half of DVDD keeps a slow edge from reaching the logic as x; the
* Verilog counts a move from x to 1 as a rising edge.
ain [clk_b en_b bok_b dec_b] [dclk den dbok ddec] logic_in $ bridge, no load on the buffers
.model logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}

* trim controller
* Vector order follows the port order of trim_ctrl, the trim code most significant bit first.
* The sign-off tool rewrites $ROOT and links the vvp only in lines that a deck reads, so decks
* include this cell and it stays off the [library] list of the sign-off configuration.
acore [dclk den dbok ddec] [drun dcal deq dstrobe dhalf dpreset dready dt5 dt4 dt3 dt2 dt1 dt0]
+ trim_logic $ one instance only, ivlng holds a single Icarus context
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"]

* out of the logic
aout [drun dcal deq dstrobe dhalf dpreset dready dt5 dt4 dt3 dt2 dt1 dt0]
+ [arun acal aeq astrobe ahalf apreset aready at5 at4 at3 at2 at1 at0] logic_out $ ideal, each drives one buffer input
.model logic_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n

* output buffers
xrun RUN_D arun DVDD VSS sg13g2_buf_2 $ buf_2 for switch gates and wire across the block
xcal CAL_D acal DVDD VSS sg13g2_buf_2 $ buf_2 for switch gates and wire across the block
xeq EQ_D aeq DVDD VSS sg13g2_buf_2 $ buf_2 for switch gates and wire across the block
xstrobe STROBE_D astrobe DVDD VSS sg13g2_buf_2 $ buf_2, the latch clock wants a sharp edge
xhalf HALF_D ahalf DVDD VSS sg13g2_buf_2 $ buf_2 for switch gates and wire across the block
xpreset PRESET_D apreset DVDD VSS sg13g2_buf_2 $ buf_2 for switch gates and wire across the block
xready READY_D aready DVDD VSS sg13g2_buf_2 $ buf_2 for switch gates and wire across the block
xt5 T5_D at5 DVDD VSS sg13g2_buf_2 $ buf_2 for trim switch gates
xt4 T4_D at4 DVDD VSS sg13g2_buf_2 $ buf_2 for trim switch gates
xt3 T3_D at3 DVDD VSS sg13g2_buf_2 $ buf_2 for trim switch gates
xt2 T2_D at2 DVDD VSS sg13g2_buf_2 $ buf_2 for trim switch gates
xt1 T1_D at1 DVDD VSS sg13g2_buf_2 $ buf_2 for trim switch gates
xt0 T0_D at0 DVDD VSS sg13g2_buf_2 $ buf_2 for trim switch gates

* pin copies
xpin_ready READY aready DVDD VSS sg13g2_buf_2 $ buf_2, separate so a pin load leaves READY_D alone
xpin_t5 TRIM5 at5 DVDD VSS sg13g2_buf_2 $ buf_2, separate so a pin load leaves T5_D alone
xpin_t4 TRIM4 at4 DVDD VSS sg13g2_buf_2 $ buf_2, separate so a pin load leaves T4_D alone
xpin_t3 TRIM3 at3 DVDD VSS sg13g2_buf_2 $ buf_2, separate so a pin load leaves T3_D alone
xpin_t2 TRIM2 at2 DVDD VSS sg13g2_buf_2 $ buf_2, separate so a pin load leaves T2_D alone
xpin_t1 TRIM1 at1 DVDD VSS sg13g2_buf_2 $ buf_2, separate so a pin load leaves T1_D alone
xpin_t0 TRIM0 at0 DVDD VSS sg13g2_buf_2 $ buf_2, separate so a pin load leaves T0_D alone
.ends ldo_logic
