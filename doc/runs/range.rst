.. ============================================================================
.. range.rst    Input range ends and supply crossing
.. ============================================================================

===================================
Input range ends and supply crossing
===================================

1. Runs
=======

Both sets of runs are make targets, from the project's root, and every
figure is from the schematic with every analog block as transistors and the
controller as kit gates. They ran on commit 5effc69 with the hold latch of
the sub-ADC and the fallback delay of the phase generator changed (notes
Sub-DAC decisions that moved after the start of amplify, and Amplify
fallback ahead of the decisions with bcs passives). The runs used the
commands of the make targets in the following table, one simulation at a
time.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Run
     - Make target
     - Folder
   * - range ends at +-0.5 V, five corners
     - ``make range-corners RANGE_OUT=/work/runs/xc/range``
     - /work/runs/xc/range/CORNER_0.50
   * - power-down with VDD and VDDD crossed
     - ``make supply-crossing SUPPLY_OUT=/work/runs/xc/supply``
     - /work/runs/xc/supply/vddVDD_vdddVDDD

2. Range ends
=============

Each run is the stage testbench at 40 MS/s with its two end inputs moved
from -0.475 V and +0.475 V to -0.5 V and +0.5 V, the other seven kept.
design/range_edges.py prints the error of each conversion after the common
offset (the mean of the nine errors) is removed. The aim is at most 1 mV at
each end. The errors at the ends are given in the following table, beside
those of the earlier tree (note Residue error at the edge of the range,
ss_cold).

.. list-table::
   :header-rows: 1

   * - Corner
     - +0.5 V end (mV)
     - -0.5 V end (mV)
     - Worst of nine (mV)
     - Failures
     - Ripple (mV)
     - Worst end, earlier tree (mV)
   * - tt
     - -0.57
     - +0.67
     - 0.67
     - 0
     - 0.44
     - 0.44
   * - ss_cold
     - -1.92
     - +2.76
     - 2.76
     - 0
     - 0.23
     - +1.17
   * - ss_hot
     - -1.05
     - +1.45
     - 1.45
     - 0
     - 0.32
     - 0.45
   * - ff_cold
     - -0.45
     - +0.46
     - 0.46
     - 0
     - 0.15
     - 0.53
   * - ff_hot
     - -0.72
     - +0.72
     - 0.72
     - 0
     - 0.13
     - 0.74

The aim of 1 mV is missed at ss_cold, with +2.76 mV at the -0.5 V end, and
at ss_hot, with +1.45 mV, both larger than on the earlier tree. No
conversion fails and the residue error row (4 mV) still holds at the
+-0.475 V ends of the stage testbench. The earlier runs traced the
ss_cold case to the output PMOS of the ringamp, which has about 0.21 V
across it at a full-scale residue with VDD at 1.08 V and cannot finish the
approach. That device is in the core, which was not changed here, and the
growth since the earlier tree was not traced.

3. Supply crossing
==================

The power-down testbench runs at ff_hot with the clock stopped in either
phase (stop_high) and VDDD 0.24 V above or below VDD. The currents are
given in the following table, beside those of the earlier tree (note
Controller clock from the lower supply). The power-down row of the
specification (3 uA) is set with equal supplies and the clock stopped low.

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - VDDD (V)
     - Clock stopped
     - Total (uA)
     - From VDD (uA)
     - From VDDD (uA)
     - Earlier tree (uA)
   * - 1.08
     - 1.32
     - low
     - 0.97
     - 0.84
     - 0.13
     - 0.74
   * - 1.08
     - 1.32
     - high
     - 0.98
     - 0.86
     - 0.12
     - 0.75
   * - 1.32
     - 1.08
     - low
     - 1.13
     - 1.03
     - 0.10
     - 0.83
   * - 1.32
     - 1.08
     - high
     - 1.14
     - 1.04
     - 0.10
     - 0.85

Every case stays below the 3 uA of the power-down row, with the clock
stopped in either phase and either supply the higher. The currents are 0.23
to 0.30 uA above those of the earlier tree, nearly all of it from VDD,
which the merged core and the wider sub-ADC hold latches share and which
was not split further. EN reaches the controller 0.34 ns after the shifted
clock edge in every case and is taken on the next edge (BIAS_EN 1.01
periods after the launching edge).

4. Stage as it now stands
=========================

Sections 2 and 3 were run with the ringamp of commit 5effc69. Both sets of
runs were repeated on commit 0fc9d7e, which adds the common-mode trim of
the ringamp (2 fF from PA onto each summing node), with ``make
range-corners RANGE_OUT=/work/runs/main/final2/range`` and ``make
supply-crossing SUPPLY_OUT=/work/runs/main/final2/supply``. The errors at
the range ends are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - +0.5 V end (mV)
     - -0.5 V end (mV)
     - Worst of nine (mV)
     - Failures
     - Ripple (mV)
   * - tt
     - -0.57
     - +0.67
     - 0.67
     - 0
     - 0.44
   * - ss_cold
     - -2.03
     - +2.25
     - 2.25
     - 0
     - 0.21
   * - ss_hot
     - -1.26
     - +1.31
     - 1.31
     - 0
     - 0.31
   * - ff_cold
     - -0.47
     - +0.46
     - 0.47
     - 0
     - 0.16
   * - ff_hot
     - -0.72
     - +0.73
     - 0.73
     - 0
     - 0.13

The trim took the ss_cold end from 2.76 mV to 2.25 mV, and the 1 mV aim is
still missed at ss_cold and ss_hot. At ss_cold the nominal inputs of
+-0.475 V already err by 1.9 mV, the dead-zone pattern of the note Dead
zone too wide at the slow corners, so the headroom of the output PMOS is no
longer the only cause.

The power-down currents at ff_hot with the supplies crossed are given in
the following table.

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - VDDD (V)
     - Clock stopped
     - Total (uA)
     - From VDD (uA)
     - From VDDD (uA)
   * - 1.08
     - 1.32
     - low
     - 0.97
     - 0.84
     - 0.13
   * - 1.08
     - 1.32
     - high
     - 0.98
     - 0.86
     - 0.12
   * - 1.32
     - 1.08
     - low
     - 1.13
     - 1.03
     - 0.10
   * - 1.32
     - 1.08
     - high
     - 1.14
     - 1.04
     - 0.10

Every case stays below the 3 uA of the power-down row, and EN is taken on
the next edge (capture after 1.01 periods, 0.34 ns of margin).

5. Range ends in the stage testbench
====================================

The stage testbench now runs the ends of the range after its nine inputs,
as +0.5 V, -0.5 V and +0.5 V, so every sign-off run covers them at the five
corners. The stage is that of the note Output ripple after large steps.
The sign-off run of the README (schematic) gave the errors and ripple in the
following table, each error after the mean error of the nine inputs is
removed.

.. list-table::
   :header-rows: 1

   * - Corner
     - +0.5 V after -0.075 V (mV)
     - -0.5 V after +0.5 V (mV)
     - +0.5 V after -0.5 V (mV)
     - Ripple of the three (mV)
   * - tt
     - -0.60
     - +0.57
     - -0.57
     - 0.17
   * - ss_cold
     - -1.60
     - +0.82
     - -1.75
     - 0.11
   * - ss_hot
     - -1.12
     - +0.93
     - -0.96
     - 0.19
   * - ff_cold
     - -0.49
     - +0.50
     - -0.49
     - 0.17
   * - ff_hot
     - -0.88
     - +0.87
     - -0.87
     - 0.15

Every end is within the 4 mV at which a conversion fails. The 1 mV aim of
section 2 is still missed at ss_cold (1.75 mV) and ss_hot (1.12 mV).
``make range-corners`` now moves the three range-end conversions with the
two end inputs, and was not run again on this stage.
