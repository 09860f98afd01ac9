Comparator offset at the limit
==============================

With 4u/0.4u input and reference devices, ten mismatch samples of the
comparator testbench at tt gave an offset sigma of 10.0 mV, which puts
3 sigma at the 30 mV limit. With only those four devices mismatched the
sigma was 8.8 mV, and with only the latch devices 3.4 mV. At the threshold
the two pairs sit 125 mV apart in gate voltage, so the devices at the higher
gate voltage carry most of the transconductance and their threshold mismatch
counts almost twice. The four devices are now 8u/0.5u, which gives a sigma of
6.8 mV (3 sigma 20 mV) over the same ten samples.
