Comparator testbench
* =============================================================================
* comparator.sp    Decision time, kickback and offset of one comparator
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/comparator.spice

.param vdd   = 1.2
.param vcm   = 0.82
.param over  = 0.01
.param small = 0.001
.param d1    = {over}
.param d2    = {-over}
.param d3    = {small}
.param d4    = {-small}

.option method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Supply, clock and enable
* -----------------------------------------------------------------------------
VDD    VDDS   0      {vdd}
RVDD   VDDS   VDD    0.5

* LATCH shaped like the phase generator output, high for 13.2 ns
VLATCH LATCHS 0      pulse(0 {vdd} 2n 100p 100p 13.2n 25n)
RLATCH LATCHS LATCH  50

VEN    ENS    0      {vdd}
REN    ENS    EN     1k

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* The differential input steps while LATCH is low: 10 mV high, 10 mV low,
* 1 mV high and 1 mV low. The common mode is that of the sub-ADC top plates.
VINP   INPS   0      pwl(0 {vcm+d1/2} 16n {vcm+d1/2} 16.5n {vcm+d2/2} 41n {vcm+d2/2}
+                        41.5n {vcm+d3/2} 66n {vcm+d3/2} 66.5n {vcm+d4/2})
VINM   INMS   0      pwl(0 {vcm-d1/2} 16n {vcm-d1/2} 16.5n {vcm-d2/2} 41n {vcm-d2/2}
+                        41.5n {vcm-d3/2} 66n {vcm-d3/2} 66.5n {vcm-d4/2})
RINP   INPS   INP    50
RINM   INMS   INM    50

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
XDUT   INP INM LATCH EN Q DONE VDD 0 comparator
CQ     Q      0      10f
CDONE  DONE   0      10f

.csparam half  = {vdd/2}
.csparam high  = {0.9*vdd}

.control
set num_threads=1
save v(latch) v(q) v(done) v(xdut.qn) v(inp) v(inm) v(inps) v(inms) i(vdd)

* -----------------------------------------------------------------------------
* Decisions, levels and kickback
* -----------------------------------------------------------------------------
tran 5p 100n

* decision time from LATCH to DONE, and to the output that holds it
meas tran tdone1 trig v(latch) val=$&half rise=1 targ v(done)    val=$&half rise=1
meas tran tdone2 trig v(latch) val=$&half rise=2 targ v(done)    val=$&half rise=2
meas tran tdone3 trig v(latch) val=$&half rise=3 targ v(done)    val=$&half rise=3
meas tran tdone4 trig v(latch) val=$&half rise=4 targ v(done)    val=$&half rise=4
meas tran tq1    trig v(latch) val=$&half rise=1 targ v(q)       val=$&high rise=1
meas tran tq0    trig v(latch) val=$&half rise=2 targ v(xdut.qn) val=$&high rise=1 td=26n
let tdec_ns       = max(tdone1, tdone2)*1e9
let tdec_small_ns = max(tdone3, tdone4)*1e9
let tq_ns         = max(tq1, tq0)*1e9
print tdec_ns tdec_small_ns tq_ns

meas tran qhigh  avg v(q) from=12n  to=14n
meas tran qlow   avg v(q) from=37n  to=39n
meas tran qclear avg v(q) from=20n  to=26n
meas tran dclear avg v(done) from=20n to=26n
let q_high_v     = qhigh
let q_low_v      = qlow
let q_clear_v    = qclear
let done_clear_v = dclear
print q_high_v q_low_v q_clear_v done_clear_v

* differential kickback onto the 50 ohm sources while the comparator decides
let kick = abs((v(inp)-v(inm)) - (v(inps)-v(inms)))
meas tran tlatch when v(latch) = $&half rise=1
let tdone = tlatch + tdone1
meas tran kickmax max kick from=$&tlatch to=$&tdone
let kick_mv = kickmax*1000
print kick_mv

* supply current with LATCH low, after the reset edge has settled
meas tran ireset avg i(vdd) from=20n to=26n
let idd_reset_ua = -ireset*1e6
print idd_reset_ua

* -----------------------------------------------------------------------------
* Offset by bisection
* -----------------------------------------------------------------------------
* One decision per run, read 3 ns after LATCH rises, over a 60 mV span. The
* search state is kept in the const plot because every tran opens a new plot.
setplot const
let lower = -0.03
let upper = 0.03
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
let offset_mv = (lower + upper)/2*1000
print offset_mv
.endc

.end
