Phase generator testbench
* =============================================================================
* phases.sp    Edge times, non-overlap and parked current of phases
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/phases.spice

.param vdd     = 1.2
.param tclk    = 25n
.param clkdel  = 5n
.param clkhigh = {tclk/2-100p}
.param enrise  = 42.8n
.param enfall  = 165n
.param rdylate = 2.3n

.option method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Supply, clock and enable
* -----------------------------------------------------------------------------
VDD    VDDS   0      {vdd}
RVDD   VDDS   VDD    0.5

VCLK   CLKS   0      pulse(0 {vdd} {clkdel} 100p 100p {clkhigh} {tclk})
RCLK   CLKS   CLK    50

* PH_EN rises just after a falling CLK edge, as the controller launches it,
* and falls in the middle of an amplify phase.
VEN    ENS    0      pwl(0 0 {enrise} 0 {enrise+200p} {vdd} {enfall} {vdd} {enfall+200p} 0)
REN    ENS    PH_EN  200

* READYB as the sub-ADC gives it, low from its decisions to the fall of
* LATCH: early in the period at 80 ns, late in the next, never in the one
* after (the fallback), then early again. It is timed from PH_EN, so that it
* stays high in the parked runs.
VRDY   RDYS   0      pwl(0 {vdd}
+ {enrise+37.2n+0.5n} {vdd} {enrise+37.2n+0.6n} 0 {enrise+37.2n+13.3n} 0 {enrise+37.2n+13.4n} {vdd}
+ {enrise+62.2n+rdylate} {vdd} {enrise+62.2n+rdylate+0.1n} 0 {enrise+62.2n+13.3n} 0 {enrise+62.2n+13.4n} {vdd}
+ {enrise+112.2n+0.5n} {vdd} {enrise+112.2n+0.6n} 0 {enrise+112.2n+13.3n} 0 {enrise+112.2n+13.4n} {vdd})
RRDY   RDYS   READYB 1k

* -----------------------------------------------------------------------------
* Device under test and loads
* -----------------------------------------------------------------------------
XDUT   CLK PH_EN READYB PSE PSEB PS PSB PA PAB LATCH HOLD SAMPLE_NEXT SAMPLE_NEXT_L VDD 0 phases

CPSE   PSE            0  60f
CPSEB  PSEB           0  60f
CPS    PS             0  80f
CPSB   PSB            0  80f
CPA    PA             0  120f
CPAB   PAB            0  120f
CLAT   LATCH          0  40f
CHOLD  HOLD           0  10f
CSN    SAMPLE_NEXT    0  60f
CSNL   SAMPLE_NEXT_L  0  60f

* wire loads as estimated for the phase lines across the stage
XCW1   PSE            0  cparasitic c=60f
XCW2   PSEB           0  cparasitic c=60f
XCW3   PS             0  cparasitic c=60f
XCW4   PSB            0  cparasitic c=60f
XCW5   PA             0  cparasitic c=60f
XCW6   PAB            0  cparasitic c=60f
XCW7   LATCH          0  cparasitic c=30f
XCW10  HOLD           0  cparasitic c=30f
XCW11  READYB         0  cparasitic c=20f
XCW8   SAMPLE_NEXT    0  cparasitic c=15f
XCW9   SAMPLE_NEXT_L  0  cparasitic c=15f

.csparam half   = {vdd/2}
.csparam low10  = {0.1*vdd}
.csparam high90 = {0.9*vdd}

.control
set num_threads=1
save v(clk) v(ph_en) v(pse) v(pseb) v(ps) v(psb) v(pa) v(pab) v(latch)
+ v(sample_next) v(sample_next_l) v(hold) v(readyb) i(vdd)

* -----------------------------------------------------------------------------
* Edges of the second active period
* -----------------------------------------------------------------------------
tran 20p 205n

meas tran tclk  when v(clk) = $&half rise=4
meas tran tpsef when v(pse) = $&half fall=1 td=79n
meas tran tpsf  when v(ps)  = $&half fall=1 td=79n
meas tran tlatr when v(latch) = $&half rise=1 td=79n
meas tran tpar  when v(pa)  = $&half rise=1 td=79n
meas tran tpaf  when v(pa)  = $&half fall=1 td=79n
meas tran tsnf  when v(sample_next)   = $&half fall=1 td=79n
meas tran tsnlf when v(sample_next_l) = $&half fall=1 td=79n
meas tran tsnr  when v(sample_next)   = $&half rise=1 td=79n
meas tran tsnlr when v(sample_next_l) = $&half rise=1 td=79n
meas tran tpser when v(pse) = $&half rise=1 td=79n
meas tran tpsr  when v(ps)  = $&half rise=1 td=79n
meas tran tlatf when v(latch) = $&half fall=1 td=79n

let pse_fall_ns   = (tpsef - tclk)*1e9
let ps_fall_ns    = (tpsf  - tclk)*1e9
let latch_rise_ns = (tlatr - tclk)*1e9
let pa_rise_ns    = (tpar  - tclk)*1e9
let pa_fall_ns    = (tpaf  - tclk)*1e9
let sn_fall_ns    = (tsnf  - tclk)*1e9
let snl_fall_ns   = (tsnlf - tclk)*1e9
let sn_rise_ns    = (tsnr  - tclk)*1e9
let snl_rise_ns   = (tsnlr - tclk)*1e9
let pse_rise_ns   = (tpser - tclk)*1e9
let ps_rise_ns    = (tpsr  - tclk)*1e9
let latch_fall_ns = (tlatf - tclk)*1e9
print pse_fall_ns ps_fall_ns latch_rise_ns pa_rise_ns sn_fall_ns pa_fall_ns snl_fall_ns
print sn_rise_ns snl_rise_ns
print pse_rise_ns ps_rise_ns latch_fall_ns

let nonoverlap_ps_pa_ns = (tpar - max(tpsf, tpsef))*1e9
let nonoverlap_pa_ps_ns = (min(tpsr, tpser) - tpaf)*1e9
let latch_after_pse_ns  = (tlatr - tpsef)*1e9
let latch_after_ps_ns   = (tlatr - tpsf)*1e9
print nonoverlap_ps_pa_ns nonoverlap_pa_ps_ns latch_after_pse_ns latch_after_ps_ns

* -----------------------------------------------------------------------------
* Decision wait, hold and fallback
* -----------------------------------------------------------------------------
* HOLD must rise before PA and fall after it, so that the sub-ADC's decision
* latches are closed for the whole of amplify.
meas tran tholdr when v(hold) = $&half rise=1 td=79n
meas tran tholdf when v(hold) = $&half fall=1 td=79n
let hold_lead_ns = (tpar - tholdr)*1e9
let hold_lag_ns  = (tholdf - tpaf)*1e9
print hold_lead_ns hold_lag_ns

* late READYB: PA follows it
meas tran tclk5  when v(clk)    = $&half rise=5
meas tran trdy5  when v(readyb) = $&half fall=1 td=104n
meas tran tpar5  when v(pa)     = $&half rise=1 td=104n
let ready_late_ns  = (trdy5 - tclk5)*1e9
let pa_late_ns     = (tpar5 - tclk5)*1e9
let ready_to_pa_ns = (tpar5 - trdy5)*1e9
print ready_late_ns pa_late_ns ready_to_pa_ns

* no READYB: PA rises on the fallback
meas tran tclk6  when v(clk) = $&half rise=6
meas tran tpar6  when v(pa)  = $&half rise=1 td=129n
meas tran tholdr6 when v(hold) = $&half rise=1 td=129n
meas tran tpaf6  when v(pa)  = $&half fall=1 td=129n
let pa_fallback_ns = (tpar6 - tclk6)*1e9
let hold_lead_fallback_ns = (tpar6 - tholdr6)*1e9
let pa_fallback_fall_ns = (tpaf6 - tclk6)*1e9
print pa_fallback_ns hold_lead_fallback_ns pa_fallback_fall_ns

* the same gaps between 10 percent crossings, where the switches start to conduct
meas tran tpar10  when v(pa)  = $&low10 rise=1 td=79n
meas tran tpaf10  when v(pa)  = $&low10 fall=1 td=79n
meas tran tpsf10  when v(ps)  = $&low10 fall=1 td=79n
meas tran tpsr10  when v(ps)  = $&low10 rise=1 td=79n
meas tran tpser10 when v(pse) = $&low10 rise=1 td=79n
let nonoverlap10_ps_pa_ns = (tpar10 - tpsf10)*1e9
let nonoverlap10_pa_ps_ns = (min(tpsr10, tpser10) - tpaf10)*1e9
print nonoverlap10_ps_pa_ns nonoverlap10_pa_ps_ns

* complement skew, each edge against its own phase
meas tran tpsebr when v(pseb) = $&half rise=1 td=79n
meas tran tpsebf when v(pseb) = $&half fall=1 td=79n
meas tran tpsbr  when v(psb)  = $&half rise=1 td=79n
meas tran tpsbf  when v(psb)  = $&half fall=1 td=79n
meas tran tpabf  when v(pab)  = $&half fall=1 td=79n
meas tran tpabr  when v(pab)  = $&half rise=1 td=79n
let skew = abs(tpsebr - tpsef)
let skew = max(skew, abs(tpsebf - tpser))
let skew = max(skew, abs(tpsbr - tpsf))
let skew = max(skew, abs(tpsbf - tpsr))
let skew = max(skew, abs(tpabf - tpar))
let skew = max(skew, abs(tpabr - tpaf))
let skew_max_ps = skew*1e12
print skew_max_ps

* 10 to 90 percent edges of the heaviest and the lightest loads
meas tran parise  trig v(pa)    val=$&low10  rise=1 td=79n targ v(pa)    val=$&high90 rise=1 td=79n
meas tran pafall  trig v(pa)    val=$&high90 fall=1 td=79n targ v(pa)    val=$&low10  fall=1 td=79n
meas tran psrise  trig v(ps)    val=$&low10  rise=1 td=79n targ v(ps)    val=$&high90 rise=1 td=79n
meas tran psfall  trig v(ps)    val=$&high90 fall=1 td=79n targ v(ps)    val=$&low10  fall=1 td=79n
meas tran pserise trig v(pse)   val=$&low10  rise=1 td=79n targ v(pse)   val=$&high90 rise=1 td=79n
meas tran psefall trig v(pse)   val=$&high90 fall=1 td=79n targ v(pse)   val=$&low10  fall=1 td=79n
meas tran latrise trig v(latch) val=$&low10  rise=1 td=79n targ v(latch) val=$&high90 rise=1 td=79n
meas tran snfall  trig v(sample_next) val=$&high90 fall=1 td=79n targ v(sample_next) val=$&low10 fall=1 td=79n
let edge_max_ps = max(max(max(parise, pafall), max(psrise, psfall)), max(max(pserise, psefall), max(latrise, snfall)))*1e12
let edge_min_ps = min(min(min(parise, pafall), min(psrise, psfall)), min(min(pserise, psefall), min(latrise, snfall)))*1e12
print edge_max_ps edge_min_ps

* -----------------------------------------------------------------------------
* Parking and release
* -----------------------------------------------------------------------------
* Every phase must stay low before PH_EN rises and after it falls.
let parked = max(v(pse), max(v(ps), max(v(pa), max(v(latch), max(v(sample_next), v(sample_next_l))))))
meas tran before max parked from=0  to=42n
meas tran after  max parked from=167n to=205n
let park_high_v = max(before, after)
print park_high_v

meas tran tenr when v(ph_en) = $&half rise=1
meas tran tpsr0 when v(ps) = $&half rise=1
meas tran tclk0 when v(clk) = $&half rise=3
meas tran tpsef0 when v(pse) = $&half fall=1
let enable_to_ps_ns   = (tpsr0 - tenr)*1e9
let first_sample_ns   = (tpsef0 - tclk0)*1e9
print enable_to_ps_ns first_sample_ns

* average supply current over one active period
meas tran iact avg i(vdd) from=80n to=105n
let idd_active_ua = -iact*1e6
print idd_active_ua

* -----------------------------------------------------------------------------
* Parked current, clock stopped
* -----------------------------------------------------------------------------
alterparam enrise = 1
alterparam enfall = 2
alterparam tclk   = 10
alterparam clkdel = 1
reset
tran 50p 100n
meas tran iparklow avg i(vdd) from=50n to=100n
set iparklow = "$&iparklow"

alterparam clkdel  = 0
alterparam clkhigh = 1
reset
tran 50p 100n
meas tran iparkhigh avg i(vdd) from=50n to=100n

let idd_park_ua = -min($iparklow, iparkhigh)*1e6
print idd_park_ua
.endc

.end
