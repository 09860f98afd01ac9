Stage-1 supply filter made the output creep
===========================================

With stage 1 on VDDF (VDD through 490 ohm into 10 pF), the stage bench at
ss_cold gave 0.86 mV of differential output ripple over the last 2 ns of
amplify, against a limit of 1 mV, and three mismatch samples at ss_cold
(seed 7) gave 1.11 mV, 1.24 mV and 1.01 mV (schematic). The ripple was a creep
of 0.4 mV/ns to 0.7 mV/ns on the conversions with a residue of 0.45 V.

The stage-1 current falls while the inverters slew and rises again as they
settle, so the 47 mV drop across the filter resistor changes during amplify.
In the stage bench with the core's inner nodes saved (core_probe in
design/core.toml) VDDF was 1.038 V at 3 ns into amplify and still falling at
12.4 ns (1.030 V), with a time constant of about 6 ns. The drop moves both
stage-1 trip points together, and the half whose output pair is weakly on
follows while the other holds, so the common-mode drift turns into a
differential creep.

Stage 1 now runs from a tail current source whose gate is BIASP, the reference
diode node referred to VDD. The stage-1 PMOS gates are held in reset at
0.23 VDD from an rppd divider in dzbias, because a diode on the tail node
would set a current that fights the tail's. TAIL has only its wire and
junction capacitance and settles within a fraction of a nanosecond. The creep
is gone: the output ripple is 0.38 mV at ss_cold and at most 0.46 mV at every
corner, and ten mismatch samples at ss_cold (seed 7) give 0.09 mV to 0.53 mV.
The residue error at ss_cold is now 2.2 mV, as the note Dead zone too wide at
the slow corners explains.
The tail is mirrored from BIASP rather than from a diode on BIASN, because a
tail biased through BIASN had no current during the first tracking phase at
60 MS/s and the first residue at ss_cold was 128 mV off (7.6 mV with BIASP).

With the tail the residue error at ss_cold rose to 2.44 mV against the
1.5 mV stretch limit (note Dead zone too wide at the slow corners), so the
filter was tried again, smaller, with the common-mode trim of the ringamp
(2 fF from PA onto each summing node). Single stage runs at ss_cold
(schematic, --at fclk=40e6) gave the figures below.

============== ============ =============== ==========================
Filter         Error (mV)   Ripple (mV)     Supply-ripple error (mV)
============== ============ =============== ==========================
490 ohm        0.97         0.95            2.76
360 ohm        1.23         0.91            1.82
245 ohm        1.51         0.51            2.55
360 ohm, trim  1.01         0.67            not run
============== ============ =============== ==========================

The 360 ohm filter with the trim met every row of the stage testbench at
every corner (at most 1.01 mV of error and 0.67 mV of ripple), but inputs
within a millivolt of a threshold, whose decisions start amplify about
0.45 ns later, left 1.75 mV to 1.83 mV of output ripple in every conversion
at ss_cold (near-threshold run of the decision design runs). The filter's
drift is still under way when amplify ends that early. The tail with the trim
gives 0.69 mV to 0.80 mV in the same run, apart from the first conversion
after power-up, so the stage keeps the tail. The runs are in
/work/runs/main/filt, filt_2.5, filt_1.75, filt_s_2.5, final/decision and
tail_s.
