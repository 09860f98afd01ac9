Stage run over its CPU budget
=============================

The first whole-stage run at tt took 160 to 170 CPU seconds against a budget
of 2 CPU minutes. Twelve bootstrapped switches in the MDAC were replaced by
four gate drivers serving six switches, a maximum time step of 20 ps was
raised to 100 ps, and the wake-up was shortened by one period. These brought
the run to 156 CPU seconds. The controller alone, 126 kit transistors of 471,
takes about a third of the time. The simulator tolerances were then set to
reltol = 2e-4 and trtol = 25, which took the run to 88 CPU seconds at tt and
moved no residue by more than 0.03 mV against reltol = 1e-4 with the default
trtol. The measured times carry a spread of about 30 % on this machine.

Benchmark after the stage-1 supply filter went into the ringamp: one stage
run at 40 MS/s (run.sp of ``signoff sim signoff/kedring.toml stage``, rerun
by itself in ngspice while four other simulations ran on the 8-core machine)
took 72.6 CPU s at tt and 76.0 CPU s at ff_cold. A ``signoff sim`` of the
stage bench at one corner also runs the 60 MS/s stretch row, so it takes about
1.6 times that.

Benchmark after the decision timing and the switched-capacitor sub-ADC
(commit 0fc9d7e): the run.sp of the stage testbench from the sign-off run of
the continuous integration, rerun by itself in ngspice while two to four
other simulations ran, took 197 CPU s at tt and 184 CPU s at ss_cold, over
the 2 CPU minute budget. The sub-ADC grew from 99 to 196 transistors (its
own bootstrapped input switches, the reference switches of its capacitor
units and the decision latches) and the phase generator from 76 to 98, and
one step of the transient costs about 40 % more than before. The whole of
the continuous integration took 1911 s on 8 cores. No reduction has been
made yet. Sharing the MDAC's bootstrapped gates with the sub-ADC's input
switches and merging the decision latches into the comparators' output
latches are the first candidates.
