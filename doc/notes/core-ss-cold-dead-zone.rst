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
or ff_cold.

The stage later met its rows at ss_cold (0.33 mV of residue error) without a
fix of the dead zone. The 490 ohm stage-1 supply filter let the stage-1 trip
points drift until the end of amplify (see the note Stage-1 supply filter made
the output creep), and that drift pulled the output across the dead zone at
0.4 mV/ns, at the price of 0.86 mV of output ripple. With the filter replaced
by a tail current source the creep is gone and the dead zone shows again: the
stage bench gives a residue error of 2.22 mV at ss_cold and 1.18 mV at ss_hot
(schematic), inside the 4 mV limit, and ten mismatch samples at ss_cold
(seed 7) give 1.26 mV to 2.53 mV. The closed-loop core bench at ss_cold gave
3.62 mV with the filter and gives 1.33 mV with the tail.

Two ways to narrow the dead zone at ss_cold alone were tried in the stage
bench with the tail (schematic):

1. Gate devices and their replicas at a longer channel with the same W/L,
   which lowers their NMOS threshold at ss_cold and leaves the translinear
   bias elsewhere unchanged. At L = 0.25 um the loop rang (3.2 mV of ripple
   at ss_cold). At L = 0.18 um the error at ss_cold fell to 0.72 mV with
   0.82 mV of ripple, but three mismatch samples (seed 7) gave up to 3.17 mV
   of ripple. L = 0.15 um and 0.16 um gave 2.0 mV and 1.65 mV of error.
2. Gate devices and replicas twice as wide at L = 0.13 um, for matching. The
   wider gate drops about 20 mV less at ss_cold, and that alone made the loop
   ring: 1.55 mV of ripple, and 11.4 mV in one mismatch sample.

The operating point at ss_cold therefore has no room to narrow, and the dead
zone stays as drawn. Still open: about 2.2 mV of the 4 mV residue budget goes
to the dead zone at ss_cold. A dead zone that narrows late in amplify, timed
from PA, has not been tried.
