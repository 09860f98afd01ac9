Late output kick timing at the slow corners
===========================================

The late output kick steps both ringamp outputs up once the loop has stopped,
so that each half ends at the upper edge of its dead zone (see the note Dead
zone too wide at the slow corners). At ss_cold the loop stops between 6 ns
and 7.5 ns after PA rises, the return from the kick takes about 1.5 ns, and
the last 2 ns of amplify begin about 8.2 ns after PA. A kick that lands early
meets the last ring of the first conversion after wake-up and leaves that
conversion at the wrong edge. A kick that lands late is still settling in the
ripple window.

Every attempt below was run in the stage bench at 40 MS/s with the core's
inner nodes and the kick saved (core_probe in design/core.toml with the kick
node added, schematic). The
baseline without the kick is 2.44 mV of residue error and 0.34 mV of output
ripple at ss_cold, and 1.26 mV and 0.32 mV at ss_hot. The results are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 14 18 18

   * - Kick
     - Corner
     - Residue error (mV)
     - Output ripple (mV)
   * - from PAB through 50 kOhm into 150 fF, no restore in reset, 7.1 ns
       (8.7 ns on the first conversion)
     - ss_cold
     - 0.45
     - 6.42
   * - falling delay node restored in reset, 96 fF, 6.0 ns
     - ss_cold
     - 1.16
     - 1.66
   * - 105 fF, 6.5 ns
     - ss_cold
     - 1.49
     - 0.82
   * - 113 fF, 6.9 ns
     - ss_cold
     - 0.40
     - 1.44
   * - 108 fF, 6.65 ns
     - ss_cold
     - 0.86
     - 0.73
   * - the same, 6.9 ns
     - ss_hot
     - 0.29
     - 1.90
   * - ramp through 50 kOhm into 19 fF (about 1 ns), from 5.6 ns
     - ss_cold
     - 0.47
     - 2.14
   * - 60% of the step through a capacitive divider, 6.5 ns
     - ss_cold
     - 1.10
     - 1.46
   * - twice the step (1.7 um capacitors), 7.0 ns and 6.8 ns
     - ss_cold
     - 0.91 and 0.78
     - 5.84 and 3.86
   * - step down instead of up, 6.5 ns
     - ss_cold
     - 1.44
     - 1.76
   * - OUTP up and OUTM down, 6.65 ns
     - ss_cold
     - 1.44
     - 2.88
   * - rising delay node, first inverter tripping near the NMOS threshold,
       108 fF (4.3 ns and 3.8 ns)
     - ss_cold, ss_hot
     - 1.76, 1.50
     - 0.56, 0.64
   * - the same with 162 fF (6.05 ns and 5.3 ns)
     - ss_cold, ss_hot
     - 1.31, 0.78
     - 1.56, 1.11
   * - rising delay node, first inverter near mid-rail, 150 fF (6.5 ns and
       6.1 ns)
     - ss_cold, ss_hot
     - 1.83, 0.39
     - 1.04, 0.33
   * - the same with 156 fF (6.7 ns), the best found
     - ss_cold
     - 0.64
     - 0.87

A larger step does not return faster. The inner stages overshoot and the
output rings through the last 2 ns. A smaller step or a ramp gives the stages
less overdrive, so the output crosses the dead zone too slowly. Stepping down
or stepping the halves apart hands the return to the output PMOS, which did
worse. The delay from a falling node grew by 4% from ss_cold to ss_hot, while
the loop at ss_hot wants its kick earlier, so the delay node now rises and the
first inverter trips near mid-rail. A first inverter that trips near the NMOS
threshold shortened the delay at ss_hot by 13%, which put the kick into the
last ring of one conversion there.

The best timing (156 fF) was then run in ten mismatch samples at ss_cold
(seed 7). The output ripple of the first seven samples was 1.28 mV to 2.76 mV,
against 0.09 mV to 0.53 mV without the kick, so the kick was removed from the
ringamp.
