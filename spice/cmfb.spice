* =============================================================================
* cmfb.spice    Switched-capacitor common-mode feedback
* =============================================================================
* Each stage-1 gate sees both outputs through equal capacitors, so only the
* output common mode reaches it. The output plates are held at VCM while PS
* or PRE is high and are released with the auto-zero switches.

.subckt cmfb OUTP OUTM GP GM VCM PS PSB PRE VDD VSS

* -----------------------------------------------------------------------------
* Local PRE complement
* -----------------------------------------------------------------------------
XMI1  PREB PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI2  PREB PRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* -----------------------------------------------------------------------------
* Sense capacitors
* -----------------------------------------------------------------------------
XCPP  GP  OUTP cap_cmim w=1.14u l=1.14u                        $ 2 fF, minimum MIM
XCMP  GP  OUTM cap_cmim w=1.14u l=1.14u
XCPM  GM  OUTP cap_cmim w=1.14u l=1.14u
XCMM  GM  OUTM cap_cmim w=1.14u l=1.14u

* -----------------------------------------------------------------------------
* Refresh to VCM
* -----------------------------------------------------------------------------
* 1 um switches left the outputs 50 mV below VCM at the end of reset at
* ss_cold, where both devices sit near threshold at mid-rail.
XMSNP OUTP PS   VCM VSS sg13_lv_nmos w=4u l=0.13u
XMSPP OUTP PSB  VCM VDD sg13_lv_pmos w=4u l=0.13u
XMSNM OUTM PS   VCM VSS sg13_lv_nmos w=4u l=0.13u
XMSPM OUTM PSB  VCM VDD sg13_lv_pmos w=4u l=0.13u

* wake-up precharge
XMRNP OUTP PRE  VCM VSS sg13_lv_nmos w=1u l=0.13u
XMRPP OUTP PREB VCM VDD sg13_lv_pmos w=1u l=0.13u
XMRNM OUTM PRE  VCM VSS sg13_lv_nmos w=1u l=0.13u
XMRPM OUTM PREB VCM VDD sg13_lv_pmos w=1u l=0.13u

.ends cmfb
