Amplify fallback ahead of the decisions with bcs passives
=========================================================

At the crossing x_ss_cold_rcbcs (ss, 1.08 V, -40 C, res and cap bcs) the
sub-ADC testbench failed two of its nine decisions and its threshold search
ended at the edge of its range (149.6 mV), so the high comparator was never
taken as deciding within 150 mV (``make crossed``, schematic,
/work/runs/xc/crossed/blocks). Its slowest decision came 2.09 ns after CLK,
but the fallback raised HOLD 1.76 ns after CLK and PA 2.27 ns after it.
The amplify delay is an RC of rppd and cap_cmim, which is shorter with bcs
passives, while the comparators keep their ss speed, and the fallback added
only about 0.1 ns to it.

A copy of that testbench stopped after the fourth conversion (-0.175 V) and
run by ngspice alone shows what follows (/work/runs/xc/debug/rcbcs_base and
rcbcs_new). With the hold latch of commit 5effc69 the latch closed before
the low comparator decided and held D = 0 through amplify, a wrong decision
that the redundancy absorbs. With the wider hold latch it followed the
decision half way, sat near mid-supply for 0.3 ns and changed DL 0.2 ns
after PA rose, so the sub-DAC switched during amplify.

The fallback delay is now 7.5 kOhm of rppd into 100 fF (from 2.4 kOhm into
40 fF). In the phase generator testbench the fallback starts amplify
2.99 ns after CLK at the crossing (HOLD at 2.49 ns) and 3.70 ns after it at
ss_cold, against 2.27 ns and 2.70 ns before (/work/runs/xc/late). Amplify
waits for the fallback only when a comparator has not decided, which no
conversion of the near-threshold runs did, so the later fallback costs
settling time only in a metastable case.
