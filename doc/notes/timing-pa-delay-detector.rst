PA delay detector late at ss_cold
=================================

The first amplify delay charged 100 fF through rppd from the rising CLK edge
and detected the ramp with a plain inverter. In the phase generator testbench
(schematic) PA rose 2.08 ns after CLK at tt, but 3.19 ns after it at ss_cold
and 1.53 ns at ff_cold. At ss_cold VDD is close to the sum of both
thresholds, so the inverter switched late and slowly on the RC ramp, 0.85 ns
after the ramp passed mid-supply against 0.37 ns at tt. Skewing the inverter
moved the delay at every corner but left the spread as it was. The ramp now
drives a wide PMOS against a weak NMOS that CLK turns on, so AMPDB trips
about one PMOS threshold below VDD with a fast edge. PA rises 1.62 ns after
CLK at ff_cold, 2.02 ns at tt and 2.19 ns at ss_cold. At ss_hot it rises
after 2.59 ns, because the lower PMOS threshold delays the trip.
