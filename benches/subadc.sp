Sub-ADC testbench
* =============================================================================
* subadc.sp    Decisions, ladder and taps of the sub-ADC
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/comparator.spice
.include ../spice/subadc.spice
.include ../spice/phases.spice

.param vdd    = 1.2
.param vcm    = 0.6
.param vrefp  = 0.85
.param vrefm  = 0.35
.param tclk   = 25n
.param first  = 5n
.param ten    = {first+tclk+tclk/2+0.3n}
.param tk     = {first+2*tclk}
.param hold   = 4n
.param ramp   = 0.5n

* nine inputs, ordered for large steps
.param v1=0.075  v2=-0.475 v3=0.30  v4=-0.175 v5=0.475
.param v6=0      v7=-0.30  v8=0.175 v9=-0.075

.option method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Supplies, clock and enables
* -----------------------------------------------------------------------------
VDDA   VDDAS  0      {vdd}
RVDDA  VDDAS  VDDA   0.5
VDDP   VDDPS  0      {vdd}
RVDDP  VDDPS  VDDP   0.5

VCLK   CLKS   0      pulse(0 {vdd} {first-50p} 100p 100p {tclk/2-100p} {tclk})
RCLK   CLKS   CLK    50

* CMP_EN and PH_EN rise together just after a falling CLK edge
VEN    ENS    0      pwl(0 0 {ten} 0 {ten+200p} {vdd})
REN1   ENS    CMP_EN 200
REN2   ENS    PH_EN  200

* -----------------------------------------------------------------------------
* References and inputs
* -----------------------------------------------------------------------------
* 10 pF on each reference stands in for the decoupling block
VREFP  REFPS  0      {vrefp}
RREFP  REFPS  REFP1  10
LREFP  REFP1  VREFP  1n
CREFP  VREFP  0      10p
VREFM  REFMS  0      {vrefm}
RREFM  REFMS  REFM1  10
LREFM  REFM1  VREFM  1n
CREFM  VREFM  0      10p

* each input changes 4 ns after its sampling instant
.param t2={tk+0*tclk+hold} t3={tk+1*tclk+hold} t4={tk+2*tclk+hold}
.param t5={tk+3*tclk+hold} t6={tk+4*tclk+hold} t7={tk+5*tclk+hold}
.param t8={tk+6*tclk+hold} t9={tk+7*tclk+hold}
VINP   INPS   0      pwl(0 {vcm+v1/2}
+ {t2} {vcm+v1/2} {t2+ramp} {vcm+v2/2} {t3} {vcm+v2/2} {t3+ramp} {vcm+v3/2}
+ {t4} {vcm+v3/2} {t4+ramp} {vcm+v4/2} {t5} {vcm+v4/2} {t5+ramp} {vcm+v5/2}
+ {t6} {vcm+v5/2} {t6+ramp} {vcm+v6/2} {t7} {vcm+v6/2} {t7+ramp} {vcm+v7/2}
+ {t8} {vcm+v7/2} {t8+ramp} {vcm+v8/2} {t9} {vcm+v8/2} {t9+ramp} {vcm+v9/2})
VINM   INMS   0      pwl(0 {vcm-v1/2}
+ {t2} {vcm-v1/2} {t2+ramp} {vcm-v2/2} {t3} {vcm-v2/2} {t3+ramp} {vcm-v3/2}
+ {t4} {vcm-v3/2} {t4+ramp} {vcm-v4/2} {t5} {vcm-v4/2} {t5+ramp} {vcm-v5/2}
+ {t6} {vcm-v5/2} {t6+ramp} {vcm-v6/2} {t7} {vcm-v6/2} {t7+ramp} {vcm-v7/2}
+ {t8} {vcm-v7/2} {t8+ramp} {vcm-v8/2} {t9} {vcm-v8/2} {t9+ramp} {vcm-v9/2})
RINP   INPS   VINP   50
RINM   INMS   VINM   50

* -----------------------------------------------------------------------------
* Threshold copies
* -----------------------------------------------------------------------------
* Two more sub-ADCs, idle in the main run, with fixed inputs near +125 mV and
* -125 mV and their own references and supply, for the threshold search.
.param vidh   = 0.125
.param vidl   = 0.125
.param tsrch  = 1
.param ensrch = 0
VDDT   VDDTS  0      {vdd}
RVDDT  VDDTS  VDDT   0.5
VLATT  LATTS  0      pulse(0 {vdd} {tsrch} 100p 100p 13.5n {tclk})
RLATT  LATTS  LATT   100
VENT   ENT    0      {ensrch}
VREFPT REFPTS 0      {vrefp}
RREFPT REFPTS REFPT1 10
LREFPT REFPT1 VREFPT 1n
CREFPT VREFPT 0      10p
VREFMT REFMTS 0      {vrefm}
RREFMT REFMTS REFMT1 10
LREFMT REFMT1 VREFMT 1n
CREFMT VREFMT 0      10p
VTHPH  THPHS  0      {vcm+vidh/2}
VTHMH  THMHS  0      {vcm-vidh/2}
VTHPL  THPLS  0      {vcm-vidl/2}
VTHML  THMLS  0      {vcm+vidl/2}
RTHPH  THPHS  THPH   50
RTHMH  THMHS  THMH   50
RTHPL  THPLS  THPL   50
RTHML  THMLS  THML   50
XTHH   THPH THMH VREFPT VREFMT LATT ENT DHT1 DLT1 VDDT 0 subadc
XTHL   THPL THML VREFPT VREFMT LATT ENT DHT2 DLT2 VDDT 0 subadc
CDHT1  DHT1   0  50f
CDLT1  DLT1   0  50f
CDHT2  DHT2   0  50f
CDLT2  DLT2   0  50f

* -----------------------------------------------------------------------------
* Devices under test and loads
* -----------------------------------------------------------------------------
XPH    CLK PH_EN PSE PSEB PS PSB PA PAB LATCH SAMPLE_NEXT SAMPLE_NEXT_L VDDP 0 phases
XDUT   VINP VINM VREFP VREFM LATCH CMP_EN DH DL VDDA 0 subadc

* phase loads as in the phase generator testbench
CPSE   PSE    0  60f
CPSEB  PSEB   0  60f
CPS    PS     0  80f
CPSB   PSB    0  80f
CPA    PA     0  120f
CPAB   PAB    0  120f
CSN    SAMPLE_NEXT   0  60f
CSNL   SAMPLE_NEXT_L 0  60f
XCW1   PSE    0  cparasitic c=60f
XCW2   PSEB   0  cparasitic c=60f
XCW3   PS     0  cparasitic c=60f
XCW4   PSB    0  cparasitic c=60f
XCW5   PA     0  cparasitic c=60f
XCW6   PAB    0  cparasitic c=60f
XCW7   LATCH  0  cparasitic c=30f

* sub-DAC gates and the route to them
CDH    DH     0  20f
CDL    DL     0  20f
XCW8   DH     0  cparasitic c=30f
XCW9   DL     0  cparasitic c=30f

.csparam half   = {vdd/2}
.csparam high90 = {0.9*vdd}
.csparam low10  = {0.1*vdd}
.csparam ten    = {ten}
.csparam tk     = {tk}
.csparam tclk   = {tclk}
.csparam vrefp  = {vrefp}
.csparam vrefm  = {vrefm}
.csparam vdd    = {vdd}
.csparam v1     = {v1}
.csparam v2     = {v2}
.csparam v3     = {v3}
.csparam v4     = {v4}
.csparam v5     = {v5}
.csparam v6     = {v6}
.csparam v7     = {v7}
.csparam v8     = {v8}
.csparam v9     = {v9}

.control
set num_threads=1
save v(clk) v(latch) v(pa) v(dh) v(dl) v(cmp_en) v(xdut.taph) v(xdut.tapl)
+ i(vrefp) i(vdda) v(dht1) v(dlt2)

tran 20p 280n

* -----------------------------------------------------------------------------
* Decisions
* -----------------------------------------------------------------------------
* Each decision is read as PA rises and again as it falls, and must hold
* between the two. A conversion that is missing counts as failed.
compose vin values ($&v1) ($&v2) ($&v3) ($&v4) ($&v5) ($&v6) ($&v7) ($&v8) ($&v9)
let failures = 0
let k = 1
while k le 9
  let dhr = -1
  let dlr = -1
  let dhf = -1
  let dlf = -1
  meas tran dhr find v(dh) when v(pa)=$&half rise=$&k
  meas tran dlr find v(dl) when v(pa)=$&half rise=$&k
  meas tran dhf find v(dh) when v(pa)=$&half fall=$&k
  meas tran dlf find v(dl) when v(pa)=$&half fall=$&k
  let vk = vin[k-1]
  let dhideal = vk gt 0.125
  let dlideal = vk gt -0.125
  let wrong = (dhr lt -0.5) or (dlr lt -0.5) or (dhf lt -0.5) or (dlf lt -0.5)
  let wrong = wrong or ((dhr gt $&half) ne dhideal) or ((dlr gt $&half) ne dlideal)
  let wrong = wrong or ((dhf gt $&half) ne dhideal) or ((dlf gt $&half) ne dlideal)
  let failures = failures + wrong
  let k = k + 1
end
print failures

* decision time from LATCH to whichever output moves, D = 0 moves neither
meas tran tdh1 trig v(latch) val=$&half rise=3 targ v(dh) val=$&high90 rise=1
meas tran tdh2 trig v(latch) val=$&half rise=5 targ v(dh) val=$&high90 rise=2
meas tran tdh3 trig v(latch) val=$&half rise=8 targ v(dh) val=$&high90 rise=3
meas tran tdl1 trig v(latch) val=$&half rise=2 targ v(dl) val=$&low10  fall=1
meas tran tdl2 trig v(latch) val=$&half rise=4 targ v(dl) val=$&low10  fall=2
let tdec_ns = max(max(max(tdh1, tdh2), tdh3), max(tdl1, tdl2))*1e9
meas tran tlat when v(latch)=$&half rise=1
meas tran tpa  when v(pa)=$&half rise=1
let decision_margin_ns = (tpa - tlat)*1e9 - tdec_ns
print tdec_ns decision_margin_ns

* -----------------------------------------------------------------------------
* Ladder and taps
* -----------------------------------------------------------------------------
meas tran iref  avg i(vrefp) from=200n to=275n
meas tran ioff  avg i(vrefp) from=20n  to=40n
let ladder_ua     = -iref*1e6
let ladder_off_ua = -ioff*1e6
print ladder_ua ladder_off_ua

* tap levels against the ideal divider, averaged over the last three periods
let tavg1 = $&tk + 5*$&tclk
let tavg2 = $&tk + 8*$&tclk
meas tran taph avg v(xdut.taph) from=$&tavg1 to=$&tavg2
meas tran tapl avg v(xdut.tapl) from=$&tavg1 to=$&tavg2
let vspan  = $&vrefp - $&vrefm
let idealh = $&vrefm + 0.625*vspan
let ideall = $&vrefm + 0.375*vspan
let taph_v = taph
let tapl_v = tapl
let tap_error_mv = max(abs(taph - idealh), abs(tapl - ideall))*1000
let tap_diff_error_mv = ((taph - tapl) - (idealh - ideall))*1000
print taph_v tapl_v tap_error_mv tap_diff_error_mv

* what the comparators see as they latch, with the kickback of the last period
meas tran taphs find v(xdut.taph) at=$&tavg2
meas tran tapls find v(xdut.tapl) at=$&tavg2
let tap_residual_mv      = max(abs(taphs - idealh), abs(tapls - ideall))*1000
let tap_residual_diff_mv = ((taphs - tapls) - (idealh - ideall))*1000
print tap_residual_mv tap_residual_diff_mv

* settling, 10 ns after CMP_EN rises and before the first decision
let tsettle = $&ten + 10n
meas tran taph10 find v(xdut.taph) at=$&tsettle
meas tran tapl10 find v(xdut.tapl) at=$&tsettle
let tap_settle_mv = max(abs(taph10 - idealh), abs(tapl10 - ideall))*1000
print tap_settle_mv

* kickback on the taps over the decision, against their level just before it
let tkick  = $&tk + 8*$&tclk
let tkick2 = tkick + 2n
meas tran taphk max v(xdut.taph) from=$&tkick to=$&tkick2
meas tran taphm min v(xdut.taph) from=$&tkick to=$&tkick2
meas tran taplk max v(xdut.tapl) from=$&tkick to=$&tkick2
meas tran taplm min v(xdut.tapl) from=$&tkick to=$&tkick2
let tap_kick_mv = max(max(taphk - taphs, taphs - taphm), max(taplk - tapls, tapls - taplm))*1000
print tap_kick_mv

* -----------------------------------------------------------------------------
* Supply current
* -----------------------------------------------------------------------------
let tend = $&tk + 8*$&tclk
meas tran iact avg i(vdda) from=$&tk to=$&tend
meas tran ipark avg i(vdda) from=20n to=40n
let idd_active_ua = -iact*1e6
let idd_off_ua    = -ipark*1e6
print idd_active_ua idd_off_ua

* -----------------------------------------------------------------------------
* Thresholds in place
* -----------------------------------------------------------------------------
* The main circuit stays idle, and the copies make two decisions with the
* taps under their own kickback before the third is read.
alterparam first  = 1
alterparam tsrch  = 2n
alterparam ensrch = $&vdd
setplot const
let lowerh = 0.100
let upperh = 0.150
let lowerl = 0.100
let upperl = 0.150
let step = 0
while step lt 7
  setplot const
  let midh = (lowerh + upperh)/2
  let midl = (lowerl + upperl)/2
  alterparam vidh = $&midh
  alterparam vidl = $&midl
  reset
  tran 20p 57n
  meas tran dhend find v(dht1) at=56n
  meas tran dlend find v(dlt2) at=56n
  set dhend = "$&dhend"
  set dlend = "$&dlend"
  setplot const
  if $dhend > $&half
    let upperh = midh
  else
    let lowerh = midh
  end
  if $dlend > $&half
    let lowerl = midl
  else
    let upperl = midl
  end
  let step = step + 1
end
let threshold_high_mv = (lowerh + upperh)/2*1000
let threshold_low_mv  = -(lowerl + upperl)/2*1000
print threshold_high_mv threshold_low_mv
.endc

.end
