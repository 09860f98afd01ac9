Sub-ADC decisions after the start of amplify
============================================

PA rose on a fixed RC delay from the rising CLK edge and never waited for the
comparators. An input close to a threshold was decided after PA had risen,
and the sub-DAC then moved a Cs half from VREFM to VREFP in the middle of
amplify. In the near-threshold design run (inputs 0, 0.1, 0.25, 0.5 and 1 mV
either side of each in-stage threshold, schematic) the output ripple over
the last 2 ns reached 1.196 mV at ss_cold and 1.383 mV at ss_hot, against the
specification's 1 mV. The residues themselves stayed within 0.37 mV of the
decision taken.

Amplify now waits for both decisions. Each comparator flags a held decision
(DONE), the sub-ADC combines the two into READYB, and PA rises once the
amplify delay has run out and READYB is low. A fallback (LATEB) runs out a
fixed delay after the amplify delay and starts amplify without the
decisions, so a metastable comparator cannot stall the stage. The decisions
are held in latches that close on HOLD, which rises with READYB or LATEB and
stays high until LATCH falls, so a decision that comes after the fallback
reaches neither the sub-DAC nor DH and DL during amplify. An undecided
comparator is taken as D = 0 for its side, which the redundancy of the
stage absorbs. At ss_cold the fallback starts amplify 2.70 ns after CLK
against 2.20 ns with early decisions (phase generator testbench).

Holding the sub-DAC switches instead, with PA on its own delay, was tried and
dropped: the ringamp then slews towards the residue of a floating Cs and
back, and a decision 0.6 ns after PA gave 1.9 mV of ripple at ss_cold.

PA has since stopped waiting for the amplify delay, which now times the
fallback alone, and rises as soon as READYB is low (note Output ripple
after large steps).
