Series reset switches starved the dead-zone gate
================================================

With the reset switches placed in series with the dead-zone transmission gate
on the drain side of each device, an open-loop DC sweep of one half at tt
showed BPP stuck near 0.73 V when stage 2 pulled down, so the output could
source no more than 0.8 uA (schematic). The PMOS switch in the NMOS branch
sits at BPP, and it loses its gate drive once BPP falls. The gate devices now
have no series switch. Their gates are switched instead, to DZN and DZP while
PA is high and to VSS and VDD in reset, which opens the gate in reset with no
drop in amplify. The gate charge taken at each PA edge is absorbed by 0.38 pF
on each of DZN and DZP.
