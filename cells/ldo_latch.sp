.subckt ldo_latch VIN VSS DA DB STROBE_V STROBE_VB DEC_V

* strobe complement
* STROBE_VB is left unconnected: with both strobes at 0, as at an operating point with
* bridged logic, the local complement still keeps the pmos pair off
xstrobe_p strobe_b STROBE_V VIN VIN sg13_hv_pmos w=1u l=0.4u $ minimum inverter, drives two cascode gates
xstrobe_n strobe_b STROBE_V VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter

* release delay
* the integrating nodes stay clamped until the input pins have recovered from the strobe edge,
* since DB sits behind about 100 kohm and any charge still flowing there reads as offset
xramp_up ramp STROBE_V VIN VIN sg13_hv_pmos w=1u l=0.4u $ recharges the ramp early in the reset phase
xramp_sink sink STROBE_V VSS VSS sg13_hv_nmos w=2u l=0.45u $ wide switch at the bottom, so the resistor alone sets the slope
xramp_r1 ramp tap VSS rppd w=0.5u l=150u $ rppd for its small spread over corners, 78 kohm
xramp_r2 tap sink VSS rppd w=0.5u l=150u $ second half, 156 kohm in all
xramp_c ramp VSS cap_cmim w=9u l=9u $ 120 fF, release 15 ns (ff) to 26 ns (ss) after the strobe
xrelease_p release ramp VIN VIN sg13_hv_pmos w=1u l=0.4u $ a wider pullup here upsets the ss operating point
xrelease_n release ramp VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum
xclamp_p clamp release VIN VIN sg13_hv_pmos w=1u l=0.4u $ minimum inverter
xclamp_n clamp release VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter

* nmos input pair
xinput_a drain_a DA VSS VSS sg13_hv_nmos w=6u l=3u $ 18 um2, since the search gain from the amplifier input to o1 is only about 12; w/l as before, so the drive is kept
xinput_b drain_b DB VSS VSS sg13_hv_nmos w=6u l=3u $ matches input_a
xcascode_a mid_a STROBE_V drain_a VSS sg13_hv_nmos w=1u l=8u $ weak on purpose: drain_a sits low, so mid_a can fall far before it drags the input drain; long for matching
xcascode_b mid_b STROBE_V drain_b VSS sg13_hv_nmos w=1u l=8u $ matches cascode_a

* pmos input pair, folded across
xpinput_a pdrain_a DA VIN VIN sg13_hv_pmos w=6u l=6u $ about a quarter of the nmos pair's drive, enough to decide alone where the nmos pair is cut off; 36 um2, a threshold step here moves the decision by three quarters of one on the nmos pair
xpinput_b pdrain_b DB VIN VIN sg13_hv_pmos w=6u l=6u $ matches pinput_a
xpcascode_a fold_b strobe_b pdrain_a VIN sg13_hv_pmos w=1u l=4u $ weak, keeps pdrain_a high while fold_b rises
xpcascode_b fold_a strobe_b pdrain_b VIN sg13_hv_pmos w=1u l=4u $ matches pcascode_a
xfold_clamp_a fold_a clamp VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds the fold node through the pre-window current
xfold_clamp_b fold_b clamp VSS VSS sg13_hv_nmos w=1u l=0.45u $ matches fold_clamp_a
xfold_cap_a fold_a VSS cap_cmim w=2.6u l=2.6u $ 10 fF, slows the fold so steer_a turns on gradually
xfold_cap_b fold_b VSS cap_cmim w=2.6u l=2.6u $ matches fold_cap_a
xsteer_a mid_a fold_a VSS VSS sg13_hv_nmos w=2u l=4u $ long, so the fold must rise well above threshold first; 8 um2, four times 1/2 um at the same w/l for matching
xsteer_b mid_b fold_b VSS VSS sg13_hv_nmos w=2u l=4u $ matches steer_a

* strongarm latch
xcross_na out_a out_b mid_a VSS sg13_hv_nmos w=2u l=0.9u $ four times the area of 1/0.45 um at the same w/l, whose mismatch alone read 3.4 mV sigma at the input
xcross_nb out_b out_a mid_b VSS sg13_hv_nmos w=2u l=0.9u $ matches cross_na
xcross_pa out_a out_b VIN VIN sg13_hv_pmos w=1u l=0.4u $ short for regeneration speed
xcross_pb out_b out_a VIN VIN sg13_hv_pmos w=1u l=0.4u $ matches cross_pa
xprecharge_a out_a release VIN VIN sg13_hv_pmos w=1u l=0.4u $ holds out_a within a few mV during the pre-window current
xprecharge_b out_b release VIN VIN sg13_hv_pmos w=1u l=0.4u $ matches precharge_a
xprecharge_ma mid_a release VIN VIN sg13_hv_pmos w=1u l=0.4u $ mid nodes start from VIN for a full integration phase
xprecharge_mb mid_b release VIN VIN sg13_hv_pmos w=1u l=0.4u $ matches precharge_ma
xmid_cap_a mid_a VSS cap_cmim w=3.2u l=3.2u $ 15 fF, sets the integration slope against kickback
xmid_cap_b mid_b VSS cap_cmim w=3.2u l=3.2u $ matches mid_cap_a

* output buffers
xbuffer_na set out_a VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum load, equal on both outputs
xbuffer_pa set out_a VIN VIN sg13_hv_pmos w=1u l=0.4u $ minimum load, equal on both outputs
xbuffer_nb clear out_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ matches buffer_na
xbuffer_pb clear out_b VIN VIN sg13_hv_pmos w=1u l=0.4u $ matches buffer_pa

* fold release after the decision
* once set or clear is up, both fold nodes are lifted to VIN so the pmos pair stops
* drawing current instead of charging the folds for the rest of the phase
xdone_p1 done_stack set VIN VIN sg13_hv_pmos w=1u l=0.4u $ minimum nor, not in the decision path
xdone_p2 done_b clear done_stack VIN sg13_hv_pmos w=1u l=0.4u $ minimum nor
xdone_n1 done_b set VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum nor
xdone_n2 done_b clear VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum nor
xfold_lift_a fold_a done_b VIN VIN sg13_hv_pmos w=1u l=0.4u $ lifts 30 fF in a few ns
xfold_lift_b fold_b done_b VIN VIN sg13_hv_pmos w=1u l=0.4u $ matches fold_lift_a

* nor latch
xlatch_n1 DEC_V clear VSS VSS sg13_hv_nmos w=2u l=0.45u $ twice latch_n3, skewed towards DEC_V low
xlatch_n2 DEC_V dec_b VSS VSS sg13_hv_nmos w=2u l=0.45u $ same as latch_n1
xlatch_p1 stack_dec clear VIN VIN sg13_hv_pmos w=2u l=0.4u $ double width for the series pair
xlatch_p2 DEC_V dec_b stack_dec VIN sg13_hv_pmos w=2u l=0.4u $ double width for the series pair
xlatch_n3 dec_b set VSS VSS sg13_hv_nmos w=1u l=0.45u $ small, dec_b only drives the other nor
xlatch_n4 dec_b DEC_V VSS VSS sg13_hv_nmos w=1u l=0.45u $ same as latch_n3
xlatch_p3 stack_dec_b set VIN VIN sg13_hv_pmos w=6u l=0.4u $ three times latch_p1: without the skew an operating point can stop at the balance point
xlatch_p4 dec_b DEC_V stack_dec_b VIN sg13_hv_pmos w=6u l=0.4u $ three times latch_p2, same reason

* wire estimates
xwstrobe STROBE_V VSS cparasitic c=10f
xwout_a out_a VSS cparasitic c=2f
xwout_b out_b VSS cparasitic c=2f
xwdec DEC_V VSS cparasitic c=10f
.ends ldo_latch
