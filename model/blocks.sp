model blocks: each block alone, held at the released operating point, noise at its ports
* model: operating point parameters
vin vin 0 {vdd}
* the noise analyses need an input, which no block sees
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k noisy=0

* amplifier and second stage: o1 and pg held, each current sensed
iibc ibc_a 0 dc {i_ibc} ac 1
vinp_a inp_a 0 {v_inp}
vinn_a inn_a 0 {v_inn}
vout_a vout_a 0 {v_vout}
vo1_a o1_a 0 {v_da}
vpg_a pg_a 0 {v_pg}
ho1_a o1_sense 0 vo1_a 1
hpg_a pg_sense 0 vpg_a 1
* VIN VSS IBC INP INN VOUT DA DB PG, eq off, preset off, half step on, code 31
xcore vin 0 ibc_a inp_a inn_a vout_a o1_a db_a pg_a 0 vin vin vin 0
+ 0 vin vin 0 vin 0 vin 0 vin 0 vin 0 ldo_core

* pass block: pg and VOUT held, each current sensed
iibp ibp_p 0 dc {i_ibp} ac 1
vo1_p o1_p 0 {v_da}
vpg_p pg_p 0 {v_pg}
vout_p vout_p 0 {v_vout}
hpg_p pgp_sense 0 vpg_p 1
hout_p out_sense 0 vout_p 1
* VIN VSS PG O1 VOUT IBP EN_V RUN_V BOK_V READY_V READY_VB
xpass vin 0 pg_p o1_p vout_p ibp_p vin vin vin vin 0 ldo_pass

* divider: fb held, its current sensed
vout_d vout_d 0 {v_vout}
vfb_d fb_d 0 {v_fb}
hfb_d fb_sense 0 vfb_d 1
xdivider vout_d fb_d 0 ldo_divider

* input switches: open-circuit voltage between the amplifier inputs
vref_s vref_s 0 {v_vref}
vfb_s fb_s 0 {v_fb}
* VIN VSS VREF FB INP INN CAL_V CAL_VB RUN_V RUN_VB READY_V READY_VB
xswitch vin 0 vref_s fb_s inp_s inn_s 0 vin vin 0 vin 0 ldo_switch

* bias block: its three lines held, the two that reach the loop sensed
vibc_b ibc_b 0 {v_ibc}
vibp_b ibp_b 0 {v_ibp}
vibs_b ibs_b 0 {v_ibs}
hibc_b ibc_sense 0 vibc_b 1
hibp_b ibp_sense 0 vibp_b 1
* VIN VSS EN_V EN_VB IBC IBP IBS BOK_V
xbias vin 0 vin 0 ibc_b ibp_b ibs_b bok_b ldo_bias
.nodeset v(xbias.vpg)={v_vpg} v(xbias.vng)={v_vng}

.control
set filetype=ascii
op
print v(db_a) v(xcore.cg) v(xcore.d2) v(inp_s) v(inn_s) i(vo1_a) i(vpg_a) i(vibc_b) i(vibp_b)
* the bias lines' reach: o1 and pg per unit of IBC, pg and VOUT per unit of IBP
ac dec 20 10 100k
write lines.raw i(vo1_a) i(vpg_a) i(vpg_p) i(vout_p)
noise v(o1_sense) vnoise dec 20 10 100k 1
noise v(pg_sense) vnoise dec 20 10 100k 1
noise v(pgp_sense) vnoise dec 20 10 100k 1
noise v(out_sense) vnoise dec 20 10 100k 1
noise v(fb_sense) vnoise dec 20 10 100k 1
noise v(inp_s, inn_s) vnoise dec 20 10 100k 1
noise v(ibc_sense) vnoise dec 20 10 100k 1
noise v(ibp_sense) vnoise dec 20 10 100k 1
setplot noise1
write o1.raw
setplot noise3
write pg.raw
setplot noise5
write pass_pg.raw
setplot noise7
write pass_out.raw
setplot noise9
write fb.raw
setplot noise11
write switch.raw
setplot noise13
write ibc.raw
setplot noise15
write ibp.raw
.endc
.end
