* =============================================================================
* mdac.spice    Flip-around MDAC, bottom-plate sampled, two sides
* =============================================================================

.subckt mdac VINP VINM SUMP SUMM OUTP OUTM CSAP CSBP CSAM CSBM VREFM PS PSB PSE PSEB PA PAB VDD VSS

* Every capacitor is made of 125 fF units (9.08 um square) and each unit has
* its own 10 um switch, so all bottom plates track with the same time constant
* and Cs/Cf is set by unit matching alone. One bootstrapped gate serves the
* input switches of a side, and one its flip-around switch. PSEB is not used,
* because the top-plate switch is driven by PSE directly.

* -----------------------------------------------------------------------------
* Side p
* -----------------------------------------------------------------------------
XCSAP  SUMP  CSAP  cap_cmim w=9.08u l=9.08u                     $ Cs half a, 125 fF
XCSBP  SUMP  CSBP  cap_cmim w=9.08u l=9.08u                     $ Cs half b, 125 fF
XCF1P  SUMP  CFP   cap_cmim w=9.08u l=9.08u                     $ Cf, two units
XCF2P  SUMP  CFP   cap_cmim w=9.08u l=9.08u

* input switches
XBIP   VINP  GINP  PS    PSB  VDD VSS  bootgate
XSAP   VINP  GINP  CSAP  VSS  sg13_lv_nmos w=10u l=0.13u         $ 97 to 117 ohm at ss_cold, 15 ps on one unit
XSBP   VINP  GINP  CSBP  VSS  sg13_lv_nmos w=10u l=0.13u
XSFP   VINP  GINP  CFP   VSS  sg13_lv_nmos w=10u l=0.13u ng=2    $ two units

* flip-around switch
XBFP   OUTP  GFLP  PA    PAB  VDD VSS  bootgate
XFLP   OUTP  GFLP  CFP   VSS  sg13_lv_nmos w=20u l=0.13u ng=2    $ 49 to 58 ohm at ss_cold

* top-plate switch
XTPP   SUMP  PSE   VREFM VSS  sg13_lv_nmos w=30u l=0.13u ng=4   $ 103 ohm at ss_cold, fingered for 19 fF on SUMP

* -----------------------------------------------------------------------------
* Side m
* -----------------------------------------------------------------------------
XCSAM  SUMM  CSAM  cap_cmim w=9.08u l=9.08u
XCSBM  SUMM  CSBM  cap_cmim w=9.08u l=9.08u
XCF1M  SUMM  CFM   cap_cmim w=9.08u l=9.08u
XCF2M  SUMM  CFM   cap_cmim w=9.08u l=9.08u

XBIM   VINM  GINM  PS    PSB  VDD VSS  bootgate
XSAM   VINM  GINM  CSAM  VSS  sg13_lv_nmos w=10u l=0.13u
XSBM   VINM  GINM  CSBM  VSS  sg13_lv_nmos w=10u l=0.13u
XSFM   VINM  GINM  CFM   VSS  sg13_lv_nmos w=10u l=0.13u ng=2

XBFM   OUTM  GFLM  PA    PAB  VDD VSS  bootgate
XFLM   OUTM  GFLM  CFM   VSS  sg13_lv_nmos w=20u l=0.13u ng=2

XTPM   SUMM  PSE   VREFM VSS  sg13_lv_nmos w=30u l=0.13u ng=4

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
XCWSP  SUMP  VSS  cparasitic c=4f
XCWSM  SUMM  VSS  cparasitic c=4f
XCWIP  VINP  VSS  cparasitic c=15f
XCWIM  VINM  VSS  cparasitic c=15f
XCWFP  CFP   VSS  cparasitic c=3f
XCWFM  CFM   VSS  cparasitic c=3f
XCWAP  CSAP  VSS  cparasitic c=6f
XCWBP  CSBP  VSS  cparasitic c=6f
XCWAM  CSAM  VSS  cparasitic c=6f
XCWBM  CSBM  VSS  cparasitic c=6f
XCWOP  OUTP  VSS  cparasitic c=8f
XCWOM  OUTM  VSS  cparasitic c=8f
XCWR   VREFM VSS  cparasitic c=10f
XCWGIP GINP  VSS  cparasitic c=4f
XCWGIM GINM  VSS  cparasitic c=4f

.ends mdac
