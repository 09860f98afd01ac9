Tap divider off by the comparator gate load
===========================================

With divider capacitors in the exact ratio of the ladder (500, 750 and
500 fF), the taps jumped at enable to about 20 mV below their levels and
recovered with a time constant near 30 ns, so they were still 19 mV off
10 ns after CMP_EN at tt (sub-ADC testbench, schematic). The comparator gates
and the substrate capacitance of the ladder add 60 fF to 70 fF to each tap,
outside the ratio. The top capacitor is now larger and the bottom one smaller
by that load (720, 900 and 540 fF). The taps are now within 0.8 mV of their
levels 10 ns after CMP_EN at tt, and within 3.0 mV at ss_cold.
