* =============================================================================
* comparator.spice    StrongARM latch with reference pair
* =============================================================================

.subckt comparator INP INM REFP REFM LATCH Q VDD VSS

* -----------------------------------------------------------------------------
* Internal clock
* -----------------------------------------------------------------------------
* CLKI = NOR(LATCHB, QP, QN). The StrongARM goes back to reset as soon as one
* output latch holds the decision, so the channel charge that the reference
* pair drew from the ladder taps returns within a nanosecond. Returned only at
* the end of amplify, it left the taps about 20 mV off at the next decision.
XMC1   LATCHB LATCH  VSS    VSS sg13_lv_nmos w=1u    l=0.13u
XMC2   LATCHB LATCH  VDD    VDD sg13_lv_pmos w=2u    l=0.13u
XMC3   CLKI   LATCHB VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMC4   CLKI   QP     VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMC5   CLKI   QN     VSS    VSS sg13_lv_nmos w=0.5u  l=0.13u
XMC6   CLKI   LATCHB NODEC1 VDD sg13_lv_pmos w=4u    l=0.13u      $ three in series, fast tail turn-on
XMC7   NODEC1 QP     NODEC2 VDD sg13_lv_pmos w=4u    l=0.13u      $ three in series
XMC8   NODEC2 QN     VDD    VDD sg13_lv_pmos w=4u    l=0.13u      $ three in series

* -----------------------------------------------------------------------------
* Input and reference pairs
* -----------------------------------------------------------------------------
* The reference pair is crossed onto the opposite drains, so the left side
* carries INP and REFM and wins when INP - INM > REFP - REFM.
XMT    TAIL   CLKI   VSS    VSS sg13_lv_nmos w=1u    l=0.13u      $ slow tail edge, less kickback
XM1    DRAINL INP    TAIL   VSS sg13_lv_nmos w=8u    l=0.5u  ng=2 $ offset 3 sigma about 20 mV
XM2    DRAINR INM    TAIL   VSS sg13_lv_nmos w=8u    l=0.5u  ng=2 $ offset 3 sigma about 20 mV
XM3    DRAINL REFM   TAIL   VSS sg13_lv_nmos w=8u    l=0.5u  ng=2 $ as the input pair, unity reference gain
XM4    DRAINR REFP   TAIL   VSS sg13_lv_nmos w=8u    l=0.5u  ng=2 $ as the input pair, unity reference gain

* Kickback compensation on the reference gates. Each dummy channel empties as
* CLKI rises while the reference channels fill.
XMD3   CLKI   REFM   CLKI   VSS sg13_lv_nmos w=2u    l=0.5u       $ least in-situ threshold error over corners
XMD4   CLKI   REFP   CLKI   VSS sg13_lv_nmos w=2u    l=0.5u       $ least in-situ threshold error over corners

* -----------------------------------------------------------------------------
* Regenerative latch
* -----------------------------------------------------------------------------
XM5    OUTL   OUTR   DRAINL VSS sg13_lv_nmos w=2u    l=0.13u
XM6    OUTR   OUTL   DRAINR VSS sg13_lv_nmos w=2u    l=0.13u
XM7    OUTL   OUTR   VDD    VDD sg13_lv_pmos w=1.5u  l=0.13u
XM8    OUTR   OUTL   VDD    VDD sg13_lv_pmos w=1.5u  l=0.13u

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

* output
XMQ1   Q      QPB    VSS    VSS sg13_lv_nmos w=1u    l=0.13u
XMQ2   Q      QPB    VDD    VDD sg13_lv_pmos w=2u    l=0.13u

.ends comparator
