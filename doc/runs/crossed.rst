.. ============================================================================
.. crossed.rst    Results at crossed corners
.. ============================================================================

=========================
KEDRING at crossed corners
=========================

1. Corners
==========

The five corners of the sign-off move process, supply, temperature and the
passives together. The crossings below move them apart. They are defined in
design/crossed.toml, which includes the sign-off configuration and adds only
these corners, so that no row of the sign-off is bound by them. The
controller supply VDDD equals VDD in each, and passives not named are
typical. The crossings are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD (V)
     - Temperature (C)
     - res, cap
   * - x_ss_cold_rcbcs
     - ss
     - 1.08
     - -40
     - bcs, bcs
   * - x_ff_cold_rcwcs
     - ff
     - 1.32
     - -40
     - wcs, wcs
   * - x_ff_hot_1v08
     - ff
     - 1.08
     - 85
     - typical
   * - x_ss_hot_1v32
     - ss
     - 1.32
     - 85
     - typical
   * - x_sf_cold_1v08
     - sf
     - 1.08
     - -40
     - typical
   * - x_fs_cold_1v08
     - fs
     - 1.08
     - -40
     - typical

2. Runs
=======

Every figure is from the schematic, one run for each bench and crossing,
without mismatch samples, with every analog block as transistors and the
controller as kit gates. The stage testbench ran at 40 MS/s only. The runs
were made on commit 5effc69 with the hold latch of the sub-ADC changed
(note Sub-DAC decisions that moved after the start of amplify), two
simulations at a time, in the following steps.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Step
     - Command
     - Folder
   * - block testbenches
     - ``make crossed CROSSED_OUT=/work/runs/xc/crossed``, first command
     - /work/runs/xc/crossed/blocks
   * - stage, fallback delay changed
     - the second command of ``make crossed``, run by itself after the
       change of the fallback delay
     - /work/runs/xc/crossed/stage
   * - sub-ADC at x_ss_cold_rcbcs, fallback delay changed
     - ``signoff sim design/crossed.toml subadc --corner x_ss_cold_rcbcs
       --samples 0 -j 1``
     - /work/runs/xc/late/subadc_x

The block testbenches ran before the fallback delay of the phase generator
was lengthened (note Amplify fallback ahead of the decisions with bcs
passives), and the stage after it. The change moves PA only when a
comparator has not decided before the fallback.

3. Stage
========

The stage testbench gave the figures in the following table. The rows are
those of the sign-off, read at the crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold rcbcs
     - ff_cold rcwcs
     - ff_hot 1v08
     - ss_hot 1v32
     - sf_cold 1v08
     - fs_cold 1v08
   * - Failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Error (mV)
     - 1.95
     - 0.35
     - 0.69
     - 0.72
     - 1.29
     - 0.90
   * - Offset (mV)
     - 0.09
     - 0.00
     - 0.00
     - -0.05
     - -0.09
     - 0.10
   * - Ripple (mV)
     - 0.14
     - 0.51
     - 0.26
     - 0.74
     - 0.22
     - 0.43
   * - Power (uW)
     - 332
     - 659
     - 419
     - 601
     - 369
     - 351

No conversion failed, and every row is met at every crossing. The stretch
row (1.5 mV) is missed at x_ss_cold_rcbcs. Three figures use more than half
of their limit:

* Residue error at x_ss_cold_rcbcs, 1.95 mV of 4 mV (the earlier tree gave
  1.70 mV). Every conversion with D = 0 errs by 1.5 mV to 1.8 mV, with the
  sign of the input, and the end inputs by 1.7 mV and 1.9 mV. The earlier
  run traced the same case to XRB of dzbias and XRF of the ringamp, both in
  the core. XRF is gone from the merged core and the case was not traced
  again on this tree. The same pattern sets the 2.45 mV of the stage
  testbench at ss_cold.
* Output ripple at x_ss_hot_1v32, 0.74 mV of 1 mV. It is the first
  conversion after power-up (note Ringing of the first amplify after
  power-up), and the other eight are within 0.36 mV. The core testbench
  rings with 2.57 mV at this crossing.
* Output ripple at x_ff_cold_rcwcs, 0.51 mV of 1 mV, at the input of
  -0.175 V, with 0.40 mV at +0.175 V and at most 0.27 mV elsewhere. The
  core testbench limit-cycles at this crossing (56.8 mV of ripple), which
  the earlier run traced to XRB of dzbias, the bias reference resistor.

The residue error at x_ff_cold_rcwcs fell from 2.12 mV to 0.35 mV. The
comparators now weigh charge held on their own plates and start 0.4 ns
after PS has fallen, so their kickback no longer reaches the MDAC while the
auto-zero is stored, and the setting of XR4 in the phase generator no
longer matters.

4. Blocks
=========

The stability testbench stays far inside both rows (differential at most
0.093 mV against 1 mV, common mode at most 0.098 mV against 2 mV). The other
block testbenches have no rows, and the next table gives their main
figures at each crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold rcbcs
     - ff_cold rcwcs
     - ff_hot 1v08
     - ss_hot 1v32
     - sf_cold 1v08
     - fs_cold 1v08
   * - core_loop error_mv
     - 2.01
     - 20.49
     - 2.36
     - 1.19
     - 1.45
     - 1.28
   * - core_loop ripple_mv
     - 0.22
     - 56.75
     - 0.23
     - 2.57
     - 0.80
     - 2.14
   * - core_loop cm_error_mv
     - 6.7
     - 22.7
     - 1.7
     - 1.8
     - 1.7
     - 3.0
   * - sampling ron_input_085 (ohm)
     - 106
     - 60
     - 97
     - 77
     - 99
     - 90
   * - sampling ref_kick_mv
     - 4.0
     - 7.1
     - 5.4
     - 4.8
     - 5.1
     - 4.7
   * - noise ktc_uv_rms
     - 130
     - 120
     - 155
     - 154
     - 125
     - 125
   * - phases pa_rise_ns
     - 1.83
     - 2.08
     - 2.25
     - 2.18
     - 2.01
     - 1.83
   * - phases nonoverlap_pa_ps_ns
     - 0.71
     - 0.50
     - 0.56
     - 0.56
     - 0.65
     - 0.71
   * - phases latch_after_ps_ns
     - -0.12
     - -0.16
     - -0.12
     - -0.13
     - -0.14
     - -0.14
   * - phases pa_fallback_ns
     - 2.27
     - 2.33
     - 2.54
     - 2.50
     - 2.39
     - 2.21
   * - comparator tdec_ns
     - 0.92
     - 0.37
     - 0.55
     - 0.58
     - 0.73
     - 0.71
   * - comparator tdec_small_ns
     - 1.11
     - 0.34
     - 0.50
     - 0.56
     - 0.82
     - 0.82
   * - comparator kick_mv
     - 1.07
     - 1.52
     - 0.84
     - 0.96
     - 1.11
     - 0.99
   * - comparator offset_mv
     - -0.01
     - -1.33
     - -4.50
     - -0.94
     - -0.08
     - -0.04
   * - subadc failures
     - 2
     - 0
     - 0
     - 0
     - 0
     - 0
   * - subadc ready_ns
     - 2.09
     - 1.02
     - 1.42
     - 1.44
     - 1.72
     - 1.75
   * - subadc pa_ns
     - 2.27
     - 2.08
     - 2.25
     - 2.19
     - 2.08
     - 2.12
   * - subadc hold_lead_ns
     - 0.50
     - 0.99
     - 0.73
     - 0.64
     - 0.24
     - 0.29
   * - subadc threshold_high_mv
     - 149.6
     - 123.8
     - 119.1
     - 124.6
     - 123.8
     - 124.6
   * - subadc threshold_low_mv
     - -149.6
     - -123.8
     - -119.1
     - -124.6
     - -123.8
     - -124.6
   * - stability dm_ripple_mv
     - 0.001
     - 0.001
     - 0.001
     - 0.003
     - 0.093
     - 0.024
   * - stability cm_ripple_mv
     - 0.098
     - 0.002
     - 0.005
     - 0.009
     - 0.048
     - 0.060

The sub-ADC testbench failed two decisions at x_ss_cold_rcbcs, and its
threshold search ended at the edge of its range. The fallback started
amplify ahead of decisions 50 mV from a threshold, as the note on the
fallback describes. With the longer fallback delay the same testbench gave
no failure, thresholds of +124.6 mV and -124.6 mV, the slowest decision
2.08 ns after CLK and PA 2.53 ns after it, so amplify now waits for the
decisions. HOLD then leads PA by 0.30 ns.

The core testbench, with its stand-in switches and ideal phases,
limit-cycles at x_ff_cold_rcwcs (56.8 mV of ripple, 20.5 mV of error) and
rings at x_ss_hot_1v32 (2.57 mV) and x_fs_cold_1v08 (2.14 mV). The whole
stage settles at the same crossings, apart from its first conversion.
These are findings on the core and were not changed here.

5. Stage as it now stands
=========================

Sections 3 and 4 were run with the ringamp of commit 5effc69. The stage now
carries a common-mode trim in the ringamp (2 fF from PA onto each summing
node), so the benches that contain the ringamp were run again at every
crossing on commit 4b5f34f, with ``make crossed
CROSSED_OUT=/work/runs/main/final2/crossed CROSSED_BENCHES="core_loop
stability"`` (the stage testbench at 40 MS/s, the core testbench and the
stability testbench). The other block testbenches contain no part that
changed since section 4. The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Stage failures
     - Stage error (mV)
     - Stage ripple (mV)
     - Power (uW)
     - Core error, ripple (mV)
     - Stability, differential and common mode (mV)
   * - x_ss_cold_rcbcs
     - 0
     - 1.88
     - 0.09
     - 332
     - 1.98, 0.42
     - 0.001, 0.092
   * - x_ff_cold_rcwcs
     - 0
     - 0.32
     - 0.38
     - 659
     - 22.2, 52.7
     - 0.001, 0.002
   * - x_ff_hot_1v08
     - 0
     - 0.69
     - 0.22
     - 419
     - 2.30, 0.27
     - 0.001, 0.005
   * - x_ss_hot_1v32
     - 0
     - 0.68
     - 0.67
     - 601
     - 1.14, 2.12
     - 0.003, 0.009
   * - x_sf_cold_1v08
     - 0
     - 1.21
     - 0.23
     - 369
     - 1.46, 0.84
     - 0.088, 0.047
   * - x_fs_cold_1v08
     - 0
     - 0.74
     - 0.28
     - 352
     - 0.98, 1.65
     - 0.021, 0.064

No conversion of the stage failed and every row is met at every crossing,
apart from the stretch row (1.5 mV), missed at x_ss_cold_rcbcs with
1.88 mV, as at ss_cold (note Dead zone too wide at the slow corners). Two
figures use more than half of their limit. The output ripple at
x_ss_hot_1v32 (0.67 mV) is that of the first conversion after power-up,
with at most 0.37 mV in the other eight (note Ringing of the first amplify
after power-up). The residue error of 1.88 mV at x_ss_cold_rcbcs is under
half of the 4 mV limit. The core testbench, with its stand-in switches and
ideal phases, still limit-cycles at x_ff_cold_rcwcs and rings at
x_ss_hot_1v32 and x_fs_cold_1v08, while the whole stage settles there. The
stage-2 current at those crossings is set by the bias reference resistor
XRB of dzbias, and the core was not changed for them.
