Hold switches pulled the stage reference at wake-up
===================================================

The AC-coupled PMOS gates of stages 1 and 2 were first held on BIASP, the
reference diode node, while PS was high. At wake-up the hold capacitors
(150 fF and 19 fF a half) shared charge with the 0.2 pF reference node, which
carries only 12 uA, so BIASP rose to 1.09 V at ff_hot and was still about
65 mV off at the first sampling instant. The first conversion after wake-up
then limit-cycled with 103 mV of ripple at ff_hot and 46 mV at ss_hot in the
closed-loop core bench (schematic). Each half now has its own bias diode
(1.3u/0.18u) fed from an NMOS mirror on BIASN, so the hold switches load a
local node and the line from dzbias drives gates only.
