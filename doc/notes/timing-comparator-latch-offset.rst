Comparator offset from the latch pair
=====================================

Ten mismatch samples of the comparator testbench at tt (schematic) gave
offsets from -15.2 mV to +16.9 mV, a sigma of 9.6 mV, for the single-pair
StrongARM of the switched-capacitor front end. Runs with mismatch on one
group of devices at a time (12 seeds each, tt) gave 2.2 mV sigma from the
8u/0.5u input pair, 5.7 mV from the minimum-length latch pairs and 1.8 mV
from all the rest. The inputs sit near VREFP, where the input pair has a
large overdrive and little gain ahead of the latch.

The latch pairs are now 4u/0.26u (NMOS) and 3u/0.26u (PMOS). The same seeds
give 3.4 mV sigma from the latch and 4.9 mV in all, with no loss of speed
(0.87 ns at 10 mV of overdrive at ss_cold). Through the front-end gain of
about 0.7 that is about 7 mV sigma at the input.
