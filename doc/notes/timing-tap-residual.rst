Tap residual from the reference channel charge
==============================================

While the StrongARM stayed in evaluation for the whole of LATCH high, the
reference pairs held their channel charge until the end of amplify. The
charge came back at the fall of LATCH and left both taps 19.5 mV above their
level at the next decision (sub-ADC testbench at tt, schematic). The
threshold at later decisions was right only because the dummies had been
sized against this residual, and a threshold search on the first decision
after CMP_EN, which sees no residual, gave 102 mV instead of 125 mV. Each
comparator now goes back to reset as soon as one of its output latches holds
the decision, so the charge returns within about a nanosecond. The residual
at the decision is now 0.3 mV, and the same search on the first decision
gives 119 mV.
