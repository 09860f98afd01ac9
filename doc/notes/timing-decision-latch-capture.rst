Late decision through a closing hold latch
==========================================

In the near-threshold design run at ss_cold (schematic), a comparator that
decided 0.1 ns after the fallback still reached DH. HOLD rose slowly on its
wire and the latch took 0.3 ns to close, DH crept from 0.4 V to the rail
during amplify, and the output ripple reached 2.35 mV. A second version,
with the clocked devices next to the latch node, closed fast but was kicked
by its own clock edges and by a keeper that engaged before its inverter had
followed, and DL settled after the sub-DAC had connected.

HOLD is now restored by two local inverters in the sub-ADC, the clocked
devices sit at the rails, the latch node carries only the keeper loop and
one small inverter, and DH and DL are driven through separate buffers. PA
waits for the fallback two gates after HOLD, which leaves the latch time to
resolve a comparator caught mid-decision.
