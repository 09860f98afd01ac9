.. ============================================================================
.. dz.rst    Late output kick, design runs and results
.. ============================================================================

================================
Late output kick design runs
================================

1. Circuit
==========

The runs below are of the ringamp at commit d98101b, which steps both outputs
up by about 6 mV through 2.2 fF each, 6.7 ns after PA rises at ss_cold, so that each half ends at the upper edge of its own
dead zone (see the notes Dead zone too wide at the slow corners and Late output
kick timing at the slow corners). The step comes from a delayed copy of PA
made in the ringamp from 50 kOhm of rppd, 156 fF of cap_cmim and two
inverters. The kick broke the output ripple in mismatch at ss_cold and was
removed again, so the ringamp now matches commit 5effc69. Every figure below
comes from the schematic, with every analog
block as transistors and the controller as kit gates. The circuit before the
change is commit 5effc69.

2. Commands
===========

Each run was made by one of the commands in the following table, from the
project's root. The folder is the run's ``--out``. The make targets of
design/dz.mk repeat the runs into build/design/dz.

.. list-table::
   :header-rows: 1
   :widths: 16 56 28

   * - Run
     - Command
     - Folder
   * - stage, supply ripple, stability, start-up, wake-up
     - ``signoff sim signoff/kedring.toml stage ripple stability startup
       wakeup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2``
       (``make dz-matrix``)
     - /work/runs/dz/final/matrix
   * - power-down
     - ``signoff sim signoff/kedring.toml powerdown --corner ff_hot
       --samples 0 -j 1`` (``make dz-matrix``)
     - /work/runs/dz/final/powerdown
   * - mismatch, tt and ss_cold
     - ``signoff sim signoff/kedring.toml stage --corner tt --samples 10
       --seed 7 --at fclk=40e6 -j 1``, and the same with ``--corner
       ss_cold`` (``make dz-mismatch`` runs both at once)
     - /work/runs/dz/final/mismatch_tt and mismatch_ss_cold
   * - kick timing, one corner
     - ``signoff sim design/core.toml core_probe --corner CORNER --samples 0
       --at fclk=40e6 -j 1``, with v(xdut.xcore.xring.late) added to the
       saved and written nodes of design/core_probe.sp
     - /work/runs/dz/v1_ss_cold to v12_ss_cold and probe*; commit d98101b
       is v11

The figures before the change come from the stage bench at commit 5effc69
(/work/runs/main/int1/stage_CORNER) and from the earlier runs recorded in
Ringamp core design runs.

3. Stage at every corner
========================

The stage bench and the supply-ripple bench give the figures in the next
table, with the figures before the change in parentheses. The supply-ripple
figures before the change are those of Ringamp core design runs, section 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Failures
     - Residue error (mV)
     - Output ripple (mV)
     - Residue error at 60 MS/s (mV)
     - Supply-ripple error (mV)
     - Power (uW)
   * - tt
     - 0
     - 0.43 (0.55)
     - 0.34 (0.43)
     - 2.18 (1.67)
     - 0.71 (0.53)
     - 493 (485)
   * - ss_cold
     - 0
     - 0.64 (2.44)
     - 0.87 (0.34)
     - 8.76 (9.19)
     - 2.17 (1.71)
     - 324 (318)
   * - ss_hot
     - 0
     - 0.32 (1.26)
     - 0.48 (0.32)
     - 3.11 (3.12)
     - 1.11 (1.16)
     - 346 (339)
   * - ff_cold
     - 0
     - 0.41 (0.42)
     - 0.15 (0.15)
     - 0.71 (0.85)
     - 0.49 (0.64)
     - 692 (681)
   * - ff_hot
     - 0
     - 0.64 (0.65)
     - 0.12 (0.12)
     - 0.70 (0.72)
     - 0.77 (0.79)
     - 716 (705)

The stretch limit of 1.5 mV is met at every corner. The 60 MS/s stretch row
is still missed at ss_cold, where the loop has not stopped when the residue is
taken, and the kick lands after it. The output ripple at ss_cold is inside its
1 mV limit but above the 0.34 mV it had before the change.

4. Other rows
=============

The remaining rows that the kick can move gave the figures in the next table.

.. list-table::
   :header-rows: 1

   * - Row
     - Result
     - Before
   * - wake-up, every corner
     - 2.49 periods at every corner (ss_hot worst, 2.495)
     - 2.49 periods
   * - start-up, every corner, inner nodes at either rail
     - 2.49 periods at every corner, either rail
     - 2.49 periods
   * - power-down current, ff_hot
     - 1.11 uA (0.99 uA on VDD, 0.13 uA on VDDD)
     - 0.77 uA (Ringamp core design runs, section 4)
   * - stability, differential
     - 0.152 mV (ss_cold)
     - 0.149 mV (ss_cold)
   * - stability, common mode
     - 0.048 mV (ss_hot)
     - 0.060 mV (ss_hot)
   * - ten mismatch samples at tt, seed 7
     - first six samples: residue error 0.44 mV to 0.88 mV, ripple 0.36 mV
       to 0.74 mV (the rest not run)
     - residue error 0.41 mV to 0.78 mV, ripple 0.30 mV to 0.47 mV
   * - ten mismatch samples at ss_cold, seed 7
     - first seven samples: residue error 0.66 mV to 1.13 mV, ripple
       1.28 mV to 2.76 mV, above the 1 mV limit (the rest not run)
     - residue error 1.26 mV to 2.53 mV, ripple 0.09 mV to 0.53 mV
