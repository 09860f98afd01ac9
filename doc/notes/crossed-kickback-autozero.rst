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

These runs are copies of the crossing's deck run by ngspice alone, in
/work/runs/range/probes (ffc_*, pse_* and latch_*).

The last run shows that the error goes once the core's switches open with the
top plate, before LATCH rises. Two ways of using this were run, and neither
is kept:

* The core's PS and PSB taken from PSE and PSEB, in the whole crossing and
  at ss_cold, ff_cold and ff_hot: the error at the crossing fell to 0.53 mV,
  but the output common mode rose to 0.647 V to 0.674 V, so every conversion
  failed the 50 mV common-mode rule at the crossing, ff_cold and ff_hot, and
  ss_cold gave 1.49 mV with 1.02 mV of output ripple. The auto-zero then no
  longer takes in the top-plate switch's charge.
* LATCH gated by PSB instead of PSEB in the phase generator, so that it rises
  only after PS has fallen: 0.32 mV at the crossing and 0.35 mV at ss_cold,
  no failure, 0.76 mV of output ripple at ss_cold. The comparators then latch
  0.5 ns later, and the sub-ADC testbench at ss_cold failed four decisions,
  with the slowest one 0.20 ns after PA rises (0.31 ns before it now).

A fix therefore needs the phase generator's edges moved together: LATCH after
PS, with PA later or the decision faster, or a PS delay short enough at every
corner to open the auto-zero before the kick arrives.
