Sub-ADC input release kicked the ringamp's auto-zero
====================================================

In the first switched-capacitor front end the sub-ADC's own bootstrapped
input switches opened on PSEB, one gate after the MDAC's top plates, so that
the comparators could start before PS fell. The stage testbench at ss_cold
(schematic) then gave a residue error of 6.5 mV, proportional to the input
(-13 mV per volt), with every decision right. The turn-off of those
switches pulled VINP and VINM by up to 6.7 mV differential between the falls
of PSE and PS, while the MDAC's bottom plates still followed the pins and
the ringamp had not yet stored its auto-zero. Releasing them two gates
later still left 3.8 mV.

The sub-ADC's input switches now open with the MDAC's, on PS and PSB, after
the auto-zero has been stored, and the worst residue error at ss_cold is
0.69 mV. The reference switches close as PSB rises, while the input switches
are still turning off; the top plates are open by then, so the overlap moves
no held charge.
