More inner-stage gain made the loop ring
========================================

Longer channels in the first two stages were tried to raise their gain product
above about 100. With the stage-1 NMOS at 5u/0.25u the closed-loop core bench
at tt rang with 14.3 mV over the last 2 ns of amplify, and with both stages at
3u/0.5u it oscillated with 119 mV. With the CMOS stage 1 and every stage-1 and
stage-2 device at L = 0.3 um, the same bench rang with 92 mV at tt and 143 mV
at ff_cold, and stage 1 alone at L = 0.3 um still gave 117 mV at ff_cold
(schematic). Each added factor of gain lengthened the delay through the two
stages while the output kept slewing, so the overshoot grew past the dead zone
and the ring settled into a limit cycle. The stages stay at L = 0.18 um, and
the stage-1 gain is raised at the same delay by driving the PMOS gate from the
summing node as well.
