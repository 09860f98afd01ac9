Comparator thresholds outside their ideal in the stage
======================================================

The in-stage thresholds of the first sub-ADC, found by bisection on the
stage testbench (schematic), were +142.75 mV and -142.5 mV at tt,
+139.25 mV and -139.3 mV at ss_cold, +137.25 mV and -138.2 mV at ss_hot,
+142.75 mV and -142.5 mV at ff_cold, and +142.75 mV and -144.2 mV at ff_hot,
against +0.6 mV of offset for one comparator alone. Both thresholds moved
outward by about the same amount, which a common-mode shift on the input
pair produces. The comparators latched 0.02 ns after PS fell, as the
bootstrapped input switches opened and dipped VINP and VINM in common mode
for about 0.2 ns, and each StrongARM weighed its input pair against a
reference pair held at 0.6 V by the ladder. At ss_cold the threshold moved
by about -1.5 mV for each millivolt of input common mode, so the dip during
integration accounts for the 14 mV. LATCH was not moved by itself in this
design to confirm the split between dip and other kicks.

The comparators now sample the input on their own capacitors, as the MDAC
does, and compare held charge rather than the input pins. Their inputs are
released by PS and their top plates by PSE, and they are enabled only once
their plates sit on the references, so the turn-off dip of any input switch
no longer reaches a decision. The thresholds measured in the same way are
listed in the decision design runs.
