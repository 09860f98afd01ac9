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
