Controller clock from the lower supply
======================================

CLK swings to VDD but clocked the controller's cells on VDDD directly. The
power-down testbench at ff_hot with VDD at 1.08 V, VDDD at 1.32 V and the
clock stopped high drew 2.77 uA, 2.15 uA of it from VDDD, against 0.86 uA
with both supplies at 1.32 V (schematic). CLK then sits 0.24 V below VDDD on
the gates of three 1.12 um PMOS (the clock inverter and the clock inputs of
two flip-flops), which at ff_hot leave them about 0.6 uA/um on.

Fix: CLK reaches the controller through a cross-coupled level shifter
(levelshift) on VDDD, whose input complement runs on VDD. Only its two NMOS
pull-downs see CLK, so it holds either state with either supply the higher.
A rising CLK reaches the controller 43 ps (ff_hot) to 88 ps (ss_cold) later
and a falling one 0.21 ns to 0.43 ns later, over the five corners and both
crossings (block run of the shifter alone with 10 fF of load).

The power-down testbench now stops the clock in either phase (stop_high) and
prints the EN capture margin. The runs below were ``signoff sim
signoff/kedring.toml powerdown --corner ff_hot --samples 0 -j 1 --at vdd=VDD
--at vddd=VDDD --at stop_high=0,1``, as ``make supply-crossing`` runs them,
with --out /work/runs/range/pd_before_up, pd_before_down, pd_after_up and
pd_after_down (schematic):

========= ========= ============== ============== ============
VDD (V)   VDDD (V)  Clock stopped  Before (uA)    After (uA)
========= ========= ============== ============== ============
1.08      1.32      low            0.73           0.74
1.08      1.32      high           2.77           0.75
1.32      1.08      low            0.82           0.83
1.32      1.08      high           0.82           0.85
========= ========= ============== ============== ============

EN, launched 0.3 ns after a rising CLK edge, reaches the controller 0.30 ns
(ss_cold) to 0.35 ns (ff_hot) after the shifted clock edge, and 0.34 ns at
ff_hot with either crossing. It is taken on the next edge, since BIAS_EN rises
1.01 to 1.02 periods after the launching edge. Wake-up stays at 2.49 periods
at all five corners. With equal supplies and the clock stopped low, the case
of the power-down row, the current at ff_hot is 0.86 uA, against 0.84 uA
before.

The enables cross the other way, from VDDD to VDD, and are left as they are.
They are low in power-down, and a high enable from the lower VDDD only leaves
the receiving PMOS gates 0.24 V short of VDD. A stage run at ff_hot with VDD
at 1.32 V and VDDD at 1.08 V gave no failure and 0.66 mV of residue error, as
with equal supplies, and one at ss_cold with VDDD at 1.32 V gave 0.31 mV.
