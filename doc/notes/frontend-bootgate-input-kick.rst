Bootstrap turn-off kicked the comparator inputs
===============================================

With one bootstrapped gate driver serving the four input switches of a side,
the stage bench at tt decided both 0.175 V inputs as D = 0 (two failed
conversions, schematic). When PS fell, the input pins dipped by 55 mV to
62 mV in common mode for about 0.2 ns, just as the comparators started to
decide. The comparators weigh the input pair against the reference pair, so a
common-mode dip on the input pair alone raised their thresholds above the
50 mV margin of those inputs. Most of the dip came from the bottom-plate
pull-down of the bootstrap capacitor, which turned on while the device that
ties the bottom plate to the input was still held on by the slowly falling
gate. That pull-down is now 1 um wide instead of 4 um, which took the dip in a
periodic block run at tt from 85 mV to 52 mV and left the boosted VGS within
2 mV. All nine decisions are now right at tt, ss_cold and ff_hot. The margin
of the comparators against this kick has not been measured at the other
corners.
