* =============================================================================
* subdac.spice    Sub-DAC switches onto the Cs halves
* =============================================================================

.subckt subdac CSAP CSBP CSAM CSBM DH DL PA PAB VREFP VREFM VDD VSS

* -----------------------------------------------------------------------------
* Decision complements
* -----------------------------------------------------------------------------
XIHP   DHB      DH     VDD      VDD  sg13_lv_pmos w=0.6u l=0.13u
XIHN   DHB      DH     VSS      VSS  sg13_lv_nmos w=0.3u l=0.13u  $ drives four gates only
XILP   DLB      DL     VDD      VDD  sg13_lv_pmos w=0.6u l=0.13u
XILN   DLB      DL     VSS      VSS  sg13_lv_nmos w=0.3u l=0.13u

* -----------------------------------------------------------------------------
* Switch drivers
* -----------------------------------------------------------------------------
* Each plate has a NAND for its up switch and a NOR for its down switch, both
* gated by PA. The decisions settle while PA is low, so the two switches of a
* plate are never on together and nothing switches at mid-rail.

* CSAP up when DH
XAP1   UPB_AP   PA     VDD      VDD  sg13_lv_pmos w=1u   l=0.13u  $ pulls the 8 um gate up in 0.1 ns
XAP2   UPB_AP   DH     VDD      VDD  sg13_lv_pmos w=1u   l=0.13u
XAP3   UPB_AP   PA     NAND_AP  VSS  sg13_lv_nmos w=1u   l=0.13u  $ stacked pair, as fast as the pull-up
XAP4   NAND_AP  DH     VSS      VSS  sg13_lv_nmos w=1u   l=0.13u
XAP5   NOR_AP   PAB    VDD      VDD  sg13_lv_pmos w=2u   l=0.13u  $ stacked PMOS pair for the 4 um gate
XAP6   DOWN_AP  DH     NOR_AP   VDD  sg13_lv_pmos w=2u   l=0.13u
XAP7   DOWN_AP  PAB    VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u
XAP8   DOWN_AP  DH     VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u

* CSBP up when DL
XBP1   UPB_BP   PA     VDD      VDD  sg13_lv_pmos w=1u   l=0.13u
XBP2   UPB_BP   DL     VDD      VDD  sg13_lv_pmos w=1u   l=0.13u
XBP3   UPB_BP   PA     NAND_BP  VSS  sg13_lv_nmos w=1u   l=0.13u
XBP4   NAND_BP  DL     VSS      VSS  sg13_lv_nmos w=1u   l=0.13u
XBP5   NOR_BP   PAB    VDD      VDD  sg13_lv_pmos w=2u   l=0.13u
XBP6   DOWN_BP  DL     NOR_BP   VDD  sg13_lv_pmos w=2u   l=0.13u
XBP7   DOWN_BP  PAB    VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u
XBP8   DOWN_BP  DL     VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u

* CSAM up when not DH
XAM1   UPB_AM   PA     VDD      VDD  sg13_lv_pmos w=1u   l=0.13u
XAM2   UPB_AM   DHB    VDD      VDD  sg13_lv_pmos w=1u   l=0.13u
XAM3   UPB_AM   PA     NAND_AM  VSS  sg13_lv_nmos w=1u   l=0.13u
XAM4   NAND_AM  DHB    VSS      VSS  sg13_lv_nmos w=1u   l=0.13u
XAM5   NOR_AM   PAB    VDD      VDD  sg13_lv_pmos w=2u   l=0.13u
XAM6   DOWN_AM  DHB    NOR_AM   VDD  sg13_lv_pmos w=2u   l=0.13u
XAM7   DOWN_AM  PAB    VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u
XAM8   DOWN_AM  DHB    VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u

* CSBM up when not DL
XBM1   UPB_BM   PA     VDD      VDD  sg13_lv_pmos w=1u   l=0.13u
XBM2   UPB_BM   DLB    VDD      VDD  sg13_lv_pmos w=1u   l=0.13u
XBM3   UPB_BM   PA     NAND_BM  VSS  sg13_lv_nmos w=1u   l=0.13u
XBM4   NAND_BM  DLB    VSS      VSS  sg13_lv_nmos w=1u   l=0.13u
XBM5   NOR_BM   PAB    VDD      VDD  sg13_lv_pmos w=2u   l=0.13u
XBM6   DOWN_BM  DLB    NOR_BM   VDD  sg13_lv_pmos w=2u   l=0.13u
XBM7   DOWN_BM  PAB    VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u
XBM8   DOWN_BM  DLB    VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u

* -----------------------------------------------------------------------------
* Reference switches
* -----------------------------------------------------------------------------
XUAP   CSAP     UPB_AP  VREFP   VDD  sg13_lv_pmos w=8u   l=0.13u  $ 620 ohm at VREFP, ss_cold
XDAP   CSAP     DOWN_AP VREFM   VSS  sg13_lv_nmos w=4u   l=0.13u  $ 890 ohm at VREFM, ss_cold
XUBP   CSBP     UPB_BP  VREFP   VDD  sg13_lv_pmos w=8u   l=0.13u
XDBP   CSBP     DOWN_BP VREFM   VSS  sg13_lv_nmos w=4u   l=0.13u
XUAM   CSAM     UPB_AM  VREFP   VDD  sg13_lv_pmos w=8u   l=0.13u
XDAM   CSAM     DOWN_AM VREFM   VSS  sg13_lv_nmos w=4u   l=0.13u
XUBM   CSBM     UPB_BM  VREFP   VDD  sg13_lv_pmos w=8u   l=0.13u
XDBM   CSBM     DOWN_BM VREFM   VSS  sg13_lv_nmos w=4u   l=0.13u

.ends subdac
