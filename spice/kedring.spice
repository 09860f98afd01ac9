* =============================================================================
* kedring.spice    KEDRING residue stage, top level
* =============================================================================

.include core.spice
.include ringamp.spice
.include dzbias.spice
.include cmfb.spice
.include bootgate.spice
.include mdac.spice
.include subdac.spice
.include refcap.spice
.include comparator.spice
.include subadc.spice
.include phases.spice
.include levelshift.spice
.include ../build/pmc/pmc.spice

.subckt kedring VINP VINM VREFP VREFM VCM CLK EN RST_N OUTP OUTM VALID DH DL
+ SAMPLE_NEXT SAMPLE_NEXT_L VDD VDDD VSS

* -----------------------------------------------------------------------------
* Control
* -----------------------------------------------------------------------------
* CLK swings to VDD and clocks VDDD cells. It is shifted to VDDD, because a
* stopped-high CLK from the lower VDD would leave the controller's clock
* PMOS half on (2.2 uA at ff_hot, VDD 1.08 V, VDDD 1.32 V).
XCLKLS  CLK PMC_CLK VDD VDDD VSS levelshift
XPMC    PMC_CLK EN RST_N BIAS_EN PRE RING_EN CMP_EN PH_EN VALID VDDD VSS pmc
XPHASES CLK PH_EN READYB PSE PSEB PS PSB PA PAB LATCH HOLD SAMPLE_NEXT SAMPLE_NEXT_L
+ VDD VSS phases

* -----------------------------------------------------------------------------
* Decision
* -----------------------------------------------------------------------------
XSUBADC VINP VINM VREFP VREFM PSE PSEB PS PSB LATCH HOLD CMP_EN READYB DHS DLS DH DL
+ VDD VSS subadc
XSUBDAC CSAP CSBP CSAM CSBM DHS DLS PA PAB VREFP VREFM VDD VSS subdac

* -----------------------------------------------------------------------------
* Residue
* -----------------------------------------------------------------------------
XMDAC VINP VINM SUMP SUMM OUTP OUTM CSAP CSBP CSAM CSBM VREFM
+ PS PSB PSE PSEB PA PAB VDD VSS mdac
XCORE SUMP SUMM OUTP OUTM VCM PS PSB PA PAB RING_EN BIAS_EN PRE VDD VSS core
XREFCAP VREFP VREFM VCM VSS refcap

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* Phase lines run the width of the stage, about 300 um at 0.2 fF/um
XCWPS   PS   VSS cparasitic c=60f
XCWPSB  PSB  VSS cparasitic c=60f
XCWPSE  PSE  VSS cparasitic c=60f
XCWPSEB PSEB VSS cparasitic c=60f
XCWPA   PA   VSS cparasitic c=60f
XCWPAB  PAB  VSS cparasitic c=60f
XCWLAT  LATCH VSS cparasitic c=30f
XCWHOLD HOLD  VSS cparasitic c=30f
XCWRDY  READYB VSS cparasitic c=20f

* Decisions across to the sub-DAC, and to the pins
XCWDHS DHS VSS cparasitic c=15f
XCWDLS DLS VSS cparasitic c=15f
XCWDH  DH  VSS cparasitic c=30f
XCWDL  DL  VSS cparasitic c=30f

* Controller clock and enables
XCWPCLK PMC_CLK VSS cparasitic c=10f
XCWBIAS BIAS_EN VSS cparasitic c=20f
XCWPRE  PRE     VSS cparasitic c=20f
XCWRING RING_EN VSS cparasitic c=20f
XCWCMP  CMP_EN  VSS cparasitic c=20f
XCWPH   PH_EN   VSS cparasitic c=20f

.ends kedring
