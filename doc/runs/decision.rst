.. ============================================================================
.. decision.rst    Sub-ADC decisions in the stage
.. ============================================================================

===============================
Sub-ADC decisions in the stage
===============================

1. Circuit
==========

Each comparator of the sub-ADC samples the input on its own capacitors and
compares held charge, with its threshold set by a ratio of 20 fF units
(two reference units in ten). The StrongARM is enabled two gates after PS
has fallen, once its plates sit on the references. Amplify (PA) waits for
both decisions (READYB) and falls back on a fixed delay (LATEB) if one is
missing. HOLD closes the decision latches before PA rises and keeps them
closed until LATCH falls, so the sub-DAC decisions (DHS, DLS) cannot move
during amplify.

The hold latch was changed for this run (note Sub-DAC decisions that moved
after the start of amplify): a wider input inverter, a stronger comparator
output buffer, and an input NMOS that turns off one gate after the keeper
has turned on. The fallback delay was lengthened after these runs (note
Amplify fallback ahead of the decisions with bcs passives). It moves PA
only when a comparator has not decided, which no conversion on this page
did. Every figure on this page comes from the schematic, with every analog
block as transistors and the controller as kit gates.

2. Commands
===========

Every run is a make target of design/decision.mk, from the project's root.
DECISION_OUT names the folder (build/design/decision unless set), and a
target is rerun by deleting its folder. The runs listed here used the
commands in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Run
     - Command
     - Folder
   * - thresholds at VCM
     - ``make decision-thresholds DECISION_OUT=/work/runs/xc/decision``
     - /work/runs/xc/decision/threshold_CORNER
   * - thresholds at VCM -/+ 50 mV
     - ``make decision-common-mode DECISION_OUT=/work/runs/xc/decision
       DECISION_CORNERS="ss_cold ff_hot tt"``
     - /work/runs/xc/decision/common_below_CORNER, common_above_CORNER
   * - near-threshold conversions
     - ``make decision-near DECISION_OUT=/work/runs/xc/decision``
     - /work/runs/xc/decision/near_CORNER
   * - sub-DAC decisions during amplify
     - ``make decision-amplify DECISION_OUT=/work/runs/xc/decision``
     - /work/runs/xc/decision/amplify_CORNER
   * - near-threshold and amplify, hold latch changed
     - ``design/decision_sweep.py near`` and ``amplify`` as in
       design/decision.mk, with the thresholds of the first run
     - /work/runs/xc/decision2/near_CORNER, amplify_CORNER
   * - stage testbench, hold latch changed
     - ``signoff sim signoff/kedring.toml stage --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at fclk=40e6 -j 2``
     - /work/runs/xc/final/stage
   * - comparator alone
     - ``signoff sim signoff/kedring.toml comparator --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1``
     - /work/runs/xc/final/comparator

The near-threshold runs apply inputs 0, 0.1, 0.25, 0.5 and 1 mV on either
side of each measured threshold, nine to a stage run, alternating between
the two thresholds. The amplify probe reruns the same decks with DHS, DLS,
READYB, PA and the comparator enable saved. A decision counts as switched
during amplify when DHS or DLS moves by more than a tenth of VDD while PA is
high.

3. Decisions during amplify
===========================

The near-threshold runs gave the figures in the following table, before the
change of the hold latch (commit 5effc69) and after it. Error is the
residue error against the decision taken, after the run's common offset is
removed. The first conversion of each stage run follows the power-up of the
testbench and is listed apart.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold latch
     - Switched
     - Largest DHS, DLS movement (mV)
     - Ripple (mV)
     - Ripple, first conversions (mV)
     - Error (mV)
   * - ss_cold
     - 5effc69
     - 7 of 18
     - 1087
     - 0.71
     - 0.48, 4.19
     - 3.17
   * - ss_cold
     - changed
     - 0 of 18
     - 10
     - 0.70
     - 3.28, 3.38
     - 1.57
   * - ss_hot
     - 5effc69
     - 1 of 18
     - 750
     - 0.40
     - 1.38, 0.64
     - 2.45
   * - ss_hot
     - changed
     - 0 of 18
     - 11
     - 0.39
     - 1.38, 0.65
     - 2.46

After the change no decision moves during amplify at either corner, and the
remaining movement of 10 mV is coupling from the PA edge. No conversion took
the fallback. READYB fell 2.35 ns to 2.41 ns after CLK at ss_cold and
2.21 ns to 2.32 ns at ss_hot, and PA rose 2.65 ns to 2.75 ns after CLK. The
output ripple meets the 1 mV limit in every conversion but the first of a
run. The 0.5 mV aim is missed at ss_cold (0.70 mV), where amplify starts
about 0.5 ns later than with the decisions of the stage testbench.

The first conversion of a run misses the 1 mV limit at ss_cold (3.38 mV)
and at ss_hot (1.38 mV) with and without the change, and its decisions do
not move during amplify. It is the first amplify after the testbench's
power-up, and it rings with other inputs too: a copy of the run with a
first input of +0.175 V gave 1.01 mV of ripple at ss_cold, and one of
+0.30 V gave 0.48 mV (folders /work/runs/xc/debug/first_ss_cold_0.175 and
first_ss_cold_0.30). The note Ringing of the first amplify after power-up
keeps the case.

The change moved the figures of the stage testbench by at most 0.03 mV of
ripple and 0.013 mV of error at any corner, as the next table shows. The
figures of commit 5effc69 are from the stage runs in
/work/runs/main/int1/stage_CORNER.

.. list-table::
   :header-rows: 1

   * - Corner
     - Failures
     - Error (mV)
     - Ripple (mV)
     - Power (uW)
     - Error, 5effc69 (mV)
     - Ripple, 5effc69 (mV)
     - Power, 5effc69 (uW)
   * - tt
     - 0
     - 0.55
     - 0.43
     - 490
     - 0.55
     - 0.43
     - 485
   * - ss_cold
     - 0
     - 2.45
     - 0.36
     - 321
     - 2.44
     - 0.34
     - 318
   * - ss_hot
     - 0
     - 1.26
     - 0.32
     - 343
     - 1.26
     - 0.32
     - 339
   * - ff_cold
     - 0
     - 0.41
     - 0.15
     - 686
     - 0.42
     - 0.15
     - 681
   * - ff_hot
     - 0
     - 0.65
     - 0.12
     - 711
     - 0.65
     - 0.12
     - 705

4. Thresholds
=============

The in-stage thresholds were found by bisection on the stage testbench, to
a bracket of 0.05 mV at ss_cold and ss_hot and of 0.6 mV elsewhere. Those at
ss_cold and ss_hot were measured before the change of the hold latch, which
acts only after a decision has been taken. The comparator alone is the
offset printed by the comparator testbench, at the StrongARM inputs. The
thresholds are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - High (mV)
     - Low (mV)
     - Shift from +-125 mV (mV)
     - Comparator alone (mV)
   * - tt
     - +124.38
     - -124.17
     - -0.62, -0.83
     - -0.93
   * - ss_cold
     - +126.89
     - -127.36
     - +1.89, +2.36
     - -0.01
   * - ss_hot
     - +124.44
     - -124.45
     - -0.56, -0.55
     - -0.27
   * - ff_cold
     - +123.54
     - -123.61
     - -1.46, -1.39
     - -1.33
   * - ff_hot
     - +120.21
     - -120.28
     - -4.79, -4.72
     - -4.99

A positive shift moves a threshold away from zero. Both thresholds move by
the same amount at every corner, as an offset of the comparator pair or a
common kick on the held plates gives, and by at most 4.8 mV (ff_hot).
Before the switched-capacitor front end they moved outward by 12 mV to
19 mV. The redundancy budget of the architecture (section 6) allows the
comparators 60 mV of the 125 mV, of which offset (30 mV) and aperture
(18 mV) take 48 mV, so 12 mV is left for a systematic shift.

LATCH now rises 0.23 ns before PS falls (0.525 ns and 0.757 ns after CLK at
ss_cold, 0.54 ns and 0.75 ns at ss_hot), but it no longer starts a
comparison. The StrongARM runs only once its enable follows PSB through the
reference switch drivers, 0.42 ns after PS has fallen at both corners
(amplify probe), and it weighs the charge held on its own plates, whose
input switches have opened by then. LATCH is therefore clear of the
input-switch edge, and the order is set by gates rather than by a delay.

5. Thresholds against the input common mode
===========================================

The common-mode sweeps start from a range 25 mV either side of each ideal
threshold and stop at a bracket of 3 mV. Only the sweep with the input
common mode 50 mV below VCM at ss_cold ran on this tree, the case that
moved the thresholds most before the switched-capacitor front end (to
+232 mV and -233 mV). It gave +123.75 mV and -123.61 mV
(brackets of 2.5 mV and 2.8 mV, /work/runs/xc/decision/common_below_ss_cold),
a shift of 1.3 mV and 1.4 mV toward zero from +-125 mV and about 3.5 mV from
the thresholds at VCM. That is within the 12 mV left by the redundancy
budget. The other nine sweeps of
``make decision-common-mode`` (incm +0.05 V at ss_cold, both at tt, ss_hot,
ff_cold and ff_hot) were not run.

6. Stage as it now stands
=========================

The runs of sections 3 to 5 were made with the ringamp of commit 5effc69.
The stage now carries a common-mode trim in the ringamp (2 fF from PA onto
each summing node), and the near-threshold and amplify runs were repeated
on it (commit 4b5f34f) with the thresholds of section 4, by
``design/decision_sweep.py near`` and ``amplify`` as design/decision.mk runs
them, into /work/runs/main/final2/decision. At ss_hot the inputs
straddled the thresholds. At ss_cold every input was decided on the far
side of the threshold it was placed near, so the thresholds there lie up
to about 1 mV inside those of section 4, and the inputs were within about
2 mV of a threshold. The sub-ADC testbench's own threshold
search at every corner and input common mode ran as ``make
decision-subadc-common-mode``, into
/work/runs/main/final2/decision/subadc_common_mode.

The near-threshold runs gave the figures in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Switched
     - Fallback taken
     - PA after CLK (ns)
     - Ripple (mV)
     - Ripple, first conversions (mV)
     - Error after offset (mV)
   * - ss_cold
     - 0 of 18
     - 0 of 18
     - 2.78 to 2.84
     - 0.82
     - 4.35, 4.12
     - 0.35 (1.79 in the first conversions)
   * - ss_hot
     - 0 of 18
     - 0 of 18
     - 2.66 to 2.75
     - 0.38
     - 1.16, 0.51
     - 1.00 (2.40 in the first conversions)

The sub-DAC decisions moved by at most 10.8 mV during amplify, and no
decision switched. Apart from the first conversion after
the testbench's power-up, the output ripple meets the 1 mV limit and misses
the 0.5 mV aim. The first conversion rings at both corners, more than with
the ringamp of 5effc69 (note Ringing of the first amplify after power-up).

The sub-ADC testbench found the thresholds in the following table, with
the input common mode at VCM and 50 mV either side of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - incm = -0.05 (mV)
     - incm = 0 (mV)
     - incm = +0.05 (mV)
   * - tt
     - +-123.8
     - +-123.8
     - +-123.8
   * - ss_cold
     - +-123.8
     - +-123.8
     - +-123.8
   * - ss_hot
     - +-124.6
     - +-124.6
     - +-124.6
   * - ff_cold
     - +-123.0
     - +-123.0
     - +-123.0
   * - ff_hot
     - +-118.4
     - +-118.4
     - +-119.1

The search steps by 0.78 mV, and the two thresholds of each run came out
equal and opposite. The input common mode moved no threshold by more than
one step, and every threshold is within 6.7 mV of +-125 mV (ff_hot),
inside the 12 mV that the redundancy budget leaves once offset and
aperture are taken. No decision of the testbench failed.

7. Stage testbench with VDD as a DC source
==========================================

The stage testbench now feeds VDD from a DC source when no supply ripple is
asked for (note Stage run over its CPU budget). The circuit is that of
section 6, and only the time steps of the testbench change. The in-stage
thresholds, near-threshold runs and amplify probes at ss_cold and ss_hot
were repeated on it with
``make decision-thresholds decision-near decision-amplify
DECISION_OUT=/work/runs/cpu/decision2 DECISION_CORNERS="ss_cold ss_hot"``
(schematic, folders /work/runs/cpu/decision2/threshold_CORNER, near_CORNER
and amplify_CORNER). The thresholds came out as in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - High (mV)
     - Low (mV)
     - Shift from +-125 mV (mV)
     - Ordered
   * - ss_cold
     - +124.20
     - -124.19
     - -0.80, -0.81
     - no
   * - ss_hot
     - +124.45
     - -124.42
     - -0.55, -0.58
     - yes

The brackets are 0.04 mV wide or narrower. At ss_cold the decisions near the
thresholds were not ordered by input, so each threshold is the band that
holds every crossing pair. Both shifts are inside the 12 mV that the
redundancy budget leaves. The near-threshold inputs now straddle the
thresholds at both corners, and they gave the figures in the following
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Switched
     - Fallback taken
     - PA after CLK (ns)
     - Ripple (mV)
     - Ripple, first conversions (mV)
     - Largest DHS, DLS movement (mV)
   * - ss_cold
     - 0 of 18
     - 0 of 18
     - 2.80 to 3.09
     - 0.98
     - 0.19, 4.70
     - 9.9
   * - ss_hot
     - 0 of 18
     - 0 of 18
     - 2.65 to 2.75
     - 0.38
     - 1.21, 1.23
     - 10.6

No decision switched during amplify and no conversion took the fallback.
At ss_cold the input 0.02 mV from the high threshold (0.1242 V, the last
conversion of the first run) decided last, started amplify 3.09 ns after
CLK and left 0.98 mV of output ripple, under the 1 mV limit by 0.02 mV.
The runs of section 6 did not reach this case, because their inputs lay
about 1 mV to 2 mV from the thresholds of this tree. The same nine inputs
on the testbench of commit eb58340, with VDD from a pulse of zero
amplitude, gave 1.32 mV for that conversion, over the limit (note Output
ripple of a decision at the threshold).
The first conversion of the second run at ss_cold (4.70 mV) is the case
of the note Ringing of the first amplify after power-up.

8. Inputs at a threshold after a large step
===========================================

The stage of the note Output ripple after large steps was run with
``make -j 2 decision-step DECISION_OUT=/work/runs/r16/decision
DECISION_STEP_JOBS=3`` and ``make -j 2 decision-near
DECISION_OUT=/work/runs/r16/decision`` (schematic, folders
/work/runs/r16/decision/threshold_CORNER, step_CORNER, step_amplify_CORNER
and near_CORNER). The step sweep took the thresholds of the nine-input
search as its start, then bisected each threshold to 2 uV with every input
following -0.4 V (low threshold) or +0.4 V (high threshold), so that a
decision of D = -1 or +1 steps the residue by 0.55 V. Its final runs put
inputs at the ends of the last bracket and 5, 20 and 100 uV outside them,
each after the same step. In that run make deleted each step.csv as an
intermediate file once the amplify probe had read its folder, and the
target now keeps it. The tables below were read from step.csv before it
was deleted. The run folders keep the conversions of every input, and the
make output keeps the thresholds after the step, the largest ripple and
the count over 1 mV. The thresholds came out as in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - High, nine inputs (mV)
     - Low, nine inputs (mV)
     - High, after +0.4 V (mV)
     - Low, after -0.4 V (mV)
   * - ss_cold
     - +124.20
     - -124.25
     - +124.22
     - -124.25
   * - ss_hot
     - +124.44
     - -124.44
     - +124.44
     - -124.44

At ss_cold the decisions of the nine-input search near the high threshold
were not ordered by input, and those of the step search near the low
threshold were not ordered within about 30 uV, so each of those thresholds
is the band that holds the crossing pairs. The inputs of the final step
runs gave the figures in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Inputs
     - Decided across the threshold
     - PA after CLK (ns)
     - Ripple, decided across (mV)
     - Ripple, decided D = 0 (mV)
   * - ss_cold
     - 16
     - 8
     - 2.95 to 3.36
     - 0.26 to 0.38
     - 0.06 to 0.07
   * - ss_hot
     - 16
     - 10
     - 2.67 to 2.69
     - 0.29 to 0.30
     - 0.04 to 0.05

The step inputs themselves started amplify 2.48 ns after CLK at ss_cold and
2.49 ns at ss_hot, so a decision at the threshold started it up to 0.88 ns
late. No conversion took the fallback, and every output ripple is under
0.4 mV, against 2.08 mV for the same kind of input on the circuit of commit
5db6a27 (note Output ripple after large steps). The amplify probe counted
the sub-DAC decision of four conversions at ss_hot as switched: the first
input of each final run lay within 5 uV of a threshold, its decision latch
closed on a comparator output that was still resolving, and the held
decision finished moving after PA had crossed mid-supply (282 mV of DLS and
768 mV of DHS movement after that crossing). Those conversions ended with
the residue of the decision taken and 0.30 mV of ripple. This is recorded
and not mended (design review, row 17).

The near-threshold runs of section 7, repeated on this stage, gave at most
0.30 mV of output ripple at ss_cold and 0.27 mV at ss_hot, the first
conversions after power-up included (0.10 mV and 0.30 mV at ss_cold,
0.14 mV and 0.16 mV at ss_hot).
