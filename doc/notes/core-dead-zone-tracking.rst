Dead-zone gate tracked the wrong way across corners
===================================================

With the transmission gate biased at DZN = VDD and DZP = VSS, the full-scale
step at ff_hot ended 22 mV from its target with the output pair stuck off,
while the same sizes oscillated at ss_cold. The gate drop is the stage-2
current times the gate resistance, and from ss_cold to ff_hot it grew far
faster than the VDD - Vtn - |Vtp| that the output pair needs, so the dead zone
was wide at fast corners and closed at slow ones. Offsetting both gates by a
fixed 0.1 V to 0.3 V did not stop the oscillation at ss_cold.
DZN and DZP now come from two-diode stacks in dzbias, each stack a replica of
the gate device and of the output device fed from a 250 kOhm rppd, so that the
output quiescent current follows the stack current through a translinear loop.
The stack current rises from about 0.1 uA at ss_cold to under 2 uA at ff_hot,
which widens the dead zone where the inner stages are slow.
