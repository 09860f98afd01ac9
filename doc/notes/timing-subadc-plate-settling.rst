Sub-ADC thresholds moved by unequal plate settling
==================================================

With the comparison started two gates after the reference switches closed,
the sub-ADC testbench found both thresholds at +-104 mV at ss_cold
(schematic). The NMOS switches to VREFM settle far slower than the PMOS
switches to VREFP at ss_cold, and in the first layout of the units the two
sides of a comparator moved different charges through each switch type, so
the top plates carried a differential transient of up to 25 mV while the
StrongARM integrated. An earlier layout, with five units up and three down
on one side and the reverse on the other, also turned the common kick of
the StrongARM into 9 mV of differential, because the two sides had
different switch impedances.

Each side now has eight input units and two reference units, one ending on
VREFP and one on VREFM, so at the threshold both sides move the same charge
through each switch type. The reference switches are 4 um of PMOS and 5 um
of NMOS per 20 fF unit. The sub-ADC testbench now finds +124.6 mV and
-124.6 mV at ss_cold, and the stage +124.97 mV and -124.94 mV. Enabling the
comparators one gate after the reference switches instead of two moved the
thresholds back to +-100 mV, so the two gates stay.
