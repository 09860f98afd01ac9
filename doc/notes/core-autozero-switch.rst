Auto-zero switch off at ss_cold
===============================

A 0.3u/0.13u transmission gate between GP and A1P left the two nodes 86 mV
apart at the end of the first tracking phase at ss_cold, so stage 1 entered
amplify far from its trip point. Both devices of the gate sit at mid-rail with
body effect and are off at 1.08 V and -40 C (490 kOhm for a 0.5u gate at
0.55 V). The gate is now 2u/2u (66 kOhm at ss_cold). Its resistance is
divided by the stage-1 gain inside the auto-zero loop, which settles in well
under a nanosecond once the stage is near its trip point.
