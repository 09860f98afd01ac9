Ringing of the first amplify after power-up
===========================================

In the near-threshold design runs the first conversion of every stage run
had far more output ripple than the others: 3.28 mV and 3.38 mV at ss_cold
and 1.38 mV at ss_hot, against at most 0.70 mV and 0.39 mV for the later
conversions (schematic, /work/runs/xc/decision2/near_CORNER). The limit is
1 mV. The stage testbench starts from every node at 0 V and wakes the stage
up, so this is the first amplify after power-up.

The decisions are not the cause. DHS and DLS moved by at most 10 mV during
that amplify, READYB and PA came at the same times as in the later
conversions, and the fallback was not taken (amplify probe,
/work/runs/xc/decision2/amplify_CORNER). The case is not tied to a
threshold either. Copies of the ss_cold run that stop after the first
conversion, run by ngspice alone in /work/runs/xc/debug, gave the figures
below. The differential output overshoots and then rings with a period of
about 2 ns until the residue is read.

=============== ========= ============= ============
First input (V) Decision  Residue (V)   Ripple (mV)
=============== ========= ============= ============
+0.30           +1        +0.10         0.48
+0.175          +1        -0.15         1.01
-0.1274         -1        +0.24         3.38
=============== ========= ============= ============

The nine inputs of the stage testbench start with +0.075 V (D = 0), whose
first conversion settles, so the output ripple row does not see this. It
would with +0.175 V first. Its cause was not found. The phase generator,
sub-ADC and sub-DAC behave in the first amplify as in the later ones, so the
core, whose bias and CMFB have just come up, is the first place to look. No
fix was tried.

On the stage with the common-mode trim of the ringamp (commit 4b5f34f) the
first conversions of the near-threshold runs gave 4.35 mV and 4.12 mV of
ripple at ss_cold and 1.16 mV and 0.51 mV at ss_hot, and the stage testbench
at x_ss_hot_1v32 gave 0.67 mV in its first conversion against at most
0.37 mV in the others (schematic, /work/runs/main/final2). The next-stage
copy's capacitors start empty in the testbench, so the first amplify also
charges them to the output common mode. The fault is open.

Diagnosis at ss_cold
--------------------

Debug copies of the near-threshold deck at ss_cold (first input +0.1259 V,
stopped after the second or third conversion, /work/runs/main/first) were
compared node by node with a stage run whose inputs alternate between 0 V
and the near-threshold values (``signoff sim signoff/kedring.toml stage
--corner ss_cold --samples 0 --at fclk=40e6 --at v1=0 --at v2=0.125892 ...``,
/work/runs/main/first/seq/zero_near). In that run every near-threshold
conversion that follows a zero residue settles, with at most 0.25 mV of
ripple, so a near-threshold input alone does not ring. Half a nanosecond
before the first PA, the first conversion differs from a later one in two
ways only. The next stage's bottom plates sit at 0.33 V instead of about
0.58 V, because its capacitors have never been connected to the outputs. HB
is still 15 mV above its settled level, so the stage-1 PMOS gates start
18 mV higher.

In the first conversion the stage-1 inverter of the half that must fall
stops short of its rail (A1P near 0.58 V, against 0.25 V in a later
conversion with the same decision), so the output arrives about 1 ns late
and its last ring falls in the final 2 ns. The following debug variants were run (schematic, ss_cold,
ripple of the first conversion).

============================================================ ============
Variant                                                      Ripple (mV)
============================================================ ============
As drawn                                                     4.35
HB divider at a quarter of its resistance                    3.80
Next stage's phases held high during PRE (behavioural)       1.79
The same, bottom plate released 0.3 ns after the top plate   3.06
The same, with the quarter-resistance HB divider             2.25
Ringamp enabled with BIAS_EN, next stage held during PRE     1.80
============================================================ ============

The behavioural sources in the third to sixth variants are a diagnostic
only and are not part of the design. No variant brings the first conversion
under 1 mV, and the figure moves by a factor of two with small changes of
the starting state, because the last ring lands at the edge of the ripple
window. The later near-threshold conversions at ss_cold use 0.69 mV to
0.81 mV of the same limit. Both point at the ringamp's speed at 1.08 V and
-40 C, the cause of the 60 MS/s miss and of the dead zone there, rather
than at the wake-up sequence. The fault stays open.

With the stage of the note Output ripple after large steps (33 kOhm bias
reference, SAMPLE_NEXT before PA, output pair of 0.5 um and 0.25 um) the
near-threshold design runs (``make decision-near``, schematic,
/work/runs/r16/decision/near_CORNER) give 0.10 mV and 0.30 mV of ripple in
the first conversions at ss_cold and 0.14 mV and 0.16 mV at ss_hot, and at
most 0.30 mV in any conversion. The ringamp's speed at 1.08 V and -40 C was
the cause, and the fault is closed.
