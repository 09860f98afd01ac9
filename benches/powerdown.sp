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
.param tstop={tdown+0.6*period}

* -----------------------------------------------------------------------------
* Clock, 50 ohm, 100 ps edges, stopped low in the cycle that EN falls
* -----------------------------------------------------------------------------
VCLK clk_run 0 pulse(0 {vdd} {first_edge-50p} 100p 100p {period/2-100p} {period})
BCLK clk_src 0 v = v(clk_run) * (time < {tstop} ? 1 : 0)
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

.control
set num_threads=1
save i(vvdd) i(vvddd)
* The powered-down stage has no operating point that ngspice finds at ss_cold,
* so every node starts at 0 V as the supplies come up, EN still low.
tran 20p 1u 0 100p uic
meas tran idd avg i(vvdd) from=500n to=1u
meas tran iddd avg i(vvddd) from=500n to=1u
let idd_ua = -(idd + iddd) * 1e6
print idd_ua
.endc

.end
