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
by a tail current source the creep is gone and the dead zone shows again. On
the stage with the decision timing of the sub-ADC front end, the stage bench
gives a residue error of 2.44 mV at ss_cold and 1.26 mV at ss_hot, so the
stretch limit of 1.5 mV is missed at ss_cold (schematic).

Why the gate cannot be narrowed at ss_cold
------------------------------------------

With the core's inner nodes saved at ss_cold, the NMOS gate device sits in
saturation with DZN at 1.037 V and its source BNP at 0.27 V, while the output
NMOS needs about 0.5 V on BNP to conduct. BPP ends between 0.57 V and 0.78 V.
For both output devices to be weakly on, the gate would have to carry the
stage-2 current with the 0.04 V that VDD - Vthn - |Vthp| leaves at 1.08 V and
-40 C, which needs a gate drive above VDD. A wider gate moves in the
subthreshold region by about 20 mV per doubling, and the changes that moved
it further slowed stage 2 until the loop rang.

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

Late output kick, tried and removed
-----------------------------------

A third attempt left the dead zone as drawn and made each conversion end at
the same edge of it. Each half of the ringamp is its own loop through its feedback
capacitor, so the error of a half is set by the edge at which it stops. A
delayed copy of PA, made in the ringamp from an rppd and cap_cmim delay and
two inverters, stepped both outputs up by about 6 mV through 2.2 fF each once
the loop had stopped. Each half then returned from above and stopped at the
upper edge of its own dead zone, so the difference of the two edges becomes
part of the common offset. At tt and the fast corners the output pair is
weakly on, and the kick is settled as an ordinary small step.

The kick landed 6.7 ns after PA rose at ss_cold and about 6% earlier at
ss_hot. It must come after the last ring at ss_cold, which ends
near 7 ns on the first conversion after wake-up, and it must settle before the
last 2 ns of amplify, which begin about 8.2 ns after PA. The delay node rose
through 50 kOhm into 156 fF and was discharged in reset by an NMOS on PAB, so
that every conversion started from the same level. Its first inverter tripped
near mid-rail.

The stage bench at 40 MS/s gave the figures in the following table
(schematic, ``make dz-matrix`` on the ringamp with the kick).

.. list-table::
   :header-rows: 1

   * - Corner
     - Residue error before (mV)
     - Residue error with the kick (mV)
     - Output ripple before (mV)
     - Output ripple with the kick (mV)
   * - tt
     - 0.55
     - 0.43
     - 0.43
     - 0.34
   * - ss_cold
     - 2.44
     - 0.64
     - 0.34
     - 0.87
   * - ss_hot
     - 1.26
     - 0.32
     - 0.32
     - 0.48
   * - ff_cold
     - 0.42
     - 0.41
     - 0.15
     - 0.15
   * - ff_hot
     - 0.65
     - 0.64
     - 0.12
     - 0.12

Every other locked row was met at every corner with the kick. The output
ripple at ss_cold rose from 0.34 mV to 0.87 mV, and mismatch broke it: the
first seven of ten mismatch samples at ss_cold (seed 7) gave 1.28 mV to
2.76 mV of output ripple against the 1 mV limit, with 0.66 mV to 1.13 mV of
residue error. At tt the first six samples gave 0.44 mV to 0.88 mV of residue
error and 0.36 mV to 0.74 mV of ripple. The remaining samples were not run. The first conversion after wake-up, whose
next-stage capacitors start empty, still rings when the kick lands, and in
the other conversions the inner stages can carry the return across the dead
zone to its lower edge, where the output pair creeps in the last 2 ns. No
timing of the kick was found that keeps the ripple under 0.5 mV at ss_cold,
and the offsets of the mismatch samples move the dead-zone edges against a
timing window of a few tenths of a nanosecond. The kick was removed. The
attempts are listed in the note Late output kick timing at the slow corners.

With the tail, the dead zone cost 2.44 mV of residue error at ss_cold
(1.26 mV at ss_hot), and the stretch limit of 1.5 mV was missed at ss_cold.
Three recorded attempts (longer gate devices, wider gate devices, the late
output kick) did not close it without breaking the output ripple, and a
fourth, the tail with the common-mode trim that the stage now carries, gave
1.94 mV at ss_cold (/work/runs/main/tail_s).

The supply filter was tried again at 360 ohm with the trim, and its drift
ended every conversion at one edge of the dead zone (1.01 mV at ss_cold), but
it left 1.75 mV of output ripple for inputs near a threshold (note Stage-1
supply filter made the output creep). The stage keeps the tail and the trim.
Still open: the dead zone at 1.08 V and -40 C costs 1.94 mV of residue error
at ss_cold (stage testbench of the sign-off run on commit 0fc9d7e,
schematic), inside the 4 mV limit and over the 1.5 mV stretch limit. Only a
faster ringamp at the slow corners, which would let a narrower dead zone
stop, or a gate drive above VDD would narrow it.
