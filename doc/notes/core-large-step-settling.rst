Output ripple after large steps
===============================

The stage testbench, once it ran the ends of the range after its nine inputs
(+0.5 V, -0.5 V, +0.5 V), gave 1.18 mV of differential output ripple at
ss_hot on the full-scale reversal from +0.5 V to -0.5 V, against the 1 mV
limit, with 0.56 mV at ss_cold and 0.46 mV at tt (schematic, circuit of
commit 5db6a27, ``signoff sim signoff/kedring.toml stage --corner CORNER
--samples 0 -j 1 --at fclk=40e6``, folders /work/runs/r16/benchonly/A_CORNER).
At ss_cold an input of -0.1242 V that followed -0.4 V was decided late, the
residue stepped from -0.30 V to +0.25 V, and the ripple was 2.08 mV
(/work/runs/r16/base/C_ss_cold, the same command with the nine inputs set by
``--at``).

Cause
-----

Three things used up amplify at 1.08 V.

* The next stage's capacitors still held its last sample when SAMPLE_NEXT_L
  joined them to the outputs together with PA. The charge they brought
  kicked the output by up to 0.2 V toward the last residue, so a reversal
  slewed 0.7 V instead of 0.5 V.
* The bias reference was 50 kOhm, and the stage currents it set fell to two
  thirds of their tt values at the slow corners (stage-1 tail 92 uA at
  ss_cold against 137 uA at tt). The inner stages then turned the output
  pair round slowly, and the approach rang with a period of about 1.6 ns.
* The output PMOS of 0.4 um slewed the high output to 0.87 V in about 6 ns
  at ss_cold, so the last ring of the approach fell in the last 2 ns.

A decision close to a threshold starts amplify later, up to the fallback
(PA 3.65 ns after CLK at ss_cold and 3.9 ns at ss_hot in the phase
generator testbench, against about 2.5 ns for a prompt decision), and the
same approach then has 1.2 ns less.

A debug copy of the stage deck with READYB held high at the phase
generator's input starts every amplify on the fallback, with the decisions
taken in time, which is the latest that amplify can start. With the inputs
0.075, -0.5, -0.13, +0.5, +0.13, -0.4, -0.13, +0.4 and +0.13 V (steps of
0.74 V and 0.54 V into a residue of about 0.24 V) the drawn circuit gave up
to 3.87 mV of ripple at ss_cold and 3.76 mV at ss_hot
(/work/runs/r16/fb2_base_CORNER).

Fix
---

* SAMPLE_NEXT rises as soon as PS has fallen, and SAMPLE_NEXT_L with it,
  while SAMPLE_NEXT_L still falls with PA. In the stage testbench they rise
  0.5 ns (ff_cold) to 1.3 ns (ss_cold) before PA (debug copies of the
  sign-off decks with the phases saved, /work/runs/r16/dbg_final_CORNER).
  The next stage shares its charge with the outputs while they are shorted
  in reset, and the short is 8 um a side. PA waits for the decisions alone
  (1.6 ns after CLK at tt, 2.5 ns at ss_cold), and the RC delay AMP only
  times the fallback.
* The bias reference is 33 kOhm, which raises the stage-1 tail to 186 uA at
  tt and 124 uA at ss_cold and stage 2 to 28 uA at tt. The feeds of the
  dead-zone stacks (XMFN, XMFP) are narrowed and the dead-zone gate devices
  are 1.5 times wider, so the gates and the output pair's quiescent
  current keep the bias of the 50 kOhm reference.
* The output pair is 0.5 um and 0.25 um, with its replicas in dzbias 1.25
  times wider, in fingers.

The stage testbench then gives at most 0.39 mV of output ripple over its
twelve conversions at every corner (ss_hot), and the debug deck that starts
every amplify on the fallback gives at most 0.38 mV at ss_cold and 0.58 mV
at ss_hot. The residue error is 1.24 mV at ss_cold, against 1.92 mV before,
and 1.34 mV at ss_hot, against 1.25 mV. The active power at tt rose from
493 uW to 562 uW. The figures of the sign-off run are in the
README, and those of the near-threshold inputs after a step in
doc/runs/decision.rst, section 8.

Ten mismatch samples at ss_cold (seed 7, ``make core_mismatch_ss_cold``)
give 0.17 mV to 1.26 mV of output ripple, against 0.59 mV to 4.13 mV for
the drawn circuit on the same testbench. Sample 5 still misses 1 mV on the
reversal from +0.5 V to -0.5 V, where one half's output pair is left weakly
on and creeps through the last 2 ns (doc/runs/core.rst, section 7). The
output ripple row is judged at the five corners without mismatch.

Attempts
--------

Each was run in a copy of the repository with the stage testbench of nine
inputs (/work/wt/NAME, runs in /work/runs/r16/NAME). The first three rows
used the inputs 0.075, +0.5, -0.5, +0.5, -0.4, -0.124, +0.3, -0.4 and
-0.124 V, the others the testbench's own. The fallback column is the worst
ripple of the debug deck above over its nine inputs. All figures are from the
schematic, at ss_cold unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - Output ripple (mV)
     - Ripple, amplify on the fallback (mV)
     - Residue error (mV)
   * - Output pair twice as wide, replicas to match (e1)
     - 48 (rings)
     - not run
     - 14.6
   * - Output PMOS twice as wide (e3)
     - 3.5 (rings)
     - not run
     - 1.48
   * - SAMPLE_NEXT_L rising with SAMPLE_NEXT, which still waited for AMP
       (e4)
     - 1.07 at ss_hot, on the reversal
     - not run
     - 2.90
   * - SAMPLE_NEXT rising after PS, 2 um short (e5)
     - 0.64
     - not run
     - 2.40
   * - The same with the 8 um short (e6)
     - 0.31
     - 1.85; 1.32 at ss_hot
     - 2.41
   * - e6 with a 33 kOhm reference (e7)
     - 0.22
     - 0.55
     - 2.86, up to 3.83 over ten mismatch samples (seed 7)
   * - e7 with the dead-zone bias kept (e10)
     - 0.14
     - 1.63
     - 2.46, up to 2.85 over ten mismatch samples (seed 7)
   * - e10 with the output pair 1.5 times wider (e12)
     - 0.73 (rings)
     - 0.39
     - 1.78
   * - e10 with the output pair 1.25 times wider (e16, kept)
     - 0.09
     - 0.38
     - 1.24

A 16 um output short (e13) and a PA driver with PMOS twice as wide (e15)
gave 1.36 mV and 1.51 mV on the fallback against 1.63 mV for e10, and were
not kept.
