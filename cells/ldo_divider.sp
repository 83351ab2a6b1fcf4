.subckt ldo_divider VOUT FB VSS
* rf1 = 2 rf2, so fb = vout / 3 = 0.4 V at 1.2 V
* Six equal rppd units, four in rf1 and two in rf2, so the ratio holds by construction and the
* units can be interleaved. The search never sees the divider, so only area sets its matching.
* From the kit's mismatch terms the 1.5 x 173 um units give 0.77 mV sigma at the output, a third
* of the 0.5 um segments, and their bodies put about 70 fF on fb.
xrf1a VOUT m1 VSS rppd w=1.5u l=173u $ 29.9 kohm
xrf1b m1 m2 VSS rppd w=1.5u l=173u
xrf1c m2 m3 VSS rppd w=1.5u l=173u
xrf1d m3 FB VSS rppd w=1.5u l=173u
xrf2a FB m4 VSS rppd w=1.5u l=173u $ rf2 59.7 kohm, 6.7 uA at 1.2 V
xrf2b m4 VSS VSS rppd w=1.5u l=173u
* cf1 across rf1
* About 0.3 pF of gate and unit bodies on fb keeps the pole below three times the zero for any
* cf1. At 1 pF the pole sits at 2.3 times the zero, near 1.4 and 3.2 MHz, and the lead adds
* 3 to 4 degrees of phase margin over 0.1 pF.
xcf1 VOUT FB cap_cmim w=25.8u l=25.8u $ 1.0 pF at 1.5 fF/um2
.ends ldo_divider
