Stage 2 loaded stage 1
======================

The first CMOS stage 1 (4u and 8u at L = 0.18 um, 75 uA at tt) drove a stage 2
of the same current density (4u NMOS, 8u PMOS, 110 uA) whose PMOS gate was
coupled from A1 through 54 fF. The closed-loop core bench at tt ended 82 mV
from target with 13.6 mV of ripple, and an open-loop AC run of one half put
the stage-1 pole at 92 MHz (schematic). The stage-2 gates and their Miller
capacitance made up most of the load on A1. Stage 2 is now a quarter of stage
1 (1u NMOS, 2u PMOS, 18 uA at tt) with 19 fF of coupling, which moved the
stage-1 pole to 220 MHz at tt and brought the error below 1 mV. Halving stage
2 again to 10 uA was also tried. It limit-cycled at tt with 58 mV of ripple
when the dead-zone gate was 1u/2u, and at ff_cold with 129 mV when the gate
was 0.5u/1u, because the stage-2 output then slews too slowly across its
swing.
