Stage run over its CPU budget
=============================

The first whole-stage run at tt took 160 to 170 CPU seconds against a budget
of 2 CPU minutes. Twelve bootstrapped switches in the MDAC were replaced by
four gate drivers serving six switches, a maximum time step of 20 ps was
raised to 100 ps, and the wake-up was shortened by one period. These brought
the run to 156 CPU seconds. The controller alone, 126 kit transistors of
471, takes about a third of the time. The simulator tolerances were then set
to reltol = 2e-4 and trtol = 25, which took the run to 88 CPU seconds at tt
and moved no residue by more than 0.03 mV against reltol = 1e-4 with the
default trtol. A run with the stage-1 supply filter in the ringamp was then
measured at 72.6 CPU s at tt and 76.0 CPU s at ff_cold.

After the decision timing and the switched-capacitor sub-ADC (commit
0fc9d7e) the same measurement gave 197 CPU s at tt and 184 CPU s at ss_cold,
and the whole of the continuous integration took 1911 s on 8 cores.

Measurement
-----------

``make cpu-time`` (design/cpu.mk) runs the stage testbench at 40 MS/s and
runs its deck again by itself, with the kit's .spiceinit and ``rusage all``
after the transient, under ``/usr/bin/time``. The counts of Newton
iterations and time points are exact and repeat from run to run. The CPU
time does not. The same deck of commit eb58340 took 145.7 s to 199.4 s at tt
on different occasions, depending on what else ran on the machine. The 72.6
s above could not be reproduced. Commit c4274ec, which has the circuit of
that measurement, took 143.6 s at tt beside the decks of the next table.
Times are therefore compared only between decks that ran side by side, and
the counts are given with them.

Where the time goes
-------------------

Device evaluation (the matrix load of ngspice) takes 88 % of the time, and
the time per Newton iteration follows the transistor count of the stage
testbench. The deck of commit 565f58d, the last one before the
switched-capacitor front end, took 6.3 ms per iteration against 7.9 ms for
eb58340 beside it, for 509 against 630 transistors. The front end and the
decision timing added 121 transistors and 14 % more iterations, as the
following table shows for tt (565f58d and eb58340 side by side). The time
points grew by 8 %, not by a factor of two.

.. list-table::
   :header-rows: 1

   * - Commit
     - Transistors
     - Iterations
     - Accepted points
     - Rejected points
     - CPU s
   * - c4274ec (stage-1 supply filter)
     - 503
     - 18913
     - 4641
     - 913
     - 143.6
   * - 565f58d (stage-1 tail, ladder sub-ADC)
     - 509
     - 19345
     - 4677
     - 958
     - 139.7
   * - eb58340
     - 630
     - 22000
     - 5058
     - 1137
     - 199.4

No Newton solve fails: ``itl4=40`` in a copy of the deck gave the same
counts, so every rejected point is a truncation-error rejection at the start
of an edge. The 100 ps maximum step sets about 2650 of the 5058 accepted
points. A copy with a 1 ns maximum step (a diagnosis only, the testbench
keeps 100 ps) had 1490 fewer accepted points but only 12 % fewer iterations.
About 85 % of the iterations are therefore spent in the two switching
windows of each period, 0 ns to 3 ns after the rising CLK edge and 12.5 ns
to 15 ns. There, some 40 gates switch one after another (phase generator,
controller clock, sub-ADC enable, comparators, hold latches, sub-DAC,
amplify phases, next-stage switches), and each transition takes two to four
steps of 10 ps to 35 ps.

The stage testbenches also fed VDD from a pulse source when no ripple was
asked for. A pulse of zero amplitude still puts four breakpoints into every
12 ns ripple period, and each is followed by a 10 ps step, 274 accepted
points in a stage run. VDD is now a plain DC source when the ripple
parameter is zero (benches/stage.inc). The circuit is unchanged, and the
residues moved by at most 0.03 mV at tt and 0.1 mV at ss_cold (one
conversion), the numerical spread of the testbench with these tolerances.

Attempts
--------

Each attempt below was measured at tt on a copy of the stage deck with VDD
as a DC source, in /work/runs/cpu/diag. The rows marked as bounds remove a
block outright and are not designs. They bound what merging or reworking
that block can give. The CPU ratio is taken against the deck that ran beside
the copy, that of commit eb58340 for the first two rows and the present deck
for the others.

.. list-table::
   :header-rows: 1

   * - Change
     - Transistors
     - Iterations
     - CPU ratio
     - Result
   * - VDD as a DC source
     - 630
     - 21291
     - 0.92 to 1.0
     - kept
   * - sub-ADC input switches on the MDAC's input gates (18 transistors less)
     - 612
     - 21014
     - 0.88
     - residue error up by 0.07 mV to 0.15 mV at every corner, withdrawn
       (note Sub-ADC input switches on the MDAC's input gates)
   * - decision hold latches removed, decisions straight to the sub-DAC
     - 608
     - 20709
     - not paired
     - bound for merging them into the comparators' output latches
   * - amplify fallback chain removed
     - 616
     - 20861
     - not paired
     - bound for a shorter fallback
   * - all three above together
     - 576
     - 20088
     - 0.82
     - bound
   * - controller clock stopped after wake-up
     - 630
     - 21318
     - not paired
     - no change in the counts, so its edges cost no time points
   * - LATCH falling with PA instead of PSE
     - 630
     - 20984
     - 0.94
     - 1.4 % fewer iterations, not kept

Even with shared input gates and without hold latches and fallback chain, a
run takes 0.82 of the time of the present stage, more than the 2 CPU minutes
whenever the present stage takes over 146 s. The sub-ADC and the phase
generator hold 296 of the 630 transistors. The controller (126 transistors),
the next-stage copy of the testbench (26) and the core (84) are evaluated at
every iteration as well, and the windows of sequential switching are set by
the decision timing of the architecture (section 4). The budget is still
missed, with the figures of the next section.

Present stage
-------------

The decks of the final stage runs (``signoff sim signoff/kedring.toml stage
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --out
/work/runs/cpu/final/stage -j 2``) were run again by themselves as
``make cpu-time`` does, in /work/runs/cpu/cputime/new_CORNER. The decks of
commit eb58340 ran beside them at tt and ss_cold (base_tt, base_ss_cold).
The two pairs ran at different times, and their time per iteration
differs by 35 % (7.7 ms at tt, 5.6 ms at ss_cold). ``make cpu-time
CPU_CORNERS=tt`` itself, run on this tree and on a clone of eb58340 at the
same time (folders /work/runs/cpu/cpumk/new and base), gave 166.1 s against
180.2 s with the same counts. The figures are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iterations
     - Accepted points
     - Rejected points
     - CPU s
     - CPU s, eb58340 beside it
   * - tt
     - 21291 (22000)
     - 4784 (5058)
     - 1134 (1137)
     - 163.6
     - 170.7
   * - ss_cold
     - 20608 (21247)
     - 4532 (4816)
     - 1001 (1013)
     - 115.9
     - 120.4
   * - ss_hot
     - 19390
     - 4419
     - 955
     - 117.9
     -
   * - ff_cold
     - 23210
     - 5077
     - 1277
     - 137.9
     -
   * - ff_hot
     - 21503
     - 4902
     - 1194
     - 124.1
     -

Counts in brackets are those of commit eb58340. The run needs 3 % fewer
iterations than before and took 4 % to 8 % less CPU time beside it. In these
runs the 2 CPU minute budget is met at ss_cold and ss_hot and missed at tt,
ff_cold and ff_hot, and at no corner is it met with the 30 % margin that the
spread of this machine asks for.

Stage with the range ends
-------------------------

The stage testbench now runs twelve conversions, the nine inputs and the
three range ends, on the stage of the note Output ripple after large steps.
``make cpu-time`` on it (/work/runs/r16/cpu) and on a worktree of commit
5db6a27 with ``CPU_CORNERS=tt`` (/work/runs/r16/cpu_old) ran one after the
other on 2026-12-21 with nothing else running, and gave the figures in the
following table.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Iterations
     - Accepted points
     - Rejected points
     - CPU s
   * - 5db6a27, nine conversions
     - tt
     - 21291
     - 4784
     - 1134
     - 65.8
   * - twelve conversions
     - tt
     - 27079
     - 6059
     - 1514
     - 75.9
   * - twelve conversions
     - ss_cold
     - 27031
     - 5908
     - 1365
     - 75.5

The deck of 5db6a27 gave the same counts as in its earlier measurement,
which took 164 CPU s, so this machine ran it 2.5 times faster. On this
machine a stage run is within the 2 CPU minute budget at both corners. The
new deck, with three more conversions and the changed stage, has 27 % more
iterations and takes 15 % more CPU time.
