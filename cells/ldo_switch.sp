.subckt ldo_switch VIN VSS VREF FB INP INN CAL_V CAL_VB RUN_V RUN_VB READY_V READY_VB

* input switches, one size so both inputs see the same resistance and charge
xsp INP VIN REFR VSS sg13_hv_nmos w=10u l=0.45u $ always on, matches the fb switch, about 1 kohm at ss and -20 C
xsf INN CAL_VB FB VSS sg13_hv_nmos w=10u l=0.45u $ fb to the amplifier in regulation
xsc INN CAL_V VREF VSS sg13_hv_nmos w=10u l=0.45u $ reference to the fb input during the search

* soft-start ramp
* The ramp is split by a 2 pF node so that it starts with zero slope. A single RC started at its
* steepest while pg was still travelling from VIN to the pass threshold, and the amplifier wound
* up (release testbench, ss_cold, 1 mA, 100 pF: 71 mV of overshoot).
xrr VREF rmid VSS rppd w=0.5u l=240u $ 125 kohm, rppd because the rhigh model gave nan with the ramp across it
xrr2 rmid REFR VSS rppd w=0.5u l=240u $ 125 kohm
xcmid rmid VSS cap_cmim w=36.5u l=36.5u $ 2 pF
xcr REFR VSS cap_cmim w=51.6u l=51.6u $ 4 pF

* bypass during the search and once ready
xbc REFR CAL_V VREF VSS sg13_hv_nmos w=10u l=0.45u $ under 2 kohm, so the ramp resistor adds no noise once ready
xbr REFR READY_V VREF VSS sg13_hv_nmos w=10u l=0.45u

* ramp start at 0 V between the search and run
xdc REFR CAL_VB dn VSS sg13_hv_nmos w=1u l=0.45u $ discharges 4 pF within the preset cycle
xdr dn RUN_VB VSS VSS sg13_hv_nmos w=1u l=0.45u

xwinn INN VSS cparasitic c=10f
xwinp INP VSS cparasitic c=10f
.ends ldo_switch
