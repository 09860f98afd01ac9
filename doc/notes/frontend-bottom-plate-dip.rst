Summing node pulled to ground when the input switches open
==========================================================

When PS falls, the bottom plates and the summing node float together, and the
four input switches of a side push their channel and overlap charge into that
island. With the first bootswitch, whose gate was discharged through two 2 um
devices, the summing node fell about 0.35 V below VREFM, to 10 mV at ff_hot
with a 40 fF stand-in for the ringamp input, and to -70 mV without it. At that
level the off top-plate switch (gate at VSS) conducts tens of nA from VREFM
into the summing node until PA rises, and the charge it adds depends on the
input. The sampling bench at ff_hot (schematic) gave inj_mv = 0.39 mV, most of
the 0.5 mV allowed. The discharge devices are now 0.5 um, so the gate falls
through threshold in about 0.3 ns and the channel charge drains back to the
input instead of onto the island. The summing node then stays above 60 mV and
inj_mv is 0.21 mV at ff_hot. The slower turn-off still leaves the flip-around
switch off 0.15 ns before PS rises at ss_cold.
