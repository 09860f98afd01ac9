Reference-pair kickback on the ladder taps
==========================================

With the ladder taps modelled as 24 kOhm and 60 fF, the offset search of the
comparator testbench put the threshold 34 mV low at tt (schematic). When the
tail turns on, the reference pair draws its channel charge from the taps. The
threshold moves by about 0.9 mV for each mV of reference common mode, because
the two pairs sit 125 mV apart in gate voltage and their transconductances
differ. Decoupling to VSS alone cannot hold the taps, since a 26 kOhm tap can
settle no more than about 75 fF to 1 mV within 10 ns of CMP_EN. The taps are
now held by a capacitive divider of 600 fF to 900 fF, which steps with the
ladder at enable, and each reference gate carries a dummy transistor whose
channel empties as the comparator clock rises. The dummy width was set by
threshold searches in the sub-ADC testbench, which moved the threshold by
about 10 mV for each micrometre of width.
