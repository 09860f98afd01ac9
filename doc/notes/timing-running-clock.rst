Delay line toggled by a running clock in park
=============================================

A run of the phase generator testbench with PH_EN held low and the clock
running drew 13 uA at tt and 16 uA at ff_hot (schematic), although every
output stayed parked. CLK still charged and discharged the 100 fF delay
capacitor each period, and the ratioed detector drew its current after every
rising edge. CLKB is now a NAND of CLK and the local enable, and the detector
NMOS takes its own copy of that gated clock. The same run now draws 6 nA at tt
and 0.21 uA at ff_hot, which is leakage.
