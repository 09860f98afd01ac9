* =============================================================================
* powerdown.sp    Supply current after EN falls and the clock stops
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=1.2 vddd=1.2 fclk=40e6
.param ripple=0 ripple_delay=0
.include stage.inc

.param period={1/fclk} first_edge=5n
.param ten={first_edge+period+0.3n}
.param tdown={first_edge+6*period+0.3n}
.param stop_high=0
.param tstop={tdown+(stop_high ? 0.1 : 0.6)*period}

* -----------------------------------------------------------------------------
* Clock, 50 ohm, 100 ps edges, stopped in the cycle that EN falls
* -----------------------------------------------------------------------------
* stop_high=1 stops it in its high half, at VDD
VCLK clk_run 0 pulse(0 {vdd} {first_edge-50p} 100p 100p {period/2-100p} {period})
BCLK clk_src 0 v = time < {tstop} ? v(clk_run) : {stop_high*vdd}
RCLK clk_src clk 50

* -----------------------------------------------------------------------------
* Reset released, EN up for five conversions, then down
* -----------------------------------------------------------------------------
VRST rst_src 0 pwl(0 0 {first_edge/2} 0 {first_edge/2+200p} {vddd})
RRST rst_src rst_n 200
VEN  en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vddd} {tdown} {vddd} {tdown+200p} 0)
REN  en_src en 200

* -----------------------------------------------------------------------------
* Inputs at +0.30 V differential, 50 ohm each
* -----------------------------------------------------------------------------
VINP inp_src 0 {vcm+0.15}
VINM inm_src 0 {vcm-0.15}
RINP inp_src vinp 50
RINM inm_src vinm 50

.csparam p_ten={ten}
.csparam p_period={period}
.csparam p_halfd={vddd/2}

.control
set num_threads=1
save i(vvdd) i(vvddd) v(en) v(xdut.pmc_clk) v(xdut.bias_en)
* The powered-down stage has no operating point that ngspice finds at ss_cold,
* so every node starts at 0 V as the supplies come up, EN still low.
tran 20p 1u 0 100p uic
meas tran idd avg i(vvdd) from=500n to=1u
meas tran iddd avg i(vvddd) from=500n to=1u
let idd_ua = -(idd + iddd) * 1e6
let idd_vdd_ua = -idd * 1e6
let idd_vddd_ua = -iddd * 1e6
print idd_ua idd_vdd_ua idd_vddd_ua

* EN must arrive after the controller's clock edge that launched it, and be
* taken on the next one: capture_periods is about 1, never about 0.
let t_search = p_ten - p_period / 2
meas tran t_clock when v(xdut.pmc_clk)=$&p_halfd rise=1 td=$&t_search
meas tran t_enable when v(en)=$&p_halfd rise=1
meas tran t_bias when v(xdut.bias_en)=$&p_halfd rise=1
let en_margin_ns = (t_enable - t_clock) * 1e9
let capture_periods = (t_bias - t_clock) / p_period
print en_margin_ns capture_periods
.endc

.end
