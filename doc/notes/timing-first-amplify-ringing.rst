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
