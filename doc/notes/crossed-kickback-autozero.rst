Comparator kickback stored by the auto-zero
===========================================

The stage testbench at ff, 1.32 V, -40 C with res and cap wcs (crossing
x_ff_cold_rcwcs of design/crossed.toml, ``make crossed``, schematic) gave a
residue error of 2.12 mV, against 0.49 mV at ff_cold, where res and cap are
bcs. No conversion failed and the output ripple was 0.19 mV. The error is
proportional to the input, not to the residue: -2.12 mV at +0.475 V, -1.20 mV
at +0.30 V, +1.39 mV at -0.30 V and +2.05 mV at -0.475 V.

Cause: LATCH rises about 0.14 ns after PSE falls, and PS falls 0.3 ns after
PSE. In between, the top plates already float but the bottom plates still
follow the input pins, which carry the comparators' kickback. The kick moves
the floating top plates, and the ringamp's auto-zero switches, which open with
PS, store the displaced summing node as the trip point. The kick grows with
the comparator's input difference, so the stored error grows with the input.
The PS delay is set by XR4 in the phase generator (4.5 kOhm of rppd into
20 fF), so it lengthens at res wcs. Runs of the stage deck at the crossing
with edited cells (res bcs, cap wcs, ends at +-0.475 V):

* as it is: 0.54 mV;
* XR4 alone lengthened to its res wcs value: 2.24 mV;
* XR1 alone (the amplify delay) at its res wcs value: 0.54 mV;
* the dead-zone bias resistor, the stage-1 supply filter resistor or the
  sub-ADC ladder alone at res wcs: 0.52 mV to 0.56 mV;
* XR4 at res wcs, with the core's PS and PSB taken from PSE and PSEB: 0.53 mV.

The last run shows that the error goes once the core's switches open with the
top plate, before LATCH rises. Either that change, or LATCH raised only after
PS has fallen, would remove the dependence on XR4. Neither is made here,
because both change the phase generator's edge order and the core.
