Output ripple of a decision at the threshold
============================================

The near-threshold design run at ss_cold (``make decision-near``, schematic,
folder /work/runs/cpu/decision2/near_ss_cold) placed its inputs within
0.02 mV of the in-stage thresholds for the first time. The conversion of
+0.124202 V, at the high threshold of +124.20 mV, was decided as D = +1,
the last of all to be decided. Amplify started 3.09 ns after CLK, and the
output ripple over the last 2 ns of amplify was 0.98 mV against the 1 mV
limit. No decision moved during amplify and the fallback was not taken.

The same nine inputs on the testbench of commit eb58340, whose VDD source
is a pulse of zero amplitude and differs only in its time steps, gave
1.32 mV for the same conversion (folder
/work/runs/cpu/near_base_ss_cold_run1, command as in run1.log of the near
run). The circuit is the same in both, so the figure sits at the limit and
moves by a third of a millivolt with the numerics alone. The other
near-threshold conversions at ss_cold left 0.09 mV to 0.67 mV. The 0.67 mV
was also a decision of D = +1 near the high threshold, which puts the
residue at -0.25 V.

A decision this slow leaves the ringamp 0.29 ns less to settle than one
1 mV from the threshold (amplify 2.80 ns after CLK). The nine inputs of the
stage testbench lie 50 mV from the thresholds, so the output_ripple row
does not see this case. The fix, and the runs of inputs at a threshold
after a large step, are in the note Output ripple after large steps.
