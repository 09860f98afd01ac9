Supply ripple moved the stage-1 trip point
==========================================

The supply-ripple bench (40 mV pp square ripple at 83 MHz, 1 ns edges, four
ripple phases) gave a residue error of 5.07 mV at ss_cold against a limit of
5 mV, and 2.0 mV at tt (schematic, ``signoff sim signoff/kedring.toml ripple``).
The worst conversion, +0.475 V, had a ripple edge in the last 2 ns of amplify.

Cause: the stage-1 PMOS gate of each ringamp half floats on its auto-zero
capacitor during amplify, while its source sits on VDD. A VDD edge therefore
changes its gate-source voltage almost one for one, and moves the stage-1 trip
point by about half the edge. In a 40 ns amplify at ss_cold (a copy of the
stability bench with a 40 mV step on VDD), the output common mode moved by
34 mV and the differential output by up to 3.1 mV before it recovered.

Attempts 1 and 2 were first run in a copy of the stability bench at ss_cold
and ff_hot with the ripple at eight phases (error against the run without
ripple); attempts 2 and 3 were then run in the stage and ripple benches:

1. A 150 fF capacitor from each stage-1 PMOS gate to VDD, so that the gate
   follows the supply: the loop oscillated. Dropped.
2. Stage 1 and its bias diodes on VDDF, VDD through 490 ohm into 10 pF: the
   worst error at ss_cold fell from 15.4 mV to 3.3 mV. The stage-2 PMOS,
   auto-zeroed from the same diode, then ran hotter, and the differential
   output ripple over the last 2 ns at ss_hot rose to 1.10 mV (limit 1 mV).
3. As 2, with the stage-2 PMOS auto-zeroed from its own diode on VDD, where
   it has its source. This is the circuit now.

Result (schematic, ``signoff sim`` of the stage and ripple benches, every
corner): the supply-ripple error is 3.37 mV at ss_cold, and the residue error
without ripple fell from 1.99 mV to 0.33 mV at ss_cold. The filter's drop
(47 mV at ss_cold) shortens the ringamp's stop at the slow corners, and the
output keeps creeping by about 0.4 mV/ns at the end of amplify: the output
ripple at ss_cold rose from 0.11 mV to 0.86 mV, inside its 1 mV limit with
little margin. A 20 pF filter capacitor (at 490 ohm or at 245 ohm) or 40 pF
did not reduce that creep (supply-ripple error 2.26 mV, 3.06 mV and 3.00 mV at
ss_cold); a filter of about 10 ohm removed it (output ripple at most 0.28 mV
at ss_cold and ss_hot), and its supply-ripple error was not run. The 60 MS/s
stretch row, missed before at 4.48 mV, is now missed at 10.4 mV at ss_cold.

The filter has since been replaced by a tail current source for stage 1 whose
gate is referred to VDD (see the note Stage-1 supply filter made the output
creep). The supply-ripple error is now 0.53 mV at tt and 1.71 mV at ss_cold,
the worst corner, and the output ripple without supply ripple is at most
0.46 mV at every corner (schematic, ``signoff sim`` of the ripple and stage
benches, every corner).
