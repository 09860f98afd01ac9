Sub-ADC testbench
* =============================================================================
* subadc.sp    Decisions, timing and thresholds of the sub-ADC
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/bootgate.spice
.include ../spice/comparator.spice
.include ../spice/subadc.spice
.include ../spice/phases.spice

.param vdd    = 1.2
.param vcm    = 0.6
.param incm   = 0
.param vrefp  = 0.85
.param vrefm  = 0.35
.param tclk   = 25n
.param first  = 5n
.param ten    = {first+tclk+tclk/2+0.3n}
.param tk     = {first+2*tclk}
.param hold   = 4n
.param ramp   = 0.5n
.param vin_cm = {vcm+incm}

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

* each input changes 4 ns after its sampling instant; incm moves their
* common mode away from VCM
.param t2={tk+0*tclk+hold} t3={tk+1*tclk+hold} t4={tk+2*tclk+hold}
.param t5={tk+3*tclk+hold} t6={tk+4*tclk+hold} t7={tk+5*tclk+hold}
.param t8={tk+6*tclk+hold} t9={tk+7*tclk+hold}
VINP   INPS   0      pwl(0 {vin_cm+v1/2}
+ {t2} {vin_cm+v1/2} {t2+ramp} {vin_cm+v2/2} {t3} {vin_cm+v2/2} {t3+ramp} {vin_cm+v3/2}
+ {t4} {vin_cm+v3/2} {t4+ramp} {vin_cm+v4/2} {t5} {vin_cm+v4/2} {t5+ramp} {vin_cm+v5/2}
+ {t6} {vin_cm+v5/2} {t6+ramp} {vin_cm+v6/2} {t7} {vin_cm+v6/2} {t7+ramp} {vin_cm+v7/2}
+ {t8} {vin_cm+v7/2} {t8+ramp} {vin_cm+v8/2} {t9} {vin_cm+v8/2} {t9+ramp} {vin_cm+v9/2})
VINM   INMS   0      pwl(0 {vin_cm-v1/2}
+ {t2} {vin_cm-v1/2} {t2+ramp} {vin_cm-v2/2} {t3} {vin_cm-v2/2} {t3+ramp} {vin_cm-v3/2}
+ {t4} {vin_cm-v3/2} {t4+ramp} {vin_cm-v4/2} {t5} {vin_cm-v4/2} {t5+ramp} {vin_cm-v5/2}
+ {t6} {vin_cm-v5/2} {t6+ramp} {vin_cm-v6/2} {t7} {vin_cm-v6/2} {t7+ramp} {vin_cm-v7/2}
+ {t8} {vin_cm-v7/2} {t8+ramp} {vin_cm-v8/2} {t9} {vin_cm-v8/2} {t9+ramp} {vin_cm-v9/2})
RINP   INPS   VINP   50
RINM   INMS   VINM   50

* -----------------------------------------------------------------------------
* Devices under test and loads
* -----------------------------------------------------------------------------
XPH    CLK PH_EN READYB PSE PSEB PS PSB PA PAB LATCH HOLD SAMPLE_NEXT SAMPLE_NEXT_L VDDP 0 phases
XDUT   VINP VINM VREFP VREFM PSE PSEB PS PSB LATCH HOLD CMP_EN READYB DHS DLS DH DL VDDA 0
+ subadc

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
XCW10  HOLD   0  cparasitic c=30f
XCW11  READYB 0  cparasitic c=20f

* sub-DAC gates and the route to them, and the pins as in the stage
CDHS   DHS    0  10f
CDLS   DLS    0  10f
XCW12  DHS    0  cparasitic c=15f
XCW13  DLS    0  cparasitic c=15f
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

.csparam tstop  = {tk+9*tclk+5n}

.control
set num_threads=1
save v(clk) v(latch) v(pa) v(dh) v(dl) v(readyb) v(hold) v(cmp_en) i(vrefp) i(vrefm) i(vdda)

* The floating top plates and the decision latches leave ngspice without an
* operating point, so every node starts at 0 V as the supplies come up.
tran 20p $&tstop 0 100p uic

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

* -----------------------------------------------------------------------------
* Decision timing
* -----------------------------------------------------------------------------
* READYB and PA after each rising CLK edge, the latest of the nine. PA
* follows READYB, or the fallback if READYB is missing. HOLD must lead PA.
let ready_ns = 0
let pa_ns = 0
let hold_lead_ns = 10
let k = 3
while k le 11
  meas tran tc when v(clk)=$&half rise=$&k
  meas tran tr when v(readyb)=$&half fall=1 td=$&tc
  meas tran th when v(hold)=$&half rise=1 td=$&tc
  meas tran tp when v(pa)=$&half rise=1 td=$&tc
  let ready_ns = max(ready_ns, (tr - tc)*1e9)
  let pa_ns = max(pa_ns, (tp - tc)*1e9)
  let hold_lead_ns = min(hold_lead_ns, (tp - th)*1e9)
  let k = k + 1
end
print ready_ns pa_ns hold_lead_ns

* -----------------------------------------------------------------------------
* References and supply
* -----------------------------------------------------------------------------
* The front end draws only switching charge from the references.
let tend = $&tk + 8*$&tclk
meas tran irefp avg i(vrefp) from=$&tk to=$&tend
meas tran irefm avg i(vrefm) from=$&tk to=$&tend
let irefp_ua = -irefp*1e6
let irefm_ua = -irefm*1e6
print irefp_ua irefm_ua

meas tran iact avg i(vdda) from=$&tk to=$&tend
meas tran ipark avg i(vdda) from=20n to=40n
let idd_active_ua = -iact*1e6
let idd_off_ua    = -ipark*1e6
print idd_active_ua idd_off_ua

* -----------------------------------------------------------------------------
* Thresholds in place
* -----------------------------------------------------------------------------
* Three conversions a run, alternating between the two searches so that each
* decision read follows a large step, as in the stage. DL is read in the
* second and DH in the third, each as PA falls.
setplot const
let lowerh = 0.100
let upperh = 0.150
let lowerl = 0.100
let upperl = 0.150
let stop = $&tk + 2*$&tclk + 14n
let step = 0
while step lt 6
  setplot const
  let midh = (lowerh + upperh)/2
  let midl = (lowerl + upperl)/2
  let vlow = -midl
  alterparam v1 = $&midh
  alterparam v2 = $&vlow
  alterparam v3 = $&midh
  reset
  tran 20p $&stop 0 100p uic
  meas tran dlend find v(dl) when v(pa)=$&half fall=2
  meas tran dhend find v(dh) when v(pa)=$&half fall=3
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
