.subckt ldo_discharge VOUT VSS DVDD RUN_D

* inverter on dvdd
* Driven from the logic supply, so that the output is held low while VIN is still too low for any
* VIN-domain gate to act: during a supply ramp with EN low, and while VIN returns after a drop.
xip runb RUN_D DVDD DVDD sg13_hv_pmos w=2u l=0.45u $ thick oxide, only 1.08 V of gate drive at ss_cold
xin runb RUN_D VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum

* output pull-down, off once run is high
xmd VOUT runb VSS VSS sg13_hv_nmos w=20u l=0.45u $ sinks the pass device's leakage with VOUT under 0.1 V
.ends ldo_discharge
