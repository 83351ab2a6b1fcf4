.subckt ldo_discharge VOUT VSS DVDD VIN RUN_D RUN_V

* inverter on dvdd
* Driven from the logic supply with thin devices, so that the output is pulled low while VIN is
* still too low for any VIN-domain gate to act: during a supply ramp with EN low, and while VIN
* returns after a drop.
xip runb RUN_D DVDD DVDD sg13_lv_pmos w=2u l=0.13u $ thin oxide, switches from about 0.4 V of DVDD
xin runb RUN_D VSS VSS sg13_lv_nmos w=1u l=0.13u $ half of xip

* output pull-down, off once run is high
xmd VOUT runb VSS VSS sg13_hv_nmos w=100u l=0.45u $ sinks tens of uA of pass leakage with VOUT near 0

* clamp gate, at VIN while run is low
* The capacitors carry the gate up with a fast VIN ramp, because xcp only conducts from about the
* same VIN as the clamp itself. run_v is 0 without DVDD, so the clamp also holds with DVDD absent.
xcg1 VIN cg cap_cmim w=57.7u l=57.7u $ four 5 pF units, hold cg within about 10% of VIN on a 0.5 us ramp
xcg2 VIN cg cap_cmim w=57.7u l=57.7u
xcg3 VIN cg cap_cmim w=57.7u l=57.7u
xcg4 VIN cg cap_cmim w=57.7u l=57.7u
xcp cg RUN_V VIN VIN sg13_hv_pmos w=4u l=0.45u $ holds cg at VIN for slow ramps and through the search
xcn cg RUN_V VSS VSS sg13_hv_nmos w=10u l=0.45u $ empties cg in tens of ns at run, well before the release sink moves pg

* clamp
xmc VOUT cg VSS VSS sg13_hv_nmos w=2000u l=0.45u ng=40 $ outruns the pass device while Cm2 holds pg low, 1 mm with half the gate capacitors left 79 mV at ff_hot; 11 nA off at 85 C

* hold on vout
* Below about 0.5 V of VIN nothing conducts, and the pass device couples about 2 pF of the ramp
* onto pg and VOUT together. These slow VOUT into the light load until the clamp turns on.
xch1 VOUT VSS cap_cmim w=57.7u l=57.7u $ three 5 pF units, two left 67 mV at ss_cold and 2.0 V
xch2 VOUT VSS cap_cmim w=57.7u l=57.7u
xch3 VOUT VSS cap_cmim w=57.7u l=57.7u

* wire estimates
xwcg cg VSS cparasitic c=50f
xwout VOUT VSS cparasitic c=50f $ branch from the pass drain to the clamp and the hold capacitors
xwrunb runb VSS cparasitic c=5f
.ends ldo_discharge
