* =============================================================================
* startup.sp    Start-up with every inner node at one rail
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=1.2 vddd=1.2 fclk=40e6 init=0
.param ripple=0 ripple_delay=0
.include stage.inc

* Every inner node of the stage at 0 (init = 0) or VDD (init = 1)
.include ../build/startup/ic.inc

.param period={1/fclk} first_edge=5n
.param ten={first_edge+period+0.3n}
.param conversions=8

* -----------------------------------------------------------------------------
* Clock, 50 ohm, 100 ps edges
* -----------------------------------------------------------------------------
VCLK clk_src 0 pulse(0 {vdd} {first_edge-50p} 100p 100p {period/2-100p} {period})
RCLK clk_src clk 50

* -----------------------------------------------------------------------------
* Reset released, then EN just after a rising edge
* -----------------------------------------------------------------------------
VRST rst_src 0 pwl(0 0 {first_edge/2} 0 {first_edge/2+200p} {vddd})
RRST rst_src rst_n 200
VEN  en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vddd})
REN  en_src en 200

* -----------------------------------------------------------------------------
* Inputs at +0.30 V differential, 50 ohm each
* -----------------------------------------------------------------------------
VINP inp_src 0 {vcm+0.15}
VINM inm_src 0 {vcm-0.15}
RINP inp_src vinp 50
RINM inm_src vinm 50

.csparam p_half={vdd/2}
.csparam p_period={period}
.csparam p_ten={ten}
.csparam p_conversions={conversions}
.csparam p_stop={first_edge+(conversions+3)*period}

.control
set num_threads=1
save v(outp) v(outm) v(sample_next)
* No operating point is solved: the inner nodes start exactly at their rail
* and the supplies come up through their source resistance.
tran 20p $&p_stop 0 100p uic
let vdiff = v(outp) - v(outm)

* Settled value from the last conversion
meas tran t_last when v(sample_next)=$&p_half fall=$&p_conversions
meas tran settled find vdiff at=$&t_last

* Walk back to the first residue from which every one is within 4 mV
let first_good = p_conversions
let index = p_conversions
while index >= 1
  meas tran t_read when v(sample_next)=$&p_half fall=$&index
  meas tran residue find vdiff at=$&t_read
  if abs(residue - settled) > 4m
    break
  end
  let first_good = index
  let t_first = t_read
  let index = index - 1
end
let periods = (t_first - p_ten) / p_period
print periods
.endc

.end
