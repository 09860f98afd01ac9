Dead-zone bias too slow at wake-up
==================================

With 0.5 pF on DZN and DZP, fed through 180 kOhm of rppd, DZN was still
0.3 V below its final value at the first amplify of the wake-up sequence at
tt, and the first residue was 292 mV off. The bias nodes settled with time
constants of 20 ns to 90 ns against the 27 ns from BIAS_EN to the first
amplify. The decoupling is now 0.1 pF on each gate line and 0.2 pF on BIASP,
and PRE pulls DZN to VDD and DZP to VSS during the first half period, because
the stacks pull a gate line back quickly from the rail side. The first
residue at tt is now 0.6 mV from its target. At ss_cold the first conversion
still rings, with 1.6 mV over the last 2 ns of amplify.
