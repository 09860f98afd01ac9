Inverter stages too slow at ss_cold
===================================

With plain CMOS inverters in stages 1 and 2 (stage 1 up to 5u/10u), the
closed-loop core bench settled at tt but oscillated at ss_cold, with 30 mV to
150 mV peak to peak of differential output over the last 2 ns of amplify.
At 1.08 V and -40 C an inverter biased at its trip point runs near threshold
and carries about 1.8 uA per um of NMOS width, twelve times less than at tt.
The stage poles fell to 40 MHz to 80 MHz, the loop delay grew past 1 ns and
the output overshot by more than the dead zone on every ring. Widening the
inverters did not help, because their own drain and Miller capacitance grew
with them while the tt current went over the power budget.
The PMOS halves of stages 1 and 2 are now 4u/0.5u current sources mirrored
4:1 from a 10 uA rppd reference in dzbias, which holds the stage currents
within a factor of 2.5 from ss_cold to ff_hot.
