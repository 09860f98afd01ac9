Sub-DAC decisions that moved after the start of amplify
=======================================================

In the near-threshold design run on the merged stage (``make decision``,
schematic, run folders /work/runs/xc/decision/near_CORNER and amplify_CORNER)
the sub-DAC decisions DHS and DLS moved by more than a tenth of VDD while PA
was high in 7 of the 18 conversions at ss_cold and in 1 of 18 at ss_hot. The
worst was a full swing of DLS at -127.36 mV, the measured low threshold at
ss_cold, which gave 4.19 mV of output ripple and a residue error of
-3.18 mV. At ss_hot DHS swung by 0.75 V at the high threshold. Inputs 1 mV
above the high threshold at ss_cold still moved DHS by 0.12 V.

Each comparator raises DONE as soon as either of its output latches starts
to set, so HOLD can close the sub-ADC's hold latch while the latch node is
still on its way. The input inverter of that latch was a 1 um NMOS in series
with a 1 um clocked NMOS, and took about 0.3 ns at ss_cold to pull the latch
node through mid-supply. Its clocked NMOS turned off with HOLDB, but the
keeper's NMOS turned on only with HOLDI, one gate later, so a falling latch
node floated for that gate delay (0.15 ns at ss_hot) and was left near its
trip point.
It then resolved 0.2 ns to 0.4 ns later, after PA had risen.

The hold latch now has an input inverter three times wider (6 um PMOS, 3 um
NMOS), fed by a comparator output buffer of 2u/4u, and its input NMOS turns
off on a third local inverter (HOLDD), one gate after the keeper has turned
on.
HOLDB and HOLDI are driven by 2u/4u inverters, and DHS and DLS by 2u/4u. A
copy of the failing conversion at ss_cold now settles DLS 0.25 ns before PA
rises. The same near-threshold run (thresholds of the earlier sweep, folders
/work/runs/xc/decision2/near_CORNER and amplify_CORNER) moved no decision
during amplify: the largest movement of DHS or DLS was 10.8 mV, which is
coupling from the PA edge.
