Comparator testbench
* =============================================================================
* comparator.sp    Decision, kickback and offset of one comparator
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/comparator.spice

.param vdd   = 1.2
.param vcm   = 0.6
.param vth   = 0.125
.param over  = 0.05
.param d1    = {vth+over}
.param d2    = {vth-over}
.param d3    = {vth+over}
.param d4    = {vth-over}

.option method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Supply and clock
* -----------------------------------------------------------------------------
VDD    VDDS   0      {vdd}
RVDD   VDDS   VDD    0.5

* LATCH shaped like the phase generator output, high for 13.2 ns
VLATCH LATCHS 0      pulse(0 {vdd} 2n 100p 100p 13.2n 25n)
RLATCH LATCHS LATCH  50

* -----------------------------------------------------------------------------
* Inputs and references
* -----------------------------------------------------------------------------
* The differential input steps in the tracking phase, 50 mV on either side of
* the threshold in turn.
VINP   INPS   0      pwl(0 {vcm+d1/2} 16n {vcm+d1/2} 16.5n {vcm+d2/2} 41n {vcm+d2/2}
+                        41.5n {vcm+d3/2} 66n {vcm+d3/2} 66.5n {vcm+d4/2})
VINM   INMS   0      pwl(0 {vcm-d1/2} 16n {vcm-d1/2} 16.5n {vcm-d2/2} 41n {vcm-d2/2}
+                        41.5n {vcm-d3/2} 66n {vcm-d3/2} 66.5n {vcm-d4/2})
RINP   INPS   INP    50
RINM   INMS   INM    50

* references through the source impedance of the ladder taps and their
* capacitive divider
VREFP  REFPS  0      {vcm+vth/2}
VREFM  REFMS  0      {vcm-vth/2}
RREFP  REFPS  REFP   26k
RREFM  REFMS  REFM   26k
CREFP  REFP   0      600f
CREFM  REFM   0      600f
CREFD  REFP   REFM   900f

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
XDUT   INP INM REFP REFM LATCH Q VDD 0 comparator
CQ     Q      0      10f

.csparam half  = {vdd/2}
.csparam high  = {0.9*vdd}
.csparam vdd   = {vdd}
.csparam vth   = {vth}

.control
set num_threads=1
save v(latch) v(q) v(xdut.qn) v(inp) v(inm) v(inps) v(inms) v(refp) v(refm) i(vdd)

* -----------------------------------------------------------------------------
* Decisions, levels and kickback
* -----------------------------------------------------------------------------
tran 5p 100n

meas tran tq1   trig v(latch) val=$&half rise=1 targ v(q)           val=$&high rise=1
meas tran tq0   trig v(latch) val=$&half rise=2 targ v(xdut.qn)    val=$&high rise=1 td=26n
meas tran tq1b  trig v(latch) val=$&half rise=3 targ v(q)           val=$&high rise=2
meas tran tq0b  trig v(latch) val=$&half rise=4 targ v(xdut.qn)    val=$&high rise=1 td=76n
let tdec_ns = max(max(tq1, tq0), max(tq1b, tq0b))*1e9
let tdec_q1_ns = max(tq1, tq1b)*1e9
let tdec_q0_ns = max(tq0, tq0b)*1e9
print tdec_ns tdec_q1_ns tdec_q0_ns

meas tran qhigh  avg v(q) from=12n  to=14n
meas tran qlow   avg v(q) from=37n  to=39n
meas tran qclear avg v(q) from=20n  to=26n
let q_high_v  = qhigh
let q_low_v   = qlow
let q_clear_v = qclear
print q_high_v q_low_v q_clear_v

* Kickback against the source voltages, first while the comparator decides
* and then as it returns to reset
let kick    = abs((v(inp)-v(inm)) - (v(inps)-v(inms)))
let kickref = abs((v(refp)-v(refm)) - $&vth)
meas tran tlatch when v(latch) = $&half rise=1
let tdone = tlatch + tq1
let tlate = tlatch + 4n
meas tran kickmax    max kick    from=$&tlatch to=$&tdone
meas tran kickrefmax max kickref from=$&tlatch to=$&tdone
meas tran kicklate   max kick    from=$&tdone  to=$&tlate
let kick_mv      = kickmax*1000
let kick_ref_mv  = kickrefmax*1000
let kick_late_mv = kicklate*1000
print kick_mv kick_ref_mv kick_late_mv

* supply current with LATCH low, after the reset edge has settled
meas tran ireset avg i(vdd) from=20n to=26n
let idd_reset_ua = -ireset*1e6
print idd_reset_ua

* -----------------------------------------------------------------------------
* Offset by bisection
* -----------------------------------------------------------------------------
* One decision per run, read 3 ns after LATCH rises, over a 100 mV span. The
* search state is kept in the const plot because every tran opens a new plot.
setplot const
let lower = $&vth - 0.05
let upper = $&vth + 0.05
let step = 0
while step < 12
  setplot const
  let mid = (lower + upper)/2
  alterparam d1 = $&mid
  reset
  tran 5p 5n
  meas tran qend find v(q) at=4.9n
  set qend = "$&qend"
  setplot const
  if $qend > $&half
    let upper = mid
  else
    let lower = mid
  end
  let step = step + 1
end
let offset_mv = ((lower + upper)/2 - $&vth)*1000
print offset_mv
.endc

.end
