* =============================================================================
* subadc.spice    Two-comparator sub-ADC with switched-capacitor front end
* =============================================================================

.subckt subadc VINP VINM VREFP VREFM PSE PSEB PS PSB LATCH HOLD CMP_EN READYB DHS DLS DH
+ DL VDD VSS

* Each comparator samples the input on its own capacitors, top plates at
* VREFP until PSE falls and bottom plates on the input until PS falls, as the
* MDAC does. Each side has ten 20 fF units. Eight sample the input and two a
* reference (VREFM on one side, VREFP on the other), so the threshold is a
* quarter of VREFP - VREFM, set by the unit ratio and not by the input common
* mode. For the comparison both sides put their units on the same references
* through the same switches (five on VREFP, five on VREFM), so the common
* kick of the StrongARM onto the floating top plates stays common. One
* reference unit of each side ends on VREFP and one on VREFM, so that at the
* threshold the PMOS and the NMOS switches move the same charge on both
* sides and their unequal settling leaves the threshold in place.

* -----------------------------------------------------------------------------
* Switch drive
* -----------------------------------------------------------------------------
* The input switches open with the MDAC's, after the ringamp has stored its
* auto-zero, so their turn-off kick on VINP and VINM reaches no held charge.
XBOOTP VINP   GATEP  PS     PSB    VDD    VSS    bootgate
XBOOTM VINM   GATEM  PS     PSB    VDD    VSS    bootgate

* The reference switches close as PSB rises, while the input switches are
* still turning off. Both plates of every capacitor have been released by
* then, and the ringamp has stored its auto-zero, so the overlap moves no
* held charge.
XMR1   REFB   PSB    VSS    VSS sg13_lv_nmos w=12u   l=0.13u     $ 80 um of PMOS switch gate
XMR2   REFB   PSB    VDD    VDD sg13_lv_pmos w=6u    l=0.13u
XMR3   REF    REFB   VSS    VSS sg13_lv_nmos w=8u    l=0.13u     $ 100 um of NMOS switch gate
XMR4   REF    REFB   VDD    VDD sg13_lv_pmos w=24u   l=0.13u

* Comparator enable, CMP_EN and REF two gates later, which leaves the plates
* time to settle on the references
XMS1   ENN    REF    NODES1 VSS sg13_lv_nmos w=2u    l=0.13u
XMS2   NODES1 CMP_EN VSS    VSS sg13_lv_nmos w=2u    l=0.13u
XMS3   ENN    REF    VDD    VDD sg13_lv_pmos w=1u    l=0.13u
XMS4   ENN    CMP_EN VDD    VDD sg13_lv_pmos w=1u    l=0.13u
XMS5   ENI    ENN    VSS    VSS sg13_lv_nmos w=1u    l=0.13u
XMS6   ENI    ENN    VDD    VDD sg13_lv_pmos w=4u    l=0.13u

* -----------------------------------------------------------------------------
* High comparator, +125 mV
* -----------------------------------------------------------------------------
XTPH   TOPPH  PSEB   VREFP  VDD sg13_lv_pmos w=2u    l=0.13u     $ top plate to VREFP, opens on PSE
XTMH   TOPMH  PSEB   VREFP  VDD sg13_lv_pmos w=2u    l=0.13u

XCPHA  TOPPH  BPAH   cap_cmim w=3.6u l=3.6u m=4  $ four 20 fF units, input then VREFP
XCPHB  TOPPH  BPBH   cap_cmim w=3.6u l=3.6u m=4  $ four units, input then VREFM
XCPHU  TOPPH  BPUH   cap_cmim w=3.6u l=3.6u  $ VREFM then VREFP
XCPHD  TOPPH  BPDH   cap_cmim w=3.6u l=3.6u  $ VREFM then VREFM
XCMHA  TOPMH  BMAH   cap_cmim w=3.6u l=3.6u m=4
XCMHB  TOPMH  BMBH   cap_cmim w=3.6u l=3.6u m=4
XCMHU  TOPMH  BMUH   cap_cmim w=3.6u l=3.6u  $ VREFP then VREFP
XCMHD  TOPMH  BMDH   cap_cmim w=3.6u l=3.6u  $ VREFP then VREFM

* Bottom plates are released by PS, after the top plates, so the turn-off
* charge of these switches lands on plates that are about to be driven.
XSPAH  BPAH   GATEP  VINP   VSS sg13_lv_nmos w=2u    l=0.13u     $ 80 fF, 45 ps with the gate boosted
XSPBH  BPBH   GATEP  VINP   VSS sg13_lv_nmos w=2u    l=0.13u
XSMAH  BMAH   GATEM  VINM   VSS sg13_lv_nmos w=2u    l=0.13u
XSMBH  BMBH   GATEM  VINM   VSS sg13_lv_nmos w=2u    l=0.13u
XSPUH  BPUH   PS     VREFM  VSS sg13_lv_nmos w=0.5u  l=0.13u
XSPDH  BPDH   PS     VREFM  VSS sg13_lv_nmos w=0.5u  l=0.13u
XSMUH  BMUH   PSB    VREFP  VDD sg13_lv_pmos w=1u    l=0.13u
XSMDH  BMDH   PSB    VREFP  VDD sg13_lv_pmos w=1u    l=0.13u

* 4 um of PMOS and 5 um of NMOS for each unit, so that units on one switch
* type settle together and well ahead of the comparison
XRPAH  BPAH   REFB   VREFP  VDD sg13_lv_pmos w=16u   l=0.13u     $ 80 fF
XRPBH  BPBH   REF    VREFM  VSS sg13_lv_nmos w=20u   l=0.13u     $ 80 fF
XRPUH  BPUH   REFB   VREFP  VDD sg13_lv_pmos w=4u    l=0.13u     $ 20 fF
XRPDH  BPDH   REF    VREFM  VSS sg13_lv_nmos w=5u    l=0.13u     $ 20 fF
XRMAH  BMAH   REFB   VREFP  VDD sg13_lv_pmos w=16u   l=0.13u
XRMBH  BMBH   REF    VREFM  VSS sg13_lv_nmos w=20u   l=0.13u
XRMUH  BMUH   REFB   VREFP  VDD sg13_lv_pmos w=4u    l=0.13u
XRMDH  BMDH   REF    VREFM  VSS sg13_lv_nmos w=5u    l=0.13u

* TOPPH falls below TOPMH for inputs above +125 mV
XHIGH  TOPMH   TOPPH   LATCH  ENI    QH     DONEH  VDD    VSS    comparator

* -----------------------------------------------------------------------------
* Low comparator, -125 mV
* -----------------------------------------------------------------------------
XTPL   TOPPL  PSEB   VREFP  VDD sg13_lv_pmos w=2u    l=0.13u     $ top plate to VREFP, opens on PSE
XTML   TOPML  PSEB   VREFP  VDD sg13_lv_pmos w=2u    l=0.13u

XCPLA  TOPPL  BPAL   cap_cmim w=3.6u l=3.6u m=4  $ four 20 fF units, input then VREFP
XCPLB  TOPPL  BPBL   cap_cmim w=3.6u l=3.6u m=4  $ four units, input then VREFM
XCPLU  TOPPL  BPUL   cap_cmim w=3.6u l=3.6u  $ VREFP then VREFP
XCPLD  TOPPL  BPDL   cap_cmim w=3.6u l=3.6u  $ VREFP then VREFM
XCMLA  TOPML  BMAL   cap_cmim w=3.6u l=3.6u m=4
XCMLB  TOPML  BMBL   cap_cmim w=3.6u l=3.6u m=4
XCMLU  TOPML  BMUL   cap_cmim w=3.6u l=3.6u  $ VREFM then VREFP
XCMLD  TOPML  BMDL   cap_cmim w=3.6u l=3.6u  $ VREFM then VREFM

XSPAL  BPAL   GATEP  VINP   VSS sg13_lv_nmos w=2u    l=0.13u     $ 80 fF, 45 ps with the gate boosted
XSPBL  BPBL   GATEP  VINP   VSS sg13_lv_nmos w=2u    l=0.13u
XSMAL  BMAL   GATEM  VINM   VSS sg13_lv_nmos w=2u    l=0.13u
XSMBL  BMBL   GATEM  VINM   VSS sg13_lv_nmos w=2u    l=0.13u
XSPUL  BPUL   PSB    VREFP  VDD sg13_lv_pmos w=1u    l=0.13u
XSPDL  BPDL   PSB    VREFP  VDD sg13_lv_pmos w=1u    l=0.13u
XSMUL  BMUL   PS     VREFM  VSS sg13_lv_nmos w=0.5u  l=0.13u
XSMDL  BMDL   PS     VREFM  VSS sg13_lv_nmos w=0.5u  l=0.13u

* 4 um of PMOS and 5 um of NMOS for each unit, so that units on one switch
* type settle together and well ahead of the comparison
XRPAL  BPAL   REFB   VREFP  VDD sg13_lv_pmos w=16u   l=0.13u     $ 80 fF
XRPBL  BPBL   REF    VREFM  VSS sg13_lv_nmos w=20u   l=0.13u     $ 80 fF
XRPUL  BPUL   REFB   VREFP  VDD sg13_lv_pmos w=4u    l=0.13u     $ 20 fF
XRPDL  BPDL   REF    VREFM  VSS sg13_lv_nmos w=5u    l=0.13u     $ 20 fF
XRMAL  BMAL   REFB   VREFP  VDD sg13_lv_pmos w=16u   l=0.13u
XRMBL  BMBL   REF    VREFM  VSS sg13_lv_nmos w=20u   l=0.13u
XRMUL  BMUL   REFB   VREFP  VDD sg13_lv_pmos w=4u    l=0.13u
XRMDL  BMDL   REF    VREFM  VSS sg13_lv_nmos w=5u    l=0.13u

* TOPPL rises above TOPML for inputs below -125 mV
XLOW   TOPPL   TOPML   LATCH  ENI    QL     DONEL  VDD    VSS    comparator

* -----------------------------------------------------------------------------
* Ready
* -----------------------------------------------------------------------------
* READYB = NAND(DONEH, DONEL), low once both comparators have decided
XMY1   READYB DONEH  NODEY  VSS sg13_lv_nmos w=2u    l=0.13u     $ phase generator gates and wire
XMY2   NODEY  DONEL  VSS    VSS sg13_lv_nmos w=2u    l=0.13u
XMY3   READYB DONEH  VDD    VDD sg13_lv_pmos w=1u    l=0.13u
XMY4   READYB DONEL  VDD    VDD sg13_lv_pmos w=1u    l=0.13u

* -----------------------------------------------------------------------------
* Decision hold
* -----------------------------------------------------------------------------
* Clocked-inverter latches, open while HOLD is low. HOLD rises before PA,
* so a decision that comes after the fallback start of amplify reaches
* neither the sub-DAC nor DH and DL until LATCH has fallen. HOLDB, HOLDI and
* HOLDD are restored locally, so that the latches close on sharp edges
* however slowly HOLD rises along its wire.
XMHB1  HOLDB  HOLD   VSS    VSS sg13_lv_nmos w=2u    l=0.13u
XMHB2  HOLDB  HOLD   VDD    VDD sg13_lv_pmos w=4u    l=0.13u
XMHB3  HOLDI  HOLDB  VSS    VSS sg13_lv_nmos w=2u    l=0.13u
XMHB4  HOLDI  HOLDB  VDD    VDD sg13_lv_pmos w=4u    l=0.13u

* The input NMOS of each latch turns off on HOLDD, one gate after the keeper
* NMOS has turned on with HOLDI. Turned off by HOLDB, it left a falling latch
* node floating for a gate delay, and a node caught near mid-supply then
* resolved after PA rose.
XMHB5  HOLDD  HOLDI  VSS    VSS sg13_lv_nmos w=1u    l=0.13u
XMHB6  HOLDD  HOLDI  VDD    VDD sg13_lv_pmos w=2u    l=0.13u

* DH, latch node XH = NOT QH. The clocked devices sit at the rails, where
* their gate edges cannot kick the latch node, and the latch nodes carry only
* the keeper loop and small inverters, so that a latch that closes on a
* comparator still deciding resolves in tens of picoseconds. DHS and DLS
* drive the sub-DAC through light gates, and DH and DL are the same decisions
* buffered for the pins.
XMH1   NODEH1 HOLDI  VDD    VDD sg13_lv_pmos w=6u    l=0.13u     $ XH follows QH within a gate at ss_cold
XMH2   XH     QH     NODEH1 VDD sg13_lv_pmos w=6u    l=0.13u
XMH3   XH     QH     NODEH2 VSS sg13_lv_nmos w=3u    l=0.13u
XMH4   NODEH2 HOLDD  VSS    VSS sg13_lv_nmos w=3u    l=0.13u
XMH5   NODEH3 HOLDB  VDD    VDD sg13_lv_pmos w=4u    l=0.13u     $ strong keeper, resolves in 50 ps
XMH6   XH     XHB    NODEH3 VDD sg13_lv_pmos w=4u    l=0.13u
XMH7   XH     XHB    NODEH4 VSS sg13_lv_nmos w=2u    l=0.13u
XMH8   NODEH4 HOLDI  VSS    VSS sg13_lv_nmos w=2u    l=0.13u
XMH9   XHB    XH     VSS    VSS sg13_lv_nmos w=2u    l=0.13u
XMH10  XHB    XH     VDD    VDD sg13_lv_pmos w=4u    l=0.13u
XMH11  DHS    XH     VSS    VSS sg13_lv_nmos w=2u    l=0.13u     $ sub-DAC and wire, 25 fF
XMH12  DHS    XH     VDD    VDD sg13_lv_pmos w=4u    l=0.13u     $ sub-DAC and wire, 25 fF
XMH13  DHB    DHS    VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMH14  DHB    DHS    VDD    VDD sg13_lv_pmos w=1u    l=0.13u
XMH15  DH     DHB    VSS    VSS sg13_lv_nmos w=1.5u  l=0.13u     $ pin, 50 fF
XMH16  DH     DHB    VDD    VDD sg13_lv_pmos w=3u    l=0.13u     $ pin, 50 fF

* DL = NOT QL, latch node XL = NOT QL
XML1   NODEL1 HOLDI  VDD    VDD sg13_lv_pmos w=6u    l=0.13u
XML2   XL     QL     NODEL1 VDD sg13_lv_pmos w=6u    l=0.13u
XML3   XL     QL     NODEL2 VSS sg13_lv_nmos w=3u    l=0.13u
XML4   NODEL2 HOLDD  VSS    VSS sg13_lv_nmos w=3u    l=0.13u
XML5   NODEL3 HOLDB  VDD    VDD sg13_lv_pmos w=4u    l=0.13u     $ strong keeper, resolves in 50 ps
XML6   XL     XLB    NODEL3 VDD sg13_lv_pmos w=4u    l=0.13u
XML7   XL     XLB    NODEL4 VSS sg13_lv_nmos w=2u    l=0.13u
XML8   NODEL4 HOLDI  VSS    VSS sg13_lv_nmos w=2u    l=0.13u
XML9   XLB    XL     VSS    VSS sg13_lv_nmos w=2u    l=0.13u
XML10  XLB    XL     VDD    VDD sg13_lv_pmos w=4u    l=0.13u
XML11  XLO    XL     VSS    VSS sg13_lv_nmos w=1u    l=0.13u
XML12  XLO    XL     VDD    VDD sg13_lv_pmos w=2u    l=0.13u
XML13  DLS    XLO    VSS    VSS sg13_lv_nmos w=2u    l=0.13u     $ sub-DAC and wire, 25 fF
XML14  DLS    XLO    VDD    VDD sg13_lv_pmos w=4u    l=0.13u     $ sub-DAC and wire, 25 fF
XML15  DLB    XL     VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XML16  DLB    XL     VDD    VDD sg13_lv_pmos w=1u    l=0.13u
XML17  DL     DLB    VSS    VSS sg13_lv_nmos w=1.5u  l=0.13u     $ pin, 50 fF
XML18  DL     DLB    VDD    VDD sg13_lv_pmos w=3u    l=0.13u     $ pin, 50 fF

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
XCWT1  TOPPH  VSS  cparasitic c=3f
XCWT2  TOPMH  VSS  cparasitic c=3f
XCWT3  TOPPL  VSS  cparasitic c=3f
XCWT4  TOPML  VSS  cparasitic c=3f
XCWB1  BPAH   VSS  cparasitic c=4f
XCWB2  BPBH   VSS  cparasitic c=4f
XCWB3  BPUH   VSS  cparasitic c=2f
XCWB4  BPDH   VSS  cparasitic c=2f
XCWB5  BMAH   VSS  cparasitic c=4f
XCWB6  BMBH   VSS  cparasitic c=4f
XCWB7  BMUH   VSS  cparasitic c=2f
XCWB8  BMDH   VSS  cparasitic c=2f
XCWB9  BPAL   VSS  cparasitic c=4f
XCWB10 BPBL   VSS  cparasitic c=4f
XCWB11 BPUL   VSS  cparasitic c=2f
XCWB12 BPDL   VSS  cparasitic c=2f
XCWB13 BMAL   VSS  cparasitic c=4f
XCWB14 BMBL   VSS  cparasitic c=4f
XCWB15 BMUL   VSS  cparasitic c=2f
XCWB16 BMDL   VSS  cparasitic c=2f
XCWGP  GATEP  VSS  cparasitic c=4f
XCWGM  GATEM  VSS  cparasitic c=4f
XCWREF REF    VSS  cparasitic c=12f
XCWRFB REFB   VSS  cparasitic c=12f
XCWENI ENI    VSS  cparasitic c=4f

.ends subadc
