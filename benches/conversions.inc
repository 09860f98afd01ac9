* =============================================================================
* conversions.inc    Clock, enable and input stimulus of the stage
* =============================================================================
* The deck that includes this sets vdd, vddd and fclk, and includes stage.inc
* first. incm moves the input common mode away from VCM.

.param incm=0
.param period={1/fclk} first_edge=2.5n
.param tk={first_edge+period}
.param ten={first_edge+0.3n}
.param hold=4n ramp=0.5n
.param vin_cm={vcm+incm}

* Nine inputs, ordered for large steps, then the ends of the range with a
* full-scale reversal each way. The supply-ripple deck stops after the nine.
.param v1=0.075  v2=-0.475 v3=0.30  v4=-0.175 v5=0.475
.param v6=0      v7=-0.30  v8=0.175 v9=-0.075
.param v10=0.5   v11=-0.5  v12=0.5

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
.param t8={tk+7*period+hold} t9={tk+8*period+hold} t10={tk+9*period+hold}
.param t11={tk+10*period+hold} t12={tk+11*period+hold}
VINP inp_src 0 pwl(0 {vin_cm+v1/2}
+ {t2} {vin_cm+v1/2} {t2+ramp} {vin_cm+v2/2} {t3} {vin_cm+v2/2} {t3+ramp} {vin_cm+v3/2}
+ {t4} {vin_cm+v3/2} {t4+ramp} {vin_cm+v4/2} {t5} {vin_cm+v4/2} {t5+ramp} {vin_cm+v5/2}
+ {t6} {vin_cm+v5/2} {t6+ramp} {vin_cm+v6/2} {t7} {vin_cm+v6/2} {t7+ramp} {vin_cm+v7/2}
+ {t8} {vin_cm+v7/2} {t8+ramp} {vin_cm+v8/2} {t9} {vin_cm+v8/2} {t9+ramp} {vin_cm+v9/2}
+ {t10} {vin_cm+v9/2} {t10+ramp} {vin_cm+v10/2} {t11} {vin_cm+v10/2} {t11+ramp} {vin_cm+v11/2}
+ {t12} {vin_cm+v11/2} {t12+ramp} {vin_cm+v12/2})
VINM inm_src 0 pwl(0 {vin_cm-v1/2}
+ {t2} {vin_cm-v1/2} {t2+ramp} {vin_cm-v2/2} {t3} {vin_cm-v2/2} {t3+ramp} {vin_cm-v3/2}
+ {t4} {vin_cm-v3/2} {t4+ramp} {vin_cm-v4/2} {t5} {vin_cm-v4/2} {t5+ramp} {vin_cm-v5/2}
+ {t6} {vin_cm-v5/2} {t6+ramp} {vin_cm-v6/2} {t7} {vin_cm-v6/2} {t7+ramp} {vin_cm-v7/2}
+ {t8} {vin_cm-v7/2} {t8+ramp} {vin_cm-v8/2} {t9} {vin_cm-v8/2} {t9+ramp} {vin_cm-v9/2}
+ {t10} {vin_cm-v9/2} {t10+ramp} {vin_cm-v10/2} {t11} {vin_cm-v10/2} {t11+ramp} {vin_cm-v11/2}
+ {t12} {vin_cm-v11/2} {t12+ramp} {vin_cm-v12/2})
RINP inp_src vinp 50
RINM inm_src vinm 50

* -----------------------------------------------------------------------------
* Values for the control block
* -----------------------------------------------------------------------------
.csparam p_vdd={vdd}
.csparam p_vddd={vddd}
.csparam p_half={vdd/2}
.csparam p_vcm={vcm}
.csparam p_vref={vrefp-vrefm}
.csparam p_tk={tk}
.csparam p_period={period}
.csparam p_ripple_period={ripple_period}
.csparam p_stop_nine={tk+9.5*period+1n}
.csparam p_stop={tk+12.5*period+1n}
.csparam p_v1={v1}
.csparam p_v2={v2}
.csparam p_v3={v3}
.csparam p_v4={v4}
.csparam p_v5={v5}
.csparam p_v6={v6}
.csparam p_v7={v7}
.csparam p_v8={v8}
.csparam p_v9={v9}
.csparam p_v10={v10}
.csparam p_v11={v11}
.csparam p_v12={v12}
