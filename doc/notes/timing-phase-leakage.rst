Parked leakage of the phase outputs
===================================

With every output PMOS drawn at L = 0.13 um, the phase generator testbench
gave 0.34 uA of parked current at ff_hot with the clock stopped (schematic).
A DC run with the output stages removed showed about 0.23 uA of that in the
drivers, mostly in the PMOS of the six outputs that park low. At ff_hot an
sg13_lv PMOS leaks 1.3 nA/um at L = 0.18 um against 4.3 nA/um at 0.13 um, for
about two thirds of the drive. Those PMOS, and the PMOS of the inner nodes
that park low, are now drawn at 0.18 um and about 1.5 times wider, and the
parked current at ff_hot is 0.21 uA.
