Output quiescent current too high at ff_cold
============================================

With the NMOS output replica in dzbias at 4.7u, the closed-loop core bench at
ff_cold limit-cycled on two of the nine conversions, with up to 44.7 mV of
ripple and 7.9 mV of residue error (schematic). An open-loop AC run of one
half at ff_cold gave an output quiescent current of 0.23 uA to 0.33 uA and a
phase margin of 10 degrees, against 0.1 uA and 38 degrees at tt. The replica
sets the quiescent current, and with it the output transconductance at
balance, at a fixed fraction of the stack current, while the inner stages do
not speed up in proportion at ff_cold. The replica is now 19u, which roughly
halves the quiescent current. The ripple at ff_cold is 0.37 mV and the residue
error 0.57 mV.
