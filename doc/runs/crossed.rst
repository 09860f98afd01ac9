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
these corners, so that no row of the sign-off is bound by them. The controller
supply VDDD equals VDD in each. Passives not named are typical.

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

2. Results
==========

Every figure is from the schematic, one run for each bench and crossing,
without mismatch samples. The stage testbench ran at 40 MS/s only. The run
was made with ``make crossed CROSSED_OUT=/work/runs/range/crossed`` on the
stage with the controller's clock level shifter, two simulations at a time.

The stage testbench gave the figures in the following table. The rows are
those of the sign-off, read at the crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Failures
     - Error (mV)
     - Offset (mV)
     - Ripple (mV)
     - Power (uW)
     - Rows
   * - x_ss_cold_rcbcs
     - 0
     - 1.70
     - 0.06
     - 0.73
     - 295
     - met; stretch (1.5 mV) missed
   * - x_ff_cold_rcwcs
     - 0
     - 2.12
     - 0.04
     - 0.19
     - 628
     - met; stretch (1.5 mV) missed
   * - x_ff_hot_1v08
     - 0
     - 0.54
     - 0.00
     - 0.08
     - 392
     - met
   * - x_ss_hot_1v32
     - 0
     - 0.50
     - 0.00
     - 0.28
     - 555
     - met
   * - x_sf_cold_1v08
     - 0
     - 0.36
     - 0.00
     - 0.14
     - 335
     - met
   * - x_fs_cold_1v08
     - 0
     - 0.42
     - 0.00
     - 0.38
     - 313
     - met

The stability testbench stays far inside both rows (differential at most
0.026 mV against 1 mV, common mode at most 0.20 mV against 2 mV). The block
testbenches have no rows, and the next table reads them against the intent of
their block.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - ss_cold rcbcs
     - ff_cold rcwcs
     - ff_hot 1v08
     - ss_hot 1v32
     - sf_cold 1v08
     - fs_cold 1v08
   * - core_loop
     - error_mv
     - 1.61
     - 43.1
     - 1.06
     - 0.66
     - 1.28
     - 1.50
   * - core_loop
     - ripple_mv
     - 0.64
     - 85.3
     - 0.13
     - 2.06
     - 0.43
     - 0.62
   * - core_loop
     - cm_error_mv
     - 6.5
     - 9.7
     - 15.0
     - 7.1
     - 2.6
     - 3.4
   * - sampling
     - ron_input_085 (ohm)
     - 106
     - 60
     - 97
     - 77
     - 99
     - 90
   * - sampling
     - ref_kick_mv
     - 4.0
     - 7.1
     - 5.4
     - 4.8
     - 5.1
     - 4.7
   * - noise
     - ktc_uv_rms
     - 130
     - 120
     - 155
     - 154
     - 125
     - 125
   * - phases
     - pa_rise_ns
     - 1.83
     - 2.09
     - 2.27
     - 2.19
     - 2.02
     - 1.83
   * - phases
     - nonoverlap_pa_ps_ns
     - 0.71
     - 0.50
     - 0.56
     - 0.56
     - 0.65
     - 0.71
   * - comparator
     - tdec_ns
     - 1.11
     - 0.48
     - 0.74
     - 0.75
     - 0.88
     - 0.89
   * - comparator
     - kick_mv
     - 1.8
     - 5.0
     - 2.5
     - 2.5
     - 2.2
     - 2.6
   * - subadc
     - failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - subadc
     - decision_margin_ns
     - -0.015
     - 1.27
     - 1.03
     - 0.93
     - 0.53
     - 0.32
   * - subadc
     - ladder_ua
     - 5.02
     - 4.13
     - 4.44
     - 4.43
     - 4.53
     - 4.53

3. Findings
===========

x_ff_cold_rcwcs gives the largest residue error, 2.12 mV, which is more than
half of the 4 mV row. It is set by XR4 of the phase generator, the rppd that
delays PS behind PSE. At res wcs PS falls later, after the comparators'
kickback has reached the floating top plates, and the ringamp's auto-zero
stores it. The note Comparator kickback stored by the auto-zero gives the
runs.

x_ss_cold_rcbcs gives 1.70 mV, all of it at the two end inputs (-1.60 mV at
+0.475 V and +1.70 mV at -0.475 V). It is the edge-of-range error of the note
Residue error at the edge of the range, ss_cold, made larger by the crossing.
It is set by two rppd resistors of the core together: XRB of dzbias (50 kOhm,
which sets the stage currents) and XRF of the ringamp (490 ohm, the stage-1
supply filter). At res bcs both raise the stage-1 current at 1.08 V and
-40 C. Runs of the stage deck at the crossing with edited cells gave 1.14 mV
with XRB alone at its res wcs value, 1.34 mV with XRF alone, and 0.49 mV with
both. Setting the four resistors of the phase generator to their res wcs values
instead left 1.61 mV, and res bcs alone or cap bcs alone gave 0.62 mV and
0.32 mV. Its output ripple of 0.73 mV is more than half of the 1 mV row. It is
the late creep of the output at 1.08 V and -40 C that the stage-1 supply
filter (XRF) leaves, as at ss_cold (0.79 mV).

At x_ss_cold_rcbcs the slowest sub-ADC decision comes 15 ps after PA rises.
The amplify delay of the phase generator (XR1, 12 kOhm of rppd, into XC1,
100 fF of cap_cmim) is at its shortest there while the comparators are at
their slowest. The stage's nine inputs lie 50 mV from a threshold and decide
in time, so no conversion failed.

The core testbench, with its stand-in switches and ideal phases, limit-cycled
at x_ff_cold_rcwcs with 85 mV of ripple, and rang with 2.06 mV at
x_ss_hot_1v32 on its first conversion. The whole stage at the same crossings
settled with 0.19 mV and 0.28 mV of ripple. At x_ff_cold_rcwcs the limit
cycle follows XRB of dzbias: the core testbench with res bcs and cap wcs gave
1.16 mV of ripple, with XRB alone at its res wcs value 82 mV, and with XRF
alone 1.30 mV. A larger XRB lowers every stage current of the ringamp. How
that starts the limit cycle at the fast corner was not studied further, nor
was the ring at x_ss_hot_1v32.

The runs with edited cells are copies of the crossing's deck run by ngspice
alone, in /work/runs/range/probes (ffc_*, ssc_* and cl_ffc_*).
