Wide devices drawn as one finger
================================

The kit's PSP model, as run here in ngspice, does not scale a device's
current with its width once one finger is wider than about 10 um. A DC
operating point at tt with VGS = VDS = 0.6 V (L = 0.13 um, design deck
finger_width.sp, run by ``make finger-width``) gives the currents per
micrometre of width in the following table.

==================== ========================= ============================
Device               One finger (uA/um)        Eight fingers, 2.5 um each
==================== ========================= ============================
NMOS, W = 2.5 um     22.1                      (one finger)
NMOS, W = 10 um      30.4
NMOS, W = 20 um      35.7                      22.1
PMOS, W = 10 um      13.1
PMOS, W = 20 um      6.6                       13.2
==================== ========================= ============================

A 16.5 um PMOS at L = 0.18 um carries 15 % less per micrometre in one finger
than in four. The fingered figures follow the width of one finger, so a
device must be simulated with the number of fingers (ng) that it will be
drawn with, and no finger should be wider than 10 um.

The stage still has single-finger devices wider than 10 um: XMT in the
ringamp (PMOS, 12 um), the PSE, PS, PA and PAB drivers in phases (PMOS,
11 um to 16.5 um), and the reference switches and their drivers in the
sub-ADC (12 um to 24 um). Their figures in the simulations so far are the
model's for a finger of that width. XMDN2 in dzbias has three fingers of
7.9 um. The core's devices get their fingers when the core is drawn, and
the others are listed on signoff/pending until they are given theirs.
