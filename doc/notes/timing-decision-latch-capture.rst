Late decision through a closing hold latch
==========================================

In the near-threshold design run at ss_cold (schematic), a comparator that
decided 0.1 ns after the fallback still reached DH. HOLD rose slowly on its
wire and the latch took 0.3 ns to close, DH crept from 0.4 V to the rail
during amplify, and the output ripple reached 2.35 mV. A second version,
with the clocked devices next to the latch node, closed fast but was kicked
by its own clock edges and by a keeper that engaged before its inverter had
followed, and DL settled after the sub-DAC had been enabled. A third, with
the clocked devices at the rails, still took 0.4 ns at ss_cold to resolve a
latch node caught at mid-supply through its 1u/0.5u keeper, and one
near-threshold conversion again reached 1.78 mV.

HOLD is now restored by two local inverters in the sub-ADC, the clocked
devices sit at the rails, the keeper and its inverter are 4u/2u, and the
sub-DAC takes the decisions on their own light nets (DHS, DLS), apart from
the DH and DL pin buffers. PA waits for the fallback four gates after HOLD.
With these the worst near-threshold ripple at ss_cold is 1.02 mV, the
ripple of a late start of amplify rather than of a switching sub-DAC.
