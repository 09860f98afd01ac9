Residue error at the edge of the range, ss_cold
===============================================

The stage testbench with its two end inputs moved from +-0.475 V to +-0.5 V
gave errors of -0.74 mV at a +0.5 V residue and +1.17 mV at -0.5 V at
ss_cold, against -0.15 mV and +0.33 mV at +-0.475 V (schematic, before the
controller's clock level shifter, which moved no residue by more than
0.02 mV). Each figure is the error of that conversion after the common
offset, the mean of the run's nine errors, is removed. The other seven inputs
stay as in the stage testbench. Each run was ``signoff sim
signoff/kedring.toml stage --corner CORNER --samples 0 -j 1 --at fclk=40e6
--at v2=-EDGE --at v5=EDGE --out /work/runs/range/edge_CORNER_EDGE``, as
``make range-edges`` and ``make range-corners`` now run them, and
design/range_edges.py printed the errors. The error at the negative end grew
from -0.02 mV (inputs at +-0.45 V) to 0.33, 0.93, 1.17 and 1.41 mV at
+-0.475, +-0.49, +-0.5 and +-0.51 V. At +-0.5 V the other corners gave at most 0.44 mV
(tt), 0.45 mV (ss_hot), 0.53 mV (ff_cold) and 0.74 mV (ff_hot).

Cause: at a full-scale residue the high output sits at 0.87 V, because the
output common mode at ss_cold is 0.616 V, 16 mV above VCM. The output PMOS of
that half then has 0.21 V across it at 1.08 V. With its gate near the edge of
the dead zone it sources too little current to finish the approach, and the
output still creeps by about 0.3 mV/ns when SAMPLE_NEXT falls, short of its
target. The low output, at 0.37 V, is not the limit. Three runs at ss_cold
with the ends at +-0.5 V bear this out (the same command with --at vdd=1.2,
--at incm=-0.0125, or --at vcm=0.57 --at incm=0.03, in
/work/runs/range/edge_ss_cold_0.50_vdd1.2 and diag_ss_cold_*):

* VDD at 1.2 V: -0.35 mV and +0.31 mV.
* Input common mode 12.5 mV low (incm), so the output common mode is 0.592 V:
  -0.20 mV and +0.68 mV.
* VCM 30 mV low with the input common mode kept at 0.6 V: the output common
  mode moved by 2 mV only, and the errors were -0.70 mV and +1.12 mV. The
  output common mode follows the summing node, not VCM.

The MDAC, its bootstrapped gates and the next-stage copy were not found to
take part. Three attempts were run at ss_cold, each in a copy of the stage
deck of edge_ss_cold_0.50 with edited cells, run by ngspice alone
(/work/runs/range/probes/e1_ss_cold to e3_ss_cold):

1. Output PMOS 0.6 um in both halves, its dead-zone replica 14 um so that the
   quiescent current stays: errors -0.27 mV and +0.20 mV at the ends, but
   0.81 mV at -0.175 V and an output ripple of 1.09 mV over the last 2 ns
   (limit 1 mV).
2. As 1, with the output NMOS 0.3 um and its replica 28.5 um: -0.28 mV and
   +0.38 mV at the ends, 0.83 mV at -0.30 V, and 1.41 mV of output ripple.
3. A half-size NMOS dummy on each top plate, driven by PSEB, to cancel the
   top-plate switch's charge: the output common mode fell to 0.584 V, but the
   errors at the ends rose to -1.13 mV and +1.04 mV, with 1.07 mV of ripple.
   The dummy's channel loads the summing node.

None is kept. The aim of 1 mV at +-0.5 V is missed at ss_cold only, with
1.17 mV at -0.5 V. The residue error row (4 mV) and the stretch row (1.5 mV)
still hold there. A stronger output PMOS meets the aim but breaks the output
ripple row at ss_cold, so the fix lies with the ringamp's settling at ss_cold.

The stage testbench now ends with the range ends (+0.5 V, -0.5 V, +0.5 V).
On the stage of the note Output ripple after large steps their errors are
at most 1.75 mV at ss_cold and 1.12 mV at ss_hot, and at most 0.88 mV at tt
and the fast corners (sign-off run of the README, schematic), so the 1 mV
aim is still missed at the slow corners.
