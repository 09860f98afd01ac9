* =============================================================================
* bootgate.spice    Bootstrapped gate driver, VGS held at VDD
* =============================================================================

* Sized for 40 um of switch gate, the four input units of one MDAC side.
* Smaller loads (the 20 um flip-around switch) only see faster edges.

.subckt bootgate A GATE ON ONB VDD VSS

* -----------------------------------------------------------------------------
* Bootstrap capacitor and its recharge
* -----------------------------------------------------------------------------
XCB    TOP    BOTTOM cap_cmim w=25u  l=25u                    $ 940 fF, VGS stays at 0.87 x VDD or more on 40 um
XMCH   TOP    GATE   VDD    TOP  sg13_lv_pmos w=4u   l=0.13u  $ refills TOP within the 11 ns off time
XMBOT  BOTTOM ONB    VSS    VSS  sg13_lv_nmos w=1u   l=0.13u  $ narrow, XMIN is still on as it turns on

* -----------------------------------------------------------------------------
* Gate boost
* -----------------------------------------------------------------------------
XMTOP  GATE   PGATE  TOP    TOP  sg13_lv_pmos w=8u   l=0.13u  $ turn-on in 0.3 ns at ss_cold
XMIN   BOTTOM GATE   A      VSS  sg13_lv_nmos w=8u   l=0.13u  $ lifts BOTTOM onto A as fast as GATE rises
XMPU   PGATE  ON     VDD    VDD  sg13_lv_pmos w=2u   l=0.13u  $ parks PGATE at VDD, XMTOP off
XMPD   PGATE  ON     BOTTOM VSS  sg13_lv_nmos w=2u   l=0.13u  $ starts the boost before GATE has risen
XMPF   PGATE  GATE   BOTTOM VSS  sg13_lv_nmos w=2u   l=0.13u  $ holds PGATE at V(A) when A is above VDD - Vt

* -----------------------------------------------------------------------------
* Gate discharge
* -----------------------------------------------------------------------------
* Both devices are kept narrow so that GATE falls through threshold in about
* 0.3 ns. The channel charge then drains back to A instead of pulling the
* floating bottom plate, and the summing node behind it, towards VSS.
XMPROT GATE   VDD    MID    VSS  sg13_lv_nmos w=2u   l=0.13u  $ keeps MID below VDD while GATE is boosted
XMOFF  MID    ONB    VSS    VSS  sg13_lv_nmos w=2u   l=0.13u

.ends bootgate
