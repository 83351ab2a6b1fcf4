.subckt ldo_discharge VOUT VSS DVDD RUN_D

* inverter on dvdd
* Driven from the logic supply with thin devices, so that the output is pulled low while VIN is
* still too low for any VIN-domain gate to act: during a supply ramp with EN low, and while VIN
* returns after a drop.
xip runb RUN_D DVDD DVDD sg13_lv_pmos w=2u l=0.13u $ thin oxide, switches from about 0.4 V of DVDD
xin runb RUN_D VSS VSS sg13_lv_nmos w=1u l=0.13u $ half of xip

* output pull-down, off once run is high
xmd VOUT runb VSS VSS sg13_hv_nmos w=100u l=0.45u $ sinks tens of uA of pass leakage with VOUT near 0
.ends ldo_discharge
