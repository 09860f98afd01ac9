.. ============================================================================
.. design_review.rst    Review findings of the KEDRING plan
.. ============================================================================

=====================================
KEDRING design review of the plan
=====================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it
and were given only the specification, the locked limits and the plan. Each
finding below was shown with a concrete failing case and is fixed in the
design. No requirement was eased. A second reading of the plan and the
specification added findings 15 and 16, which were not simulated when they
were raised. The last column names the run or test that covers the fix; a
row whose run is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Summing node wired straight to the first inverters settles at their
       trip point, which moves with VDD, so the output common mode leaves the
       50 mV window at ff_cold (0.73 V) and at 1.08 V (0.47 V).
     - serious
     - Stage 1 is AC-coupled through auto-zero capacitors that store its trip
       point in reset. The CMFB acts as a common charge on both stage-1
       inputs.
     - function row at every corner (common-mode rule of the stage
       testbench), stability_common_mode
   * - 2
     - A mid-rail transmission gate measures 16 kOhm at ss_cold, so VCM
       top-plate switches and mid-rail input switches cannot settle 500 fF in
       11.7 ns.
     - serious
     - Bootstrapped gates (VGS = VDD) on the input and flip-around switches,
       NMOS top-plate switches to VREFM, a sub-DAC of two Cs halves using only
       VREFP and VREFM, plain switches only on small capacitors, 1.5 ns for
       the comparator decision with PA at 2.0 ns.
     - residue_error and function at ss_cold; switch on-resistance table of
       benches/sampling.sp
   * - 3
     - The back end lowers EN and stops the clock half a period later. A
       controller clocked only on rising edges never sees EN low, so bias,
       ringamp and VALID stay on.
     - serious
     - EN low is the controller's asynchronous clear. Only the wake-up is
       clocked.
     - powerdown bench (clock stopped in the cycle EN falls); the
       controller's own bench with the clock stopped is not built yet
   * - 4
     - A 16 kOhm threshold ladder draws 31 uA through 20 Ohm of reference
       impedance and moves Vref by 0.63 mV, an error the offset removal
       cannot take out.
     - serious
     - Ladder of at least 100 kOhm, switched by CMP_EN alone, with its own
       budget line.
     - residue_error at every corner; benches/subadc.sp ladder current
   * - 5
     - Stage-1 gate, Miller and switch capacitance put about 60 fF on the
       summing node, so the feedback factor is about 0.45, not 0.5, and a
       0.6 mV dead zone costs 1.34 mV.
     - serious
     - Dead zone held to 0.45 mV input-referred, budget line of 1.4 mV with
       finite gain, mismatch line as the differential 3 sigma of 0.8 mV.
     - residue_error and residue_error_mismatch (extracted core not built
       yet)
   * - 6
     - No rms budget behind the SNDR row. Peak terms added coherently give
       46.3 dB against 47 dB.
     - serious
     - Residue error held to 1.5 mV rms over a full-scale sine, 50.4 dB
       before ripple.
     - sndr row (model not built yet)
   * - 7
     - Decap fill in the controller's block leaks about 0.18 nA/um2, so
       3,000 um2 takes the whole controller leakage line.
     - serious
     - Fill cells only, die sized to the logic, routed netlist in the
       benches.
     - powerdown_current with the routed netlist (flow not built yet; the
       synthesised netlist is simulated now)
   * - 8
     - About 205 CPU minutes at 3 minutes a stage run make 31 minutes of CI
       on 8 cores.
     - serious
     - A stage run takes at most 2 CPU minutes, and planted circuit faults
       aim at rows run at the typical corner alone.
     - CI run time printed by .ci/run; stage run time in the README
   * - 9
     - A plain transmission-gate sampler at ss_cold reaches 22 to 41 dB with
       a 19 MHz tone, and its 1.8 ns lag moves the sub-ADC threshold by about
       100 mV.
     - serious
     - Bootstrapped sampling switches, the sampling network's 19 MHz transfer
       as a model parameter, a redundancy budget of 60 mV.
     - benches/sampling.sp tracking error; sndr row (model not built yet)
   * - 10
     - A single-switch next-stage copy injects 11 mV at a +0.45 V residue
       when it opens, so a residue read after that edge carries the next
       stage's error.
     - serious
     - The copy is bottom-plate sampled by SAMPLE_NEXT and SAMPLE_NEXT_L, and
       the residue is read at SAMPLE_NEXT's fall.
     - stage testbench (benches/nextstage.inc, benches/stage.sp); pytest
       cases of scripts/stage_post.py
   * - 11
     - If LATCH leads PSE's fall, comparator kickback is sampled. A decision
       near threshold takes 825 ps at ss_cold, and a latch still holding the
       last D starts amplify two steps off.
     - serious
     - LATCH is derived from PSE's fall, and decisions are cleared to D = 0
       while LATCH is low.
     - residue_error at ff_hot and ss_cold; benches/phases.sp edge order
   * - 12
     - An off device at ff_hot leaks 2 to 13 nA/um, so a few hundred um of
       unstacked off width takes the 3 uA.
     - serious
     - Every VDD-to-VSS path in power-down passes through a narrow off enable
       device in series.
     - powerdown_current at ff_hot
   * - 13
     - The ripple window ended at 12.5 ns while PA stayed high to 12.8 ns.
     - lesser
     - Amplify ends when SAMPLE_NEXT falls, and the window is timed from it.
     - output_ripple (stage testbench)
   * - 14
     - The ladder enable and the power-down state of the outputs were stated
       two ways.
     - lesser
     - The ladder is enabled by CMP_EN, and the outputs are shorted together
       in power-down.
     - wakeup and powerdown benches
   * - 15
     - Phases parked in sample leave the bootstrap capacitors of the
       sampling switches empty after a long power-down. The first sample at
       ss_cold is then taken with VGS near zero, and VALID is high for a
       wrong residue.
     - serious
     - PS is held low while PH_EN is low, so the bootstrap capacitors charge
       in power-down, and tracking starts when PH_EN rises. The wake-up bench
       starts with those capacitors empty and changes the input during
       power-down.
     - wakeup row (benches/wakeup.sp)
   * - 16
     - One period holds 2.075 ripple cycles, so nine conversions see only
       nine of the ripple's phases. An edge just before SAMPLE_NEXT falls can
       leave a conversion unrecovered.
     - serious
     - The supply-ripple bench runs the nine inputs at four ripple phases a
       quarter of a ripple half cycle apart and reports the worst error.
       It found 5.07 mV at ss_cold; with the ringamp's stage 1 on a filtered
       supply the worst is 3.37 mV (schematic, every corner). The edges fall
       within 0.75 ns of every instant, not exactly at each named instant for
       each input.
     - residue_error_supply_ripple (benches/ripple.sp)

2. Review of the working stage
==============================

The stage was reviewed again once it worked on the schematic at every
corner, by reading the netlists and waveforms and by running cases outside
the nine locked inputs: inputs near a threshold, an input common mode away
from VCM, the ends of the input range, unequal supplies and crossed corners.
Each fault below was shown by a run before it was mended. Every figure is
from the schematic. The last column names the design run that shows the
failing case and the fix, and doc/runs holds the results of each with the
command that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 17
     - Sub-ADC decisions arrive after amplify has started. At ss_cold an
       input of +0.1394 V is decided 0.29 ns after PA rises, the sub-DAC
       moves a Cs half in the middle of amplify, and the output ripple is
       1.48 mV. PA was a fixed RC delay that never waited for a decision.
     - serious
     - The comparators sample the input on their own capacitors and compare
       held charge. PA waits for both decisions (READYB), with a fallback
       (LATEB) that starts amplify without them at ss_cold 3.7 ns after
       CLK. Latches closed by HOLD before PA keep the sub-DAC decisions
       still until LATCH falls. On the stage of row 32 the ripple of the
       near-threshold conversions is at most 0.30 mV at ss_cold and
       0.27 mV at ss_hot. An input within 5 uV of a threshold at ss_hot
       can close a latch on a comparator output still resolving, and the
       held decision then finishes moving after PA has crossed mid-supply
       (up to 0.77 V of DHS movement after that crossing), with the residue
       of the decision taken and 0.30 mV of ripple. This is recorded and
       not mended.
     - ``make decision`` (near-threshold and amplify runs), doc/runs/decision.rst
   * - 18
     - Output ripple at ss_cold has no room for mismatch: 0.86 mV nominal,
       1.01 mV to 1.24 mV over three mismatch samples (limit 1 mV). The
       stage-1 supply filter's drop settles during amplify, and the trip
       points drift with it.
     - serious
     - Stage 1 runs from a tail current source referred to VDD, which
       holds its current without a drifting drop. With the stage of row 32
       the output ripple is at most 0.39 mV at every corner (0.11 mV at
       ss_cold), 0.17 mV to 1.26 mV over ten mismatch samples at ss_cold
       (one sample over 1 mV, on the full-scale reversal), and the
       supply-ripple error is 1.72 mV at worst. The residue error at
       ss_cold is 1.24 mV, inside the 1.5 mV stretch limit. Narrower
       dead-zone gates, a late output kick and three gate drives past the
       rails had narrowed the dead zone but broke the ripple (notes Dead
       zone too wide at the slow corners and Stage-1 supply filter made
       the output creep).
     - output_ripple row; ``make core_mismatch_ss_cold``, doc/runs/core.rst
   * - 19
     - The CMFB does not set the output common mode. With the input common
       mode 50 mV below VCM the output common mode is 0.51 V and both
       comparators call the +-0.175 V inputs zero; 50 mV above, it is
       0.70 V.
     - serious
     - The comparator thresholds are now a capacitor ratio, and with the
       input common mode 50 mV either side of VCM they moved by at most
       0.8 mV at any corner (sub-ADC testbench). The output common mode
       still follows twice the input common mode: six ways of giving the
       CMFB authority each broke the output ripple at ss_cold or failed
       conversions (note CMFB does not set the output common mode). A 2 fF
       common-mode trim from PA onto each summing node takes the switch
       charge out, and the input common-mode range is stated as VCM +-
       15 mV: at the nominal input common mode the output common mode is
       within 11 mV of VCM at every corner, and within 38 mV at VCM +-
       15 mV, on the stage of row 32.
     - ``make core_incm_range``, doc/runs/core.rst; ``make
       decision-subadc-common-mode``, doc/runs/decision.rst
   * - 20
     - Residue error at the ends of the input range: at ss_cold 1.17 mV at a
       -0.5 V residue, from the output PMOS's headroom at 1.08 V.
     - lesser
     - A wider output pair met the end but broke the output ripple (three
       attempts, note Residue error at the edge of the range, ss_cold).
       The stage testbench runs the ends at every corner. With the stage of
       row 32 they give at most 0.88 mV at tt and the fast corners,
       1.12 mV at ss_hot and 1.75 mV at ss_cold, so the 1 mV aim is
       missed at the slow corners.
     - range ends of the stage testbench, doc/runs/range.rst
   * - 21
     - CLK swings to VDD but clocked VDDD cells. At ff_hot with VDD at
       1.08 V, VDDD at 1.32 V and the clock stopped high, the power-down
       current was 2.77 uA against the 3 uA limit.
     - lesser
     - CLK reaches the controller through a level shifter on VDDD. VDD and
       VDDD may each be anywhere in 1.08 V to 1.32 V: 0.97 uA to 1.14 uA at ff_hot with the supplies crossed and the
       clock stopped in either phase.
     - ``make supply-crossing``, doc/runs/range.rst
   * - 22
     - The comparator's threshold in the stage was 14 mV off at ss_cold,
       against 0.6 mV alone: the input switches' turn-off dip reached the
       comparators while they integrated.
     - lesser
     - The comparators weigh held charge and are enabled two gates after
       their plates reach the references. The in-stage thresholds are within
       4.8 mV of +-125 mV at every corner (ff_hot, +120.2 mV).
     - ``make decision-thresholds``, doc/runs/decision.rst
   * - 23
     - The failure note on the dead zone at ss_cold said that no fix was
       found while the stage met its rows there.
     - lesser
     - The note now says that the supply filter's drift, not a fix of the
       dead zone, ends each conversion at one edge, and what is still open.
     - note Dead zone too wide at the slow corners
   * - 24
     - The stage and supply-ripple testbenches repeated about 60 lines of
       clock, reset and input stimulus.
     - lesser
     - One include, benches/conversions.inc, holds the stimulus of both.
     - stage and residue_error_supply_ripple rows
   * - 25
     - At ff, -40 C with wcs passives the comparator kickback, timed by the
       phase generator's XR4, was stored by the ringamp's auto-zero: 2.12 mV
       of residue error.
     - lesser
     - The comparators start after PS has fallen and compare charge on their
       own plates: 0.32 mV at that crossing on the stage as it now stands.
     - ``make crossed``, doc/runs/crossed.rst
   * - 26
     - At ss, -40 C with bcs passives the amplify fallback overtook decisions
       50 mV from a threshold, and the sub-ADC testbench failed two
       decisions.
     - serious
     - The fallback delay is 7.5 kOhm into 100 fF, so amplify waits for the
       decisions at that crossing.
     - ``make crossed`` (sub-ADC at x_ss_cold_rcbcs), doc/runs/crossed.rst
   * - 27
     - The first amplify after power-up rings: 3.38 mV of output ripple at
       ss_cold for an input near the low threshold, 1.01 mV for +0.175 V.
       The stage testbench starts with +0.075 V and does not see it.
     - serious
     - The ringamp's speed at 1.08 V and -40 C was the cause, and the
       stage of row 32 mends it: the first conversions of the
       near-threshold runs leave at most 0.30 mV at ss_cold and 0.16 mV
       at ss_hot, against 4.35 mV and 1.16 mV before.
     - ``make decision-near``, note Ringing of the first amplify after
       power-up
   * - 28
     - The core testbench limit-cycles at ff, -40 C with wcs passives
       (56.8 mV) and rings at ss, 85 C, 1.32 V (2.57 mV), where the bias
       reference resistor XRB sets the stage-2 current.
     - lesser
     - Not fixed. The whole stage settles at those crossings: 0.38 mV and 0.67 mV of output ripple at x_ff_cold_rcwcs and
       x_ss_hot_1v32.
     - ``make crossed``, doc/runs/crossed.rst
   * - 29
     - After the sub-ADC's switched-capacitor front end and decision latches
       a stage run takes 164 to 166 CPU s at tt, 116 s at ss_cold and up to
       138 s at ff_cold, over the 2 CPU minute budget, and the continuous
       integration took 1911 s on 8 cores. The front end added 121
       transistors (509 to 630) and 14 % more iterations, and device
       evaluation is 88 % of the time.
     - lesser
     - VDD is a DC source in the testbenches without ripple, which removes
       the breakpoints of a zero-amplitude pulse (3 % fewer iterations, 4 %
       to 8 % less CPU time). Three attempts did not reach the budget: the
       sub-ADC's input switches on the MDAC's bootstrapped gates moved the
       residue by up to 0.15 mV, and removing the hold latches and the
       fallback chain outright would still leave 0.82 of the time (notes
       Stage run over its CPU budget and Sub-ADC input switches on the
       MDAC's input gates). Measured again side by side on one machine,
       the deck of commit 5db6a27 took 65.8 CPU s at tt and the stage of
       row 32, with three more conversions, 75.9 s at tt and 75.5 s at
       ss_cold, inside the budget there. The figure depends on the machine
       by a factor of 2.5.
     - ``make cpu-time``; CI run time printed by .ci/run
   * - 30
     - An input 0.02 mV from the high threshold at ss_cold is decided last,
       amplify starts 3.09 ns after CLK, and the output ripple is 0.98 mV
       against 1 mV (1.32 mV with the zero-amplitude VDD pulse, which
       changes only the time steps).
     - serious
     - The slowest decision leaves the ringamp 0.29 ns less to settle.
       The stage of row 32 leaves at most 0.38 mV at ss_cold for inputs
       within 0.1 mV of a threshold after a 0.55 V step, with amplify up
       to 0.9 ns late (notes Output ripple of a decision at the threshold
       and Output ripple after large steps).
     - ``make decision-near``, ``make decision-step``,
       doc/runs/decision.rst
   * - 31
     - The kit's MOS model does not scale a single finger's current with
       width above about 10 um: a 20 um PMOS in one finger carries half the
       current per micrometre of a 10 um one, a 20 um NMOS 17 % more. The
       stage has single-finger devices of 11 um to 24 um in the ringamp
       tail, the phase generator's drivers and the sub-ADC's reference
       switches.
     - lesser
     - The dead-zone replica XMDN2 has three fingers. The other core
       devices get the fingers they are drawn with when the core is laid
       out, and the rest are listed on signoff/pending (note Wide devices
       drawn as one finger).
     - ``make finger-width``
   * - 32
     - Reversal: 1.18 mV of output ripple at ss_hot. Late decision after a
       0.55 V step: 2.08 mV at ss_cold.
     - serious
     - Earlier SAMPLE_NEXT, 1.35 times the stage currents, wider output
       pair (note Output ripple after large steps).
     - stage testbench range ends; ``make decision-step``
