.. ============================================================================
.. core.rst    Design runs of the ringamp core and their results
.. ============================================================================

==========================
Ringamp core design runs
==========================

1. Circuit
==========

Stage 1 of the ringamp runs from a tail current source mirrored from BIASP,
the reference diode node referred to VDD, in place of the earlier supply
filter of 490 ohm into 10 pF. The stage-1 PMOS gates are held in reset at
0.23 VDD from a divider in dzbias. The CMFB refresh switches are 4 um wide,
so the outputs reach VCM in reset at ss_cold. Sections 3 to 5 are of this
circuit at commit 565f58d, and their before figures of commit c4274ec.
Section 6 gives the figures of the stage as it now stands, with the decision
timing of the sub-ADC and a common-mode trim of 2 fF from PA onto each
summing node. Every figure on this page comes from the schematic, with every
analog block as transistors and the controller as kit gates.

2. Commands
===========

Each run was made by one of the commands in the following table, from the
project's root. The folder is the run's ``--out``. The make targets of
design/core.mk repeat the design runs into build/core_runs.

.. list-table::
   :header-rows: 1
   :widths: 16 56 28

   * - Run
     - Command
     - Folder
   * - stage
     - ``signoff sim signoff/kedring.toml stage --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2``
     - /work/runs/core/final/stage
   * - input common mode
     - ``signoff sim signoff/kedring.toml stage --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at fclk=40e6
       --at incm=-0.05,0.05 -j 2`` (``make core_incm``)
     - /work/runs/core/final/incm, and incm_before for c4274ec
   * - supply ripple
     - ``signoff sim signoff/kedring.toml ripple --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2``
     - /work/runs/core/final/ripple
   * - stability
     - ``signoff sim signoff/kedring.toml stability --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2``
     - /work/runs/core/final/stability
   * - wake-up
     - ``signoff sim signoff/kedring.toml wakeup --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2``
     - /work/runs/core/final/wakeup
   * - start-up
     - ``signoff sim signoff/kedring.toml startup --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2``
     - /work/runs/core/final/startup
   * - power-down
     - ``signoff sim signoff/kedring.toml powerdown --corner ff_hot
       --samples 0 -j 1``
     - /work/runs/core/final/powerdown
   * - mismatch, tt
     - ``signoff sim signoff/kedring.toml stage --corner tt --samples 10
       --seed 7 --at fclk=40e6 -j 2``
     - /work/runs/core/final/mismatch_tt, and mismatch_tt_before for c4274ec
   * - mismatch, ss_cold
     - ``signoff sim signoff/kedring.toml stage --corner ss_cold --samples 10
       --seed 7 --at fclk=40e6 -j 2`` (``make core_mismatch_ss_cold``)
     - /work/runs/core/final/mismatch_ss_cold, and
       mismatch3_ss_cold_before for c4274ec (``--samples 3``)
   * - core loop, ss_cold
     - ``signoff sim signoff/kedring.toml core_loop --corner ss_cold
       --samples 0 -j 1`` (``make core_loop_ss_cold``)
     - /work/runs/core/final/core_loop_ss_cold, and core_loop_ss_cold_before
       for c4274ec

3. Stage at every corner
========================

The stage bench at 40 MS/s gives the figures in the next table, with the
figures before the change in parentheses where they were recorded.

.. list-table::
   :header-rows: 1

   * - Corner
     - Failures
     - Residue error (mV)
     - Output ripple (mV)
     - Supply-ripple error (mV)
     - Power (uW)
   * - tt
     - 0
     - 0.49 (0.41)
     - 0.46 (0.13)
     - 0.53 (0.71)
     - 415 (455)
   * - ss_cold
     - 0
     - 2.22 (0.33)
     - 0.38 (0.86)
     - 1.71 (3.37)
     - 265
   * - ss_hot
     - 0
     - 1.18
     - 0.30
     - 1.16
     - 284
   * - ff_cold
     - 0
     - 0.49
     - 0.20
     - 0.64
     - 592
   * - ff_hot
     - 0
     - 0.67 (0.66)
     - 0.16
     - 0.79
     - 613

The stretch rows are missed. The residue error at 60 MS/s is 7.63 mV at
ss_cold (10.4 mV before), where the first conversion after wake-up and the
ringing of the shorter amplify phase both stay above 4 mV, and the 1.5 mV
stretch limit is missed at ss_cold (2.22 mV).

4. Other rows
=============

The remaining rows that the core can move gave the figures in the next table.

.. list-table::
   :header-rows: 1

   * - Row
     - Result
     - Before
   * - wake-up, every corner
     - 2.49 periods at every corner
     - 2.49 periods
   * - start-up, every corner, inner nodes at either rail
     - 2.49 periods at every corner
     - 2.49 periods
   * - power-down current, ff_hot
     - 0.77 uA
     - 0.84 uA
   * - stability, differential
     - 0.149 mV (ss_cold)
     - 0.032 mV
   * - stability, common mode
     - 0.060 mV (ss_hot)
     - 0.20 mV
   * - ten mismatch samples at tt, seed 7
     - residue error 0.41 mV to 0.78 mV, ripple 0.30 mV to 0.47 mV
     - residue error 0.34 mV to 0.69 mV, ripple 0.11 mV to 0.35 mV
   * - ten mismatch samples at ss_cold, seed 7
     - residue error 1.26 mV to 2.53 mV, ripple 0.09 mV to 0.53 mV
     - residue error 0.39 mV to 0.93 mV, ripple 1.01 mV to 1.24 mV over
       the first three samples
   * - core loop at ss_cold
     - residue error 1.33 mV, ripple 0.60 mV
     - 3.62 mV, 1.56 mV

5. Input common mode
====================

With the input common mode moved by incm, the output common mode of the nine
conversions falls in the ranges of the next table. Every conversion breaks the
stage's 50 mV rule before and after the change, so the fault is open (see the
note CMFB does not set the output common mode).

.. list-table::
   :header-rows: 1

   * - Corner
     - incm = -0.05, before (V)
     - incm = -0.05, after (V)
     - incm = +0.05, before (V)
     - incm = +0.05, after (V)
   * - tt
     - 0.510 to 0.512
     - 0.517
     - 0.700 to 0.701
     - 0.703
   * - ss_cold
     - 0.521 to 0.522
     - 0.530 to 0.532
     - 0.711 to 0.712
     - 0.716 to 0.718
   * - ss_hot
     - 0.514 to 0.518
     - 0.516 to 0.517
     - 0.706 to 0.708
     - 0.703 to 0.705
   * - ff_cold
     - 0.509 to 0.510
     - 0.521
     - 0.698 to 0.699
     - 0.707
   * - ff_hot
     - 0.514 to 0.515
     - 0.524
     - 0.703 to 0.704
     - 0.709 to 0.710

6. Stage as it now stands
=========================

The stage with the tail, the decision timing of the sub-ADC and the
common-mode trim (commit 4b5f34f) was run with the make targets below, into
/work/runs/main/final2/core. The rows at every corner come from the
sign-off run of the continuous integration on a clean clone, and the
results table of the README gives them.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Run
     - Make target
     - Folder
   * - ten mismatch samples at ss_cold, seed 7
     - ``make core_mismatch_ss_cold CORE_RUNS=/work/runs/main/final2/core``
     - mismatch_ss_cold
   * - input common mode at VCM -/+ 15 mV
     - ``make core_incm_range CORE_RUNS=/work/runs/main/final2/core``
     - incm_range
   * - input common mode at VCM -/+ 20 mV, tt and ss_cold only
     - the same target with incm = -0.02 and 0.02, stopped after two corners
     - incm_range_0.02

Ten mismatch samples at ss_cold gave a residue error of 1.40 mV to 2.60 mV
and an output ripple of 0.17 mV to 0.95 mV, with no failed conversion. The
nominal run at ss_cold gave 1.94 mV and 0.47 mV. The output ripple stays
within its 1 mV limit in every sample, and the 0.5 mV aim is missed in four
of ten. The residue error stays within 4 mV and misses the 1.5 mV stretch
limit in eight of ten.

With the input common mode moved by incm, the output common mode of the
nine conversions falls in the ranges of the following table. The column at
incm = 0 comes from single stage runs of the same circuit at each corner
(/work/runs/main/tail_s) and from the nominal run of the mismatch set at
ss_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - incm = -0.015 (V)
     - incm = 0 (V)
     - incm = +0.015 (V)
     - Failures
   * - tt
     - 0.573
     - 0.601
     - 0.629
     - 0
   * - ss_cold
     - 0.587 to 0.589
     - 0.615 to 0.617
     - 0.643 to 0.645
     - 0
   * - ss_hot
     - 0.573 to 0.574
     - 0.601 to 0.602
     - 0.629 to 0.630
     - 0
   * - ff_cold
     - 0.575 to 0.576
     - 0.603
     - 0.631
     - 0
   * - ff_hot
     - 0.578
     - 0.606
     - 0.634
     - 0

The output common mode moves by 1.9 mV per mV of input common mode. With
the input common mode 20 mV above VCM it left the 50 mV window at ss_cold
(0.652 V to 0.654 V, nine failed conversions), and 20 mV either side of VCM
at tt it stayed within 37 mV. The stage is therefore specified for an input
common mode of VCM +- 15 mV.

7. Stage with the stage currents for large steps
================================================

The stage of the note Output ripple after large steps (33 kOhm bias
reference, SAMPLE_NEXT before PA, output pair of 0.5 um and 0.25 um) was
run with the make targets below, into /work/runs/r16/core, on the stage
testbench with the range ends after the nine inputs. The same mismatch
target was run on the circuit of commit 5db6a27 with the same testbench,
for comparison (``signoff sim signoff/kedring.toml stage --corner ss_cold
--samples 10 --seed 7 --at fclk=40e6``, /work/runs/r16/benchonly/mm_ss_cold).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Run
     - Make target
     - Folder
   * - ten mismatch samples at ss_cold, seed 7
     - ``make core_mismatch_ss_cold CORE_RUNS=/work/runs/r16/core``
     - mismatch_ss_cold
   * - input common mode at VCM -/+ 15 mV
     - ``make core_incm_range CORE_RUNS=/work/runs/r16/core``
     - incm_range

Ten mismatch samples at ss_cold gave the figures in the following table,
beside those of commit 5db6a27. No conversion failed in either.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Residue error (mV)
     - Range ends (mV)
     - Output ripple (mV)
     - Samples over 1 mV of ripple
   * - 5db6a27
     - 1.38 to 2.68
     - 1.88 to 3.40
     - 0.59 to 4.13
     - 6 of 10
   * - this stage
     - 1.19 to 2.46
     - 1.04 to 2.59
     - 0.17 to 1.26
     - 1 of 10

The one sample over the limit is sample 5, on the reversal from +0.5 V to
-0.5 V (1.26 mV). Its output approaches from above, rings once and then
creeps by about 0.5 mV/ns through the last 2 ns, because the mismatch
leaves one half's output pair weakly on at ss_cold where the nominal pair
ends off. The output ripple row is judged at the five corners without
mismatch, where the stage gives at most 0.39 mV, so this sample is a
recorded miss of a design run and not of a row.

With the input common mode moved by incm, the output common mode of the
twelve conversions falls in the ranges of the following table, with no
failed conversion.

.. list-table::
   :header-rows: 1

   * - Corner
     - incm = -0.015 (V)
     - incm = +0.015 (V)
   * - tt
     - 0.569
     - 0.625
   * - ss_cold
     - 0.581 to 0.582
     - 0.637 to 0.638
   * - ss_hot
     - 0.572
     - 0.627 to 0.628
   * - ff_cold
     - 0.571
     - 0.626 to 0.627
   * - ff_hot
     - 0.574
     - 0.629 to 0.630

The output common mode stays within 38 mV of VCM, inside the 50 mV window,
so the input common-mode range of VCM +- 15 mV holds on this stage.
