* =============================================================================
* dzbias.spice    Dead-zone gate and stage bias generator
* =============================================================================

.subckt dzbias BIASN BIASP HB DZN DZP BIAS_EN PRE VDD VSS

* -----------------------------------------------------------------------------
* Local enable complements
* -----------------------------------------------------------------------------
XMI1   BIAS_ENB BIAS_EN  VDD      VDD      sg13_lv_pmos w=0.3u  l=0.13u
XMI2   BIAS_ENB BIAS_EN  VSS      VSS      sg13_lv_nmos w=0.15u l=0.13u
XMI3   PREB     PRE      VDD      VDD      sg13_lv_pmos w=0.3u  l=0.13u
XMI4   PREB     PRE      VSS      VSS      sg13_lv_nmos w=0.15u l=0.13u

* -----------------------------------------------------------------------------
* Current reference
* -----------------------------------------------------------------------------
XMB    BIASP    BIASP    VDD      VDD      sg13_lv_pmos w=1u    l=0.18u  $ 16 uA at tt
XRB    BIASP    NB       VSS      rppd         w=0.5u  l=64u             $ 33 kOhm, 11 uA at ss_cold
XMENB  NB       BIAS_EN  VSS      VSS      sg13_lv_nmos w=1u    l=0.13u
XMOFB  BIASP    BIAS_EN  VDD      VDD      sg13_lv_pmos w=0.3u  l=0.13u  $ mirrors off in power-down
XCB    BIASP    VDD      cap_cmim     w=11.5u l=11.5u                    $ 0.2 pF, also holds the stage-1 tail gate

* BIASN feeds the stage-2 bias diodes in the ringamp. It drives gates only, so
* the hold switches never share charge with the reference.
XMFB   BIASN    BIASP    VDD      VDD      sg13_lv_pmos w=0.5u  l=0.18u  $ 8 uA at tt
XMBN   BIASN    BIASN    VSS      VSS      sg13_lv_nmos w=1u    l=0.5u
XMOFBN BIASN    BIAS_ENB VSS      VSS      sg13_lv_nmos w=0.3u  l=0.13u

* -----------------------------------------------------------------------------
* Stage-1 PMOS gate level in reset
* -----------------------------------------------------------------------------
* The stage-1 PMOS gates are held at 0.23 VDD in reset, which leaves the tail
* and the stage-1 PMOS both saturated at ss_cold. A diode on the tail node
* cannot set this level, because its current would fight the tail's.
XMENH  HT       BIAS_ENB VDD      VDD      sg13_lv_pmos w=1u    l=0.13u
XRH1   HT       HB       VSS      rppd         w=0.5u  l=192u            $ 100 kOhm
XRH2   HB       VSS      VSS      rppd         w=0.5u  l=58u             $ 30 kOhm, 8 uA at ss_cold
XCH    HB       VSS      cap_cmim     w=11.5u l=11.5u                    $ 0.2 pF, 5 ns

* -----------------------------------------------------------------------------
* NMOS dead-zone gate
* -----------------------------------------------------------------------------
* The stack replicates the gate NMOS at the density of half the stage-2 current
* and the output NMOS at a fixed fraction of the stack current. Both stacks are
* fed from the reference that sets the stage currents, so the output pair ends
* weakly on at tt and at the fast corners. At ss_cold the stacks run out of
* headroom, the gates sit near the rails and the pair ends off. The reference
* is sized for the stage currents at 1.08 V, more than the stacks need, so
* XMFN and XMFP mirror two thirds of it and the ringamp's gate devices are
* widened to match.
XMFN   DZN      BIASP    VDD      VDD      sg13_lv_pmos w=0.33u l=0.18u  $ 4.4 uA at tt
XMDN1  DZN      DZN      NMID     VSS      sg13_lv_nmos w=0.3u  l=0.13u  $ gate NMOS at its density
XMDN2  NMID     NMID     VSS      VSS      sg13_lv_nmos w=23.75u l=0.13u ng=3 $ output NMOS, sets its quiescent current
XCN    DZN      VSS      cap_cmim     w=16u   l=16u                      $ 0.38 pF, absorbs the gate kick at PA rising
XMPRN  DZN      PREB     VDD      VDD      sg13_lv_pmos w=0.5u  l=0.13u  $ wake-up start from VDD
XMOFN  DZN      BIAS_ENB VSS      VSS      sg13_lv_nmos w=0.3u  l=0.13u  $ gate off in power-down

* -----------------------------------------------------------------------------
* PMOS dead-zone gate
* -----------------------------------------------------------------------------
XMFP   DZP      BIASN    VSS      VSS      sg13_lv_nmos w=0.67u l=0.5u   $ 4.7 uA at tt
XMDP2  PMID     PMID     VDD      VDD      sg13_lv_pmos w=11.6u l=0.13u ng=2 $ output PMOS, sets its quiescent current
XMDP1  DZP      DZP      PMID     VDD      sg13_lv_pmos w=0.6u  l=0.13u  $ gate PMOS at its density
XCP    DZP      VDD      cap_cmim     w=16u   l=16u                      $ 0.38 pF
XMPRP  DZP      PRE      VSS      VSS      sg13_lv_nmos w=0.5u  l=0.13u  $ wake-up start from VSS
XMOFP  DZP      BIAS_EN  VDD      VDD      sg13_lv_pmos w=0.3u  l=0.13u

.ends dzbias
