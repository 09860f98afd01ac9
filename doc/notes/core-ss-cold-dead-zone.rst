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
stage-2 current with the 0.04 V that VDD - Vthn - \|Vthp\| leaves at 1.08 V and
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

Gate drive past the rails, tried and removed
--------------------------------------------

Three further attempts kept the gate devices as drawn and drove their gates
past the rails in amplify, so that they could carry the stage-2 current with
the 40 mV that the output pair leaves at 1.08 V and -40 C. In each of them
the ringamp's gate switches took DZNB and DZPB instead of DZN and DZP. A
switch in dzbias joined DZNB to DZN and DZPB to DZP in reset and opened at
the start of amplify, and a cap_cmim from a node that rises with PA kicked
DZNB up, while one from a node that falls kicked DZPB down.

1. Plain kick, replica widened. Capacitors of 2 um by 2 um from PA and PAB
   moved the amplify levels by +0.17 V (DZNB) and -0.09 V (DZPB) at tt. The
   replica gate devices XMDN1 and XMDP1 were widened to 6 um and 3.5 um, which
   brought the tt levels back within 8 mV of the drawn ones. At ss_cold the
   replica already sits near its rail, so the widening took back only part of
   the kick, and the amplify levels moved by +0.04 V (DZNB at 1.08 V) and
   -0.10 V (DZPB). The same kick without the widening (run e1) rang at tt and
   at ss_hot.
2. Kick scaled by a headroom detector. A PMOS diode of 4 um and an NMOS diode
   of 2 um over a 1 um mirror of BIASN gave a node Y near VDD - Vtn - \|Vtp\|
   (0.28 V at tt, 0.07 V at ss_cold). The kick plates swung between Y and VCM,
   so the kick grew as the headroom shrank, and replica gate devices of 0.8 um
   and 1.1 um took back the part at tt. Without a clamp on Y the kick at
   ff_hot fell short of the part that the replica took back, and the dead zone
   there widened (run b1), so an NMOS diode of 8 um was added on Y (run b2). Y
   falls about half as far from tt to ss_hot as from tt to ss_cold, so ss_hot
   got +0.06 V and -0.08 V.
3. Kick enabled by a starved-replica detector. A mirror of the output PMOS
   replica (27.6 um on PMID, in 12 fingers) against a copy of XMFP tripped
   when the PMOS stack carried less than about 30% of the current of XMFP. The
   stack carries 18% at ss_cold and 60% to 88% at the other four corners. The
   switches therefore stayed closed there, with the gate levels within 7 mV of
   the drawn ones, and the stage at tt, ss_hot and ff_cold gave the figures of
   the drawn circuit within 0.05 mV. At ss_cold a NAND of PA and the detector
   opened the switches and kicked through 6 fF against hold capacitors of
   24 fF and 13 fF (run c1, +0.11 V and -0.11 V), or of 37 fF and 30 fF
   (run c4, +0.08 V and -0.07 V). The sense device is drawn in fingers
   because the kit's model gives a single-finger PMOS of 20 um only about a
   third of the current per micrometre of a 10 um one.

The gate levels above come from dzbias alone, with the ringamp's gate switches
and gate devices, in a transient of 1.5 us at 40 MHz (/work/runs/dz2/dc). The
ss_cold levels of attempt 1 come from the stage testbench with the core's
inner nodes saved (/work/runs/dz2/probeA_ss_cold).

Every run is the stage testbench at 40 MS/s on the schematic, made by
``signoff sim signoff/kedring.toml stage --corner CORNER --samples 0 --at
fclk=40e6 --out /work/runs/dz2/RUN_CORNER -j 1``, with the netlist of each
run in its folder. The figures are given in the following table, beside those
of the sign-off run on commit eb58340
(/work/ci-clone/build/signoff/kedring/spec/stage/CORNER).

.. list-table::
   :header-rows: 1

   * - Circuit
     - Run
     - Corner
     - Residue error (mV)
     - Output ripple (mV)
   * - as drawn
     - sign-off run, eb58340
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 0.57, 1.94, 1.25, 0.42, 0.65
     - 0.44, 0.47, 0.31, 0.15, 0.12
   * - 1, plain kick without the widening
     - e1
     - tt, ss_cold, ss_hot
     - 0.55, 0.50, 0.44
     - 0.88, 0.32, 1.44
   * - 1, plain kick with the widening
     - a
     - tt, ss_cold, ff_cold
     - 0.51, 0.98, 0.41
     - 0.21, 0.62, 0.14
   * - 2, no clamp
     - b1
     - tt, ss_cold, ff_hot
     - 0.53, 0.25, 1.30
     - 0.27, 0.41, 0.20
   * - 2, clamp
     - b2, and b2_mm_ss_cold (nominal run)
     - ss_cold, ss_hot, ff_cold, ff_hot
     - 0.25, 0.83, 0.43, 0.69
     - 0.41, 0.84, 0.14, 0.12
   * - 2, clamp, 5 um kick capacitors
     - b3
     - ss_cold, ss_hot
     - 0.44, 0.48
     - 0.83, 1.17
   * - 3, larger kick
     - c1
     - ss_cold, tt, ss_hot, ff_cold
     - 0.52, 0.57, 1.24, 0.42
     - 0.37, 0.39, 0.32, 0.14
   * - 3, smaller kick
     - c4_mm_ss_cold (nominal run)
     - ss_cold
     - 0.96
     - 0.65

Attempts 2 and 3 were also run in ten mismatch samples at ss_cold (seed 7),
by ``signoff sim signoff/kedring.toml stage --corner ss_cold --samples 10
--seed 7 --at fclk=40e6 --out /work/runs/dz2/RUN -j 3`` (``-j 2`` for
b2_mm_ss_cold). The results are in the next table, beside the drawn circuit
(/work/runs/main/final2/core/mismatch_ss_cold).

.. list-table::
   :header-rows: 1

   * - Circuit
     - Run
     - Residue error (mV)
     - Output ripple (mV)
   * - as drawn
     - mismatch_ss_cold
     - 1.40 to 2.60
     - 0.16 to 0.95
   * - 2, clamp
     - b2_mm_ss_cold
     - 0.31 to 1.08
     - 0.24 to 1.99 (sample 4), and 1.10 in sample 10
   * - 3, larger kick
     - c1_mm_ss_cold
     - 0.46 to 1.35
     - 0.28 to 1.003 (sample 4)
   * - 3, smaller kick
     - c4_mm_ss_cold, samples 1 to 5
     - 0.79 to 1.74
     - 0.36 to 1.31 (sample 4)

The c4 run was stopped after five samples, because its nominal run had
already missed the 0.5 mV ripple target.

Every attempt narrowed the dead zone at ss_cold and brought the residue error
well under the stretch limit, but none kept the output ripple. The ripple
does not fall steadily with the boost. A boost that leaves the output pair
just on makes the output creep through the last 2 ns (run a, 0.62 mV, and
run c4, 0.65 mV, both on the second conversion), a larger one left 0.83 mV
(run b3), and any boost at ss_hot left 0.84 mV to 1.44 mV there. In mismatch
the first conversion after wake-up rang in sample 4 at every boost that was
tried (1.99 mV, 1.003 mV and 1.31 mV, against 0.15 mV as drawn). At ss_cold
DZNB reached 1.25 V and TPP -0.23 V, so the junctions of the gate switches
were forward-biased by at most 0.17 V and 0.23 V, and no terminal pair saw
more than 1.31 V. The dead-zone gate, dzbias and the core are back as drawn
at eb58340.

The dead zone at 1.08 V and -40 C is as drawn. With the stage currents of
the note Output ripple after large steps (a 33 kOhm reference, with the
dead-zone gates biased as before) the residue error is 1.24 mV at ss_cold
and 1.34 mV at ss_hot, inside the 1.5 mV stretch limit (sign-off run of the
README, schematic). Why the error at ss_cold fell was not traced.
