Long output devices slowed stage 2
==================================

At ss_cold the output pair ends off, because the threshold voltages of the
output pair and of the dead-zone gate add up to about VDD. The NMOS threshold
falls with channel length in this process (1 uA in a square device needs
0.52 V of gate voltage at L = 0.13 um and 0.41 V at L = 0.25 um, ss_cold), so
the output pair, the dead-zone gate and their replicas were drawn at L =
0.25 um with the same W/L. An open-loop run then showed the pair weakly on at
ss_cold, but the closed-loop core bench oscillated at every corner except
ff_hot, with 127 mV of ripple at tt and 191 mV at ff_cold (schematic). The
output pair alone at L = 0.18 um still rang with 18.7 mV at ff_cold and left
the ss_cold error unchanged at 4.2 mV. The larger gate area on BPP and BNP
slows the stage-2 edge more than the lower threshold helps. All four devices
are back at L = 0.13 um.
