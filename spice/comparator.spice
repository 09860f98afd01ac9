* =============================================================================
* comparator.spice    StrongARM latch with held decision
* =============================================================================

.subckt comparator INP INM LATCH EN Q DONE VDD VSS

* -----------------------------------------------------------------------------
* Internal clock
* -----------------------------------------------------------------------------
* LATCHB = NAND(LATCH, EN), CLKI = NOR(LATCHB, DONE). The StrongARM goes
* back to reset as soon as one output latch holds the decision.
XMC1   LATCHB LATCH  NODEE  VSS sg13_lv_nmos w=2u    l=0.13u
XMC2   NODEE  EN     VSS    VSS sg13_lv_nmos w=2u    l=0.13u
XMC3   LATCHB LATCH  VDD    VDD sg13_lv_pmos w=1u    l=0.13u
XMC4   LATCHB EN     VDD    VDD sg13_lv_pmos w=0.5u  l=0.13u
XMC5   CLKI   LATCHB VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMC6   CLKI   DONE   VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMC7   CLKI   LATCHB NODEC  VDD sg13_lv_pmos w=6u    l=0.13u      $ two in series, fast tail turn-on
XMC8   NODEC  DONE   VDD    VDD sg13_lv_pmos w=6u    l=0.13u      $ two in series

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* The inputs are the floating top plates of the sub-ADC front end, which sit
* near VREFP, so the pair has a large overdrive at every corner.
XMT    TAIL   CLKI   VSS    VSS sg13_lv_nmos w=6u    l=0.13u
XM1    DRAINL INP    TAIL   VSS sg13_lv_nmos w=8u    l=0.5u  ng=2 $ 2.2 mV sigma
XM2    DRAINR INM    TAIL   VSS sg13_lv_nmos w=8u    l=0.5u  ng=2 $ 2.2 mV sigma

* -----------------------------------------------------------------------------
* Regenerative latch
* -----------------------------------------------------------------------------
* The latch pairs set most of the offset, so they are drawn at twice the
* minimum length: 3.4 mV sigma from them against 5.7 mV at 2u/0.13u.
XM5    OUTL   OUTR   DRAINL VSS sg13_lv_nmos w=4u    l=0.26u
XM6    OUTR   OUTL   DRAINR VSS sg13_lv_nmos w=4u    l=0.26u
XM7    OUTL   OUTR   VDD    VDD sg13_lv_pmos w=3u    l=0.26u
XM8    OUTR   OUTL   VDD    VDD sg13_lv_pmos w=3u    l=0.26u

* reset
XM9    OUTL   CLKI   VDD    VDD sg13_lv_pmos w=1u    l=0.13u
XM10   OUTR   CLKI   VDD    VDD sg13_lv_pmos w=1u    l=0.13u
XM11   DRAINL CLKI   VDD    VDD sg13_lv_pmos w=1u    l=0.13u
XM12   DRAINR CLKI   VDD    VDD sg13_lv_pmos w=1u    l=0.13u

* -----------------------------------------------------------------------------
* Output latches
* -----------------------------------------------------------------------------
* equal loads on both latch outputs
XMS1   SET    OUTL   VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMS2   SET    OUTL   VDD    VDD sg13_lv_pmos w=1u    l=0.13u
XMR1   RESET  OUTR   VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMR2   RESET  OUTR   VDD    VDD sg13_lv_pmos w=1u    l=0.13u

* QP holds a high decision and QN a low one, both cleared while LATCH is low.
* QPB = NOR(SET, QP), QP = NOR(QPB, LATCHB)
XMP1   QPB    SET    VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMP2   QPB    QP     VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMP3   NODEP1 SET    VDD    VDD sg13_lv_pmos w=1.5u  l=0.13u
XMP4   QPB    QP     NODEP1 VDD sg13_lv_pmos w=1.5u  l=0.13u
XMP5   QP     QPB    VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMP6   QP     LATCHB VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMP7   NODEP2 LATCHB VDD    VDD sg13_lv_pmos w=1.5u  l=0.13u
XMP8   QP     QPB    NODEP2 VDD sg13_lv_pmos w=1.5u  l=0.13u

* QNB = NOR(RESET, QN), QN = NOR(QNB, LATCHB)
XMN1   QNB    RESET  VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMN2   QNB    QN     VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMN3   NODEN1 RESET  VDD    VDD sg13_lv_pmos w=1.5u  l=0.13u
XMN4   QNB    QN     NODEN1 VDD sg13_lv_pmos w=1.5u  l=0.13u
XMN5   QN     QNB    VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMN6   QN     LATCHB VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMN7   NODEN2 LATCHB VDD    VDD sg13_lv_pmos w=1.5u  l=0.13u
XMN8   QN     QNB    NODEN2 VDD sg13_lv_pmos w=1.5u  l=0.13u

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
XMQ1   Q      QPB    VSS    VSS sg13_lv_nmos w=2u    l=0.13u     $ hold latch input, 9 um of gate
XMQ2   Q      QPB    VDD    VDD sg13_lv_pmos w=4u    l=0.13u

* DONE = NAND(QPB, QNB), high one gate after either latch starts to set
XMD1   DONE   QPB    NODED  VSS sg13_lv_nmos w=1u    l=0.13u
XMD2   NODED  QNB    VSS    VSS sg13_lv_nmos w=1u    l=0.13u
XMD3   DONE   QPB    VDD    VDD sg13_lv_pmos w=1u    l=0.13u
XMD4   DONE   QNB    VDD    VDD sg13_lv_pmos w=1u    l=0.13u

.ends comparator
