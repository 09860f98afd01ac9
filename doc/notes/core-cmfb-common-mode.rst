CMFB does not set the output common mode
========================================

With the input common mode 50 mV below VCM (stage bench, incm = -0.05) the
output common mode settles at 0.517 V to 0.531 V at the five corners, and at
0.703 V to 0.718 V with the input 50 mV above VCM, so every conversion breaks
the stage's own 50 mV rule (schematic, with the stage-1 tail). The switched-
capacitor CMFB has 2 fF sense capacitors on the stage-1 NMOS gates against
150 fF of auto-zero capacitance, and moves nothing.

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

None of these keeps the output-ripple row at ss_cold, so the stage carries
none of them and the fault is open. The best range that keeps every row is
the plain one above (1.9 mV of output per mV of input common mode). Common-mode
authority needs either more stage-1 bias current at ss_cold, where the
differential loop has no margin left, or a common-mode amplifier that does
not share the stage-1 gates; neither has been tried.
