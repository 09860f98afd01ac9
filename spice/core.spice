* =============================================================================
* core.spice    Ringamp core with dead-zone bias and CMFB
* =============================================================================

.subckt core SUMP SUMM OUTP OUTM VCM PS PSB PA PAB RING_EN BIAS_EN PRE VDD VSS

XRING SUMP SUMM OUTP OUTM GP GM BIASN BIASP HB DZN DZP PS PSB PA PAB RING_EN
+ VDD VSS ringamp
XBIAS BIASN BIASP HB DZN DZP BIAS_EN PRE VDD VSS dzbias
XCMFB OUTP OUTM GP GM VCM PS PSB PRE VDD VSS cmfb

* wire loads
XCWBN  BIASN    VSS      cparasitic   c=10f
XCWDN  DZN      VSS      cparasitic   c=10f
XCWDP  DZP      VSS      cparasitic   c=10f
XCWHB  HB       VSS      cparasitic   c=10f
XCWOP  OUTP     VSS      cparasitic   c=8f
XCWOM  OUTM     VSS      cparasitic   c=8f

.ends core
