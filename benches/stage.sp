* =============================================================================
* stage.sp    Whole stage from power-down, nine inputs
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=1.2 vddd=1.2 fclk=40e6
.param ripple=0 ripple_delay=0
.include stage.inc

.param period={1/fclk} first_edge=2.5n
.param tk={first_edge+period}
.param ten={first_edge+0.3n}
.param hold=4n ramp=0.5n

* Nine inputs, ordered for large steps
.param v1=0.075  v2=-0.475 v3=0.30  v4=-0.175 v5=0.475
.param v6=0      v7=-0.30  v8=0.175 v9=-0.075

* -----------------------------------------------------------------------------
* Clock, 50 ohm, 100 ps edges
* -----------------------------------------------------------------------------
VCLK clk_src 0 pulse(0 {vdd} {first_edge-50p} 100p 100p {period/2-100p} {period})
RCLK clk_src clk 50

* -----------------------------------------------------------------------------
* Reset release, then EN just after a rising edge; 200 ohm, 200 ps edges
* -----------------------------------------------------------------------------
VRST rst_src 0 pwl(0 0 {first_edge/2} 0 {first_edge/2+200p} {vddd})
RRST rst_src rst_n 200
VEN  en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vddd})
REN  en_src en 200

* -----------------------------------------------------------------------------
* Inputs, 50 ohm each, changed 4 ns after each sampling instant
* -----------------------------------------------------------------------------
.param t2={tk+1*period+hold} t3={tk+2*period+hold} t4={tk+3*period+hold}
.param t5={tk+4*period+hold} t6={tk+5*period+hold} t7={tk+6*period+hold}
.param t8={tk+7*period+hold} t9={tk+8*period+hold}
VINP inp_src 0 pwl(0 {vcm+v1/2}
+ {t2} {vcm+v1/2} {t2+ramp} {vcm+v2/2} {t3} {vcm+v2/2} {t3+ramp} {vcm+v3/2} {t4} {vcm+v3/2} {t4+ramp} {vcm+v4/2}
+ {t5} {vcm+v4/2} {t5+ramp} {vcm+v5/2} {t6} {vcm+v5/2} {t6+ramp} {vcm+v6/2} {t7} {vcm+v6/2} {t7+ramp} {vcm+v7/2}
+ {t8} {vcm+v7/2} {t8+ramp} {vcm+v8/2} {t9} {vcm+v8/2} {t9+ramp} {vcm+v9/2})
VINM inm_src 0 pwl(0 {vcm-v1/2}
+ {t2} {vcm-v1/2} {t2+ramp} {vcm-v2/2} {t3} {vcm-v2/2} {t3+ramp} {vcm-v3/2} {t4} {vcm-v3/2} {t4+ramp} {vcm-v4/2}
+ {t5} {vcm-v4/2} {t5+ramp} {vcm-v5/2} {t6} {vcm-v5/2} {t6+ramp} {vcm-v6/2} {t7} {vcm-v6/2} {t7+ramp} {vcm-v7/2}
+ {t8} {vcm-v7/2} {t8+ramp} {vcm-v8/2} {t9} {vcm-v8/2} {t9+ramp} {vcm-v9/2})
RINP inp_src vinp 50
RINM inm_src vinm 50

.csparam p_vdd={vdd}
.csparam p_vddd={vddd}
.csparam p_half={vdd/2}
.csparam p_vcm={vcm}
.csparam p_vref={vrefp-vrefm}
.csparam p_tk={tk}
.csparam p_period={period}
.csparam p_stop={tk+9.5*period+1n}
.csparam p_v1={v1}
.csparam p_v2={v2}
.csparam p_v3={v3}
.csparam p_v4={v4}
.csparam p_v5={v5}
.csparam p_v6={v6}
.csparam p_v7={v7}
.csparam p_v8={v8}
.csparam p_v9={v9}

.control
set num_threads=1
save v(outp) v(outm) v(sample_next) v(dh) v(dl) v(valid) i(vvdd)
* The powered-down stage has no operating point that ngspice finds at ss_cold,
* so every node starts at 0 V as the supplies come up, EN still low.
tran 20p $&p_stop 0 100p uic

let vins = vector(9)
let vins[0] = p_v1
let vins[1] = p_v2
let vins[2] = p_v3
let vins[3] = p_v4
let vins[4] = p_v5
let vins[5] = p_v6
let vins[6] = p_v7
let vins[7] = p_v8
let vins[8] = p_v9
let vdiff = v(outp) - v(outm)
let vcom = (v(outp) + v(outm)) / 2

* VALID must stay low until the first sampling instant
let early_end = p_tk + p_period - 0.5n
meas tran valid_early max v(valid) from=0 to=$&early_end
echo "vdd,vddd,valid_early" > wake.csv
echo "$&p_vdd,$&p_vddd,$&valid_early" >> wake.csv

* Residue at each fall of SAMPLE_NEXT
echo "run,index,vin,vref,vcm,residue,cm,dh,dl,valid,ripple" > conversions.csv
let index = 1
while index <= 9
  meas tran t_read when v(sample_next)=$&p_half fall=$&index
  let t_window = t_read - 2n
  meas tran residue find vdiff at=$&t_read
  meas tran common find vcom at=$&t_read
  meas tran level_dh find v(dh) at=$&t_read
  meas tran level_dl find v(dl) at=$&t_read
  meas tran level_valid find v(valid) at=$&t_read
  meas tran ripple pp vdiff from=$&t_window to=$&t_read
  let vin = vins[index - 1]
  echo "1,$&index,$&vin,$&p_vref,$&p_vcm,$&residue,$&common,$&level_dh,$&level_dl,$&level_valid,$&ripple" >> conversions.csv
  let index = index + 1
end

* Active VDD power over eight periods of conversions
let power_start = p_tk + p_period
let power_stop = p_tk + 9 * p_period
meas tran idd_avg avg i(vvdd) from=$&power_start to=$&power_stop
let power_uw = -idd_avg * p_vdd * 1e6
print power_uw
.endc

.end
