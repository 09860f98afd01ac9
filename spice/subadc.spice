* =============================================================================
* subadc.spice    Two-comparator sub-ADC with threshold ladder
* =============================================================================

.subckt subadc VINP VINM VREFP VREFM LATCH CMP_EN DH DL VDD VSS

* -----------------------------------------------------------------------------
* Ladder enable
* -----------------------------------------------------------------------------
XM1    ENB    CMP_EN VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u
XM2    ENB    CMP_EN VDD    VDD sg13_lv_pmos w=0.6u  l=0.13u
XM3    LTOP   ENB    VREFP  VDD sg13_lv_pmos w=10u   l=0.13u      $ 0.34 to 0.5 kohm on over corners

* -----------------------------------------------------------------------------
* Threshold ladder
* -----------------------------------------------------------------------------
* Eight units in 3:2:3, 112 kohm at tt and 100 kohm at res bcs. With CMP_EN
* low the whole ladder rests at VREFM.
XR1    LTOP   LH2    VSS    rppd w=1u l=52.3u                       $ one unit less the on-resistance of XM3
XR2    LH2    LH1    VSS    rppd w=1u l=54u
XR3    LH1    TAPH   VSS    rppd w=1u l=54u
XR4    TAPH   LM1    VSS    rppd w=1u l=54u
XR5    LM1    TAPL   VSS    rppd w=1u l=54u
XR6    TAPL   LL2    VSS    rppd w=1u l=54u
XR7    LL2    LL1    VSS    rppd w=1u l=54u
XR8    LL1    VREFM  VSS    rppd w=1u l=54u

* Capacitive divider in the ratio of the ladder. The step of LTOP at enable
* puts the taps at once within a few mV of their levels, which the 26 kohm tap
* resistance could not do in 10 ns against this much decoupling. The top
* capacitor is larger than the ratio alone to cover the gate load of the taps.
XC1    LTOP   TAPH   cap_cmim w=21.9u l=21.9u                     $ 720 fF, 600 fF plus gate load of TAPH
XC2    TAPH   TAPL   cap_cmim w=24.5u l=24.5u                     $ 900 fF
XC3    TAPL   VREFM  cap_cmim w=18.9u l=18.9u                     $ 540 fF, 600 fF less gate load of TAPL

* -----------------------------------------------------------------------------
* Comparators
* -----------------------------------------------------------------------------
* The low comparator takes the input swapped, so its Q is high below -125 mV.
XHIGH  VINP   VINM   TAPH   TAPL   LATCH  QH     VDD    VSS    comparator
XLOW   VINM   VINP   TAPH   TAPL   LATCH  QL     VDD    VSS    comparator

* -----------------------------------------------------------------------------
* Decision buffers
* -----------------------------------------------------------------------------
XM10   DHB    QH     VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XM11   DHB    QH     VDD    VDD sg13_lv_pmos w=1u    l=0.13u
XM12   DH     DHB    VSS    VSS sg13_lv_nmos w=1.5u  l=0.13u      $ 50 fF
XM13   DH     DHB    VDD    VDD sg13_lv_pmos w=3u    l=0.13u      $ 50 fF
XM14   DL     QL     VSS    VSS sg13_lv_nmos w=1.5u  l=0.13u      $ 50 fF
XM15   DL     QL     VDD    VDD sg13_lv_pmos w=3u    l=0.13u      $ 50 fF

.ends subadc
