* =============================================================================
* ringamp.spice    Self-biased ringamp, two halves
* =============================================================================

.subckt ringamp SUMP SUMM OUTP OUTM GP GM BIASN BIASP HB DZN DZP PS PSB PA
+ PAB RING_EN VDD VSS

* -----------------------------------------------------------------------------
* Local enable complement
* -----------------------------------------------------------------------------
XMI1   RING_ENB RING_EN  VDD      VDD      sg13_lv_pmos w=0.3u  l=0.13u
XMI2   RING_ENB RING_EN  VSS      VSS      sg13_lv_nmos w=0.15u l=0.13u

* -----------------------------------------------------------------------------
* Stage-1 tail
* -----------------------------------------------------------------------------
* Stage 1 of both halves runs from TAIL, fed by a current source whose gate is
* referred to VDD. A stage-1 PMOS gate floats on its auto-zero capacitor during
* amplify, so on a plain supply a VDD edge would move the stage-1 current and
* trip point. The tail holds the current instead, and TAIL settles within a
* fraction of a nanosecond, where the 490 ohm, 10 pF filter it replaces kept
* drifting to the end of amplify. The tail mirrors BIASP, the first node of the
* bias chain, so that it carries current during the first tracking phase.
XMT    TAIL     BIASP    VDD      VDD      sg13_lv_pmos w=12u   l=0.18u  $ 12 x the reference diode, 186 uA at tt
XCWT   TAIL     VSS      cparasitic   c=3f

* -----------------------------------------------------------------------------
* Half P
* -----------------------------------------------------------------------------
* stage-2 bias diode
XMDL2P HB2P     HB2P     VDD      VDD      sg13_lv_pmos w=1.3u  l=0.18u  $ on VDD, where M2P has its source
XMSL2P HB2P     BIASN    VSS      VSS      sg13_lv_nmos w=2u    l=0.5u   $ twice the BIASN diode

* stage 1 and auto-zero
XCAZNP GP       SUMP     cap_cmim     w=10u   l=10u                      $ 150 fF
XCAZPP HP       SUMP     cap_cmim     w=10u   l=10u                      $ 150 fF, PMOS gate gets the signal too
XMEN1P S1P      RING_ENB TAIL     VDD      sg13_lv_pmos w=8u    l=0.13u  $ wide, no headroom lost
XM1PP  A1P      HP       S1P      VDD      sg13_lv_pmos w=8u    l=0.18u
XM1NP  A1P      GP       VSS      VSS      sg13_lv_nmos w=4u    l=0.18u  $ same current density as M2N
XMAZNP GP       PS       A1P      VSS      sg13_lv_nmos w=2u    l=0.13u  $ mid-rail switch, ss_cold
XMAZPP GP       PSB      A1P      VDD      sg13_lv_pmos w=2u    l=0.13u
XMHNP  HP       PS       HB       VSS      sg13_lv_nmos w=1u    l=0.13u  $ gate level from dzbias, not from TAIL
XMHPP  HP       PSB      HB       VDD      sg13_lv_pmos w=1u    l=0.13u

* stage 2, split by the dead-zone gate
XC2P   H2P      A1P      cap_cmim     w=3.6u  l=3.6u                     $ 19 fF
XMH2NP H2P      PS       HB2P     VSS      sg13_lv_nmos w=1u    l=0.13u
XMH2PP H2P      PSB      HB2P     VDD      sg13_lv_pmos w=1u    l=0.13u
XMEN2P S2P      PAB      VDD      VDD      sg13_lv_pmos w=8u    l=0.13u
XM2PP  BPP      H2P      S2P      VDD      sg13_lv_pmos w=2u    l=0.18u  $ 28 uA at tt
XM2NP  BNP      A1P      VSS      VSS      sg13_lv_nmos w=1u    l=0.18u  $ quarter of M1N, balances at its trip point
XMTNP  BPP      TNP      BNP      VSS      sg13_lv_nmos w=0.75u l=0.13u  $ matches the dzbias replica
XMTPP  BPP      TPP      BNP      VDD      sg13_lv_pmos w=1.5u  l=0.13u  $ matches the dzbias replica
XMGN1P TNP      PAB      DZN      VDD      sg13_lv_pmos w=0.5u  l=0.13u
XMGN2P TNP      PAB      VSS      VSS      sg13_lv_nmos w=0.3u  l=0.13u
XMGP1P TPP      PA       DZP      VSS      sg13_lv_nmos w=0.5u  l=0.13u
XMGP2P TPP      PA       VDD      VDD      sg13_lv_pmos w=0.3u  l=0.13u

* reset pulls, output pair off
XMRPP  BPP      PA       VDD      VDD      sg13_lv_pmos w=0.3u  l=0.13u
XMRNP  BNP      PAB      VSS      VSS      sg13_lv_nmos w=0.3u  l=0.13u

* class-AB output
XM3PP  OUTP     BPP      VDD      VDD      sg13_lv_pmos w=0.5u  l=0.13u  $ small, limits the overshoot per loop delay
XM3NP  OUTP     BNP      VSS      VSS      sg13_lv_nmos w=0.25u l=0.13u  $ half the PMOS width, equal drive

* wire loads
XCWGP  GP       VSS      cparasitic   c=2f
XCWHP  HP       VSS      cparasitic   c=2f
XCWAP  A1P      VSS      cparasitic   c=1f

* -----------------------------------------------------------------------------
* Half M
* -----------------------------------------------------------------------------
* stage-2 bias diode
XMDL2M HB2M     HB2M     VDD      VDD      sg13_lv_pmos w=1.3u  l=0.18u
XMSL2M HB2M     BIASN    VSS      VSS      sg13_lv_nmos w=2u    l=0.5u

* stage 1 and auto-zero
XCAZNM GM       SUMM     cap_cmim     w=10u   l=10u
XCAZPM HM       SUMM     cap_cmim     w=10u   l=10u
XMEN1M S1M      RING_ENB TAIL     VDD      sg13_lv_pmos w=8u    l=0.13u
XM1PM  A1M      HM       S1M      VDD      sg13_lv_pmos w=8u    l=0.18u
XM1NM  A1M      GM       VSS      VSS      sg13_lv_nmos w=4u    l=0.18u
XMAZNM GM       PS       A1M      VSS      sg13_lv_nmos w=2u    l=0.13u
XMAZPM GM       PSB      A1M      VDD      sg13_lv_pmos w=2u    l=0.13u
XMHNM  HM       PS       HB       VSS      sg13_lv_nmos w=1u    l=0.13u
XMHPM  HM       PSB      HB       VDD      sg13_lv_pmos w=1u    l=0.13u

* stage 2, split by the dead-zone gate
XC2M   H2M      A1M      cap_cmim     w=3.6u  l=3.6u
XMH2NM H2M      PS       HB2M     VSS      sg13_lv_nmos w=1u    l=0.13u
XMH2PM H2M      PSB      HB2M     VDD      sg13_lv_pmos w=1u    l=0.13u
XMEN2M S2M      PAB      VDD      VDD      sg13_lv_pmos w=8u    l=0.13u
XM2PM  BPM      H2M      S2M      VDD      sg13_lv_pmos w=2u    l=0.18u
XM2NM  BNM      A1M      VSS      VSS      sg13_lv_nmos w=1u    l=0.18u
XMTNM  BPM      TNM      BNM      VSS      sg13_lv_nmos w=0.75u l=0.13u
XMTPM  BPM      TPM      BNM      VDD      sg13_lv_pmos w=1.5u  l=0.13u
XMGN1M TNM      PAB      DZN      VDD      sg13_lv_pmos w=0.5u  l=0.13u
XMGN2M TNM      PAB      VSS      VSS      sg13_lv_nmos w=0.3u  l=0.13u
XMGP1M TPM      PA       DZP      VSS      sg13_lv_nmos w=0.5u  l=0.13u
XMGP2M TPM      PA       VDD      VDD      sg13_lv_pmos w=0.3u  l=0.13u

* reset pulls, output pair off
XMRPM  BPM      PA       VDD      VDD      sg13_lv_pmos w=0.3u  l=0.13u
XMRNM  BNM      PAB      VSS      VSS      sg13_lv_nmos w=0.3u  l=0.13u

* class-AB output
XM3PM  OUTM     BPM      VDD      VDD      sg13_lv_pmos w=0.5u  l=0.13u
XM3NM  OUTM     BNM      VSS      VSS      sg13_lv_nmos w=0.25u l=0.13u

* wire loads
XCWGM  GM       VSS      cparasitic   c=2f
XCWHM  HM       VSS      cparasitic   c=2f
XCWAM  A1M      VSS      cparasitic   c=1f

* -----------------------------------------------------------------------------
* Output short in reset
* -----------------------------------------------------------------------------
* The next stage's capacitors join the outputs about 1.5 ns before PA, still
* holding its last sample, and the short takes part of that difference out
* before amplify starts.
XMSHN  OUTP     PAB      OUTM     VSS      sg13_lv_nmos w=8u    l=0.13u  $ a mid-rail switch at ss_cold
XMSHP  OUTP     PA       OUTM     VDD      sg13_lv_pmos w=8u    l=0.13u

* -----------------------------------------------------------------------------
* Common-mode trim
* -----------------------------------------------------------------------------
* The MDAC's switches leave the output common mode 10 mV (tt) to 24 mV
* (ss_cold) above VCM. PA steps a little charge off both summing nodes at the
* start of amplify, which moves the output common mode down by about 10 mV,
* scaled with VDD as the switch charge is.
XCTP   SUMP     PA       cap_cmim     w=1.14u l=1.14u                    $ 2 fF, minimum MIM
XCTM   SUMM     PA       cap_cmim     w=1.14u l=1.14u

.ends ringamp
