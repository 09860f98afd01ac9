Bootstrapped top-plate switch remembered the previous conversion
================================================================

The first MDAC drew its top-plate switch as two bootstrapped units from VREFM
to the summing node. In the sampling bench at tt (schematic), the held
differential input then carried part of the previous conversion: the DC
conversion after +0.45 V came out 0.22 mV high and the one after -0.45 V came
out 0.20 mV low, input-referred. The bootstrapped gate settled 10 mV lower
after a conversion that left the summing node high, because the charge that
the bootstrap capacitor gains or loses while its gate rises depends on the
summing-node voltage at turn-on, and that voltage is the last residue. The
channel charge that the switch injects at the sampling instant followed the
gate. The top-plate switch is now a plain NMOS (30 um, four fingers) driven by
PSE, whose gate always swings to VDD and whose source sits at VREFM, so its
charge is the same in every conversion. After the change the DC errors follow
the input alone (a gain error of -0.02 %) and inj_mv is 0.14 mV at tt.
