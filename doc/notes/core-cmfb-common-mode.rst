CMFB does not set the output common mode
========================================

With the input common mode 50 mV below VCM (stage bench, incm = -0.05) the
output common mode settled at 0.517 V to 0.532 V at the five corners, and at
0.703 V to 0.718 V with the input 50 mV above VCM, so every conversion broke
the stage's own 50 mV rule (schematic, with the stage-1 tail). The switched-
capacitor CMFB then had 2 fF sense capacitors on the stage-1 NMOS gates
against 150 fF of auto-zero capacitance, and moved nothing.

Each half returns its stage-1 gates to their auto-zeroed levels, which pins the
common mode of the summing nodes. The charge on the summing nodes then gives
an output common-mode error y = c0 + 2 incm + 2.36 x, where x is the
common-mode shift of the summing nodes and c0 is the charge that the MDAC's
switches leave at the sampling instant. Measured in the stage bench with the
core's inner nodes saved, c0 is 49 mV at ss_cold, 56 mV at tt and 69 mV at
ff_cold, and scales with VDD. A CMFB with sense capacitors Cs on the NMOS gates
against an auto-zero capacitor Caz divides y by 1 + T with
T = 2.36 x 2Cs/Caz, while the NMOS gate then carries only 1/(1 + T/2.36) of
the differential signal. Both stage-1 gates pin x in the plain circuit, and
with the tail only the NMOS gates do, because the tail fixes the PMOS current.

The 1 um refresh switches left the outputs at 0.55 V instead of VCM at the end
of reset at ss_cold, so the CMFB's reference itself was wrong there. They are
4 um now (0.600 V at ss_cold). Three ways to give the CMFB authority over x
were tried in the stage bench with the inner nodes saved (schematic):

1. A PMOS-input stage 1 on the tail, with the NMOS loads diode-connected in
   reset and their gates on the CMFB alone, which leaves x free. The stage-1
   transconductance halves: the residue error was 2.09 mV at tt, and with 1.5
   times the stage-1 current 1.30 mV at tt and 5.40 mV with 12.1 mV of ripple
   at ss_cold.
2. A complementary stage 1 with the PMOS tail and an NMOS tail whose gate is
   the CMFB node, which rejects x on both sides. Two current sources in series
   leave reset undefined (the NMOS tail sat at 27 mV), a 4 kOhm resistor beside
   a smaller NMOS tail cured that but the common-mode loop then limit-cycled
   with 50 mV pp at tt, and with a 60 fF hold capacitor it settled at tt with
   the common mode 25 mV high from the tail-gate switch charge. At ss_cold the
   stack of tail, PMOS, NMOS and tail left the stage-1 PMOS 0.14 V of drain
   voltage, and the residue error was 5.5 mV.
3. The inverter stage 1 on the tail with passive sense capacitors on the NMOS
   gates against a smaller NMOS auto-zero capacitor. With the PMOS side held by
   the tail, the stage-1 output common mode sees twice the differential
   resistance, and the common-mode loop limit-cycled (36 mV pp, 40 fF against
   25 fF). A local common-mode load, 3 fF from each stage-1 output to the tail
   gate fed through 10 kOhm, stopped that. The widest range came with 40 fF
   sense capacitors on the full 150 fF and 2 fF from each NMOS gate to PA,
   which cancels most of c0: -50 mV to +35 mV at ss_cold over the input
   range. The output ripple at ss_cold was then 1.35 mV at the nominal input
   common mode without the PA capacitors and 2.04 mV at incm = +0.05 with
   them (limit 1 mV), and the residue error 2.3 mV. These runs had the
   dead-zone gate at L = 0.18 um. Repeated on the stage as it now stands
   (stage bench, ss_cold and tt, incm = -0.05, 0 and +0.05), the same CMFB
   gave -50 mV to +44 mV at ss_cold and -55 mV to +28 mV at tt, with
   1.27 mV and 0.80 mV of output ripple and 3.13 mV of residue error at
   ss_cold.

A fourth round kept the inverter stage 1 and its tail and first tried two
ways of acting on the common mode during amplify. Their figures are in the
common-mode runs of that work (/work/runs/cmfb), and both broke the output-ripple row at
ss_cold:

4. Sense capacitors from OUTP and OUTM onto the stage-1 tail gate, refreshed
   to BIASP in reset. The measured T was only 0.6 to 0.75, because the tail
   mirrors BIASP at a large overdrive and so has less than half the
   transconductance per microampere of the stage-1 NMOS. The common-mode loop
   limit-cycled at tt (56 mV pp, 3 ns period) until a 50 kOhm to 100 kOhm
   filter was put in series with the tail gate. Filtered, it reached
   -42 mV to +72 mV at ss_cold, but the output ripple at ss_cold was 14.9 mV
   at the nominal input common mode.
5. An OTA that integrates the output common mode during amplify and moves both
   NMOS gates through 40 fF. The common mode settled within 40 mV of VCM at
   ss_cold, but the output ripple was 4.3 mV to 17 mV at ss_cold (6.2 mV and
   8.3 mV at the nominal input common mode) and 1.4 mV at tt. A fast
   integrator (about 1 ns) rang with the ringamp's own common-mode loop at a
   3 ns period, and a slow one (about 3 ns) was still moving the common mode
   at the end of amplify, which restarted the output pairs. The same 40 fF on
   each NMOS gate to VSS with the CMFB as it was gave 0.31 mV of ripple and
   2.51 mV of residue error at ss_cold, so the capacitance on the gates costs
   nothing and the motion during amplify is what breaks the row.

A sixth attempt acted between conversions only. At the end of amplify SNS, the
average of the outputs through 25 fF sense capacitors, is sampled onto SH. While
PA is low an OTA compares SH with a copy of the same path held at VCM and
integrates the difference onto a 0.5 pF hold capacitor H. At PA rising CN, the
common plate of two 40 fF capacitors on the stage-1 NMOS gates, steps from VCM
to H and stays there, so the summing nodes take the shift x at the start of
amplify and nothing moves later. Each conversion removes a third to two
thirds of the error of the next, and 12% of the correction leaks onto CN
every cycle. H is
precharged to VCM on PRE through wide switches, because a mid-rail switch
barely conducts at ss_cold.

At the nominal input common mode every conversion stayed within 32 mV of
VCM at every corner. The residue error fell at ss_cold (2.28 mV against
2.44 mV) and ss_hot (0.74 mV against 1.26 mV) and rose by at most 0.08 mV
elsewhere, and the output ripple is at most 0.41 mV (ss_hot). With the
input 50 mV off VCM the failures per run of nine conversions fell from 9 to 1
or 2, except at ff_hot with incm = -0.05 (5). The first conversion after
wake-up carries the uncorrected error and the second up to two thirds of it.
The loop also settles 15 mV to 23 mV below VCM at the fast corners, which
leaves ff_hot at -53 mV with the input 50 mV low, and the 25 mV aim is missed
at every corner. The settled offset was not explained. The loop sees the outputs when PA falls
while the residue is read when SAMPLE_NEXT falls, and the switch charge on SNS
and on the outputs differs between corners, so both are candidates.

The sampled CMFB is not kept: it still
failed one to five conversions per run with the input 50 mV off VCM, it
raised the power-down current at ff_hot from 0.77 uA to 1.14 uA and the
supply-ripple error at ss_cold to 3.26 mV over three of four ripple phases,
and it added an OTA and 22 devices to a stage run that is already near its
CPU budget. Its runs are in /work/runs/cmfb/after (schematic, commit 4c8c95e
of that work, not part of the stage).

The stage keeps the plain CMFB and takes the switch charge c0 out with a
common-mode trim of 2 fF from PA onto each summing node, which moves the
output common mode down by about 10 mV. At the nominal input common mode the
output common mode is then within 16 mV of VCM at every corner (stage runs
in /work/runs/main/tail_s and final2/core, schematic). The fault
stays open: the output common mode still moves by about 1.9 mV per mV of
input common mode, so the stage is specified for an input common mode of
VCM +- 15 mV. At ss_cold the output common mode left the 50 mV window with
the input common mode 20 mV above VCM (/work/runs/main/final2/core/incm_range_0.02),
and the figures at +-15 mV are in the ringamp core design runs. On the
stage of the note Output ripple after large steps the output common mode is
within 11 mV of VCM at the nominal input common mode and within 38 mV at
VCM +- 15 mV (sign-off run of the README, and doc/runs/core.rst, section 7).
