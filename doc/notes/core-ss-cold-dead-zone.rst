Dead zone too wide at the slow corners
======================================

The closed-loop core bench at ss_cold ends each conversion at an edge of the
dead zone. The residue errors range from -3.7 mV to +4.2 mV and change sign
with the direction from which the output approaches its final value, so the
worst error after the common offset is removed is 4.2 mV against 1.4 mV
(schematic). At ss_hot the same effect gives 1.9 mV. At 1.08 V and -40 C the
two replica stacks in dzbias run out of headroom, DZN sits near VDD and DZP
near VSS, and the dead-zone gate still drops about 0.28 V at the stage-2
current. The output pair is then off over about 0.3 V of stage-2 output, or
about 1.5 mV at the summing node. Wider gate devices, a PMOS gate with its
body tied to its source, a smaller stage-2 current and longer output devices
were tried, and each one that narrowed the dead zone made the loop ring at tt
or ff_cold. No fix has been found yet.
