* =============================================================================
* stage.sp    Whole stage from power-down, nine inputs and range ends
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=1.2 vddd=1.2 fclk=40e6
.param ripple=0 ripple_delay=0
.include stage.inc

.include conversions.inc

.control
set num_threads=1
save v(outp) v(outm) v(sample_next) v(sample_next_l) v(dh) v(dl) v(valid) i(vvdd)
* The powered-down stage has no operating point that ngspice finds at ss_cold,
* so every node starts at 0 V as the supplies come up, EN still low.
tran 20p $&p_stop 0 100p uic

let vins = vector(12)
let vins[0] = p_v1
let vins[1] = p_v2
let vins[2] = p_v3
let vins[3] = p_v4
let vins[4] = p_v5
let vins[5] = p_v6
let vins[6] = p_v7
let vins[7] = p_v8
let vins[8] = p_v9
let vins[9] = p_v10
let vins[10] = p_v11
let vins[11] = p_v12
let vdiff = v(outp) - v(outm)
let vcom = (v(outp) + v(outm)) / 2

* VALID must stay low until the first sampling instant
let early_end = p_tk + p_period - 0.5n
meas tran valid_early max v(valid) from=0 to=$&early_end
echo "vdd,vddd,valid_early" > wake.csv
echo "$&p_vdd,$&p_vddd,$&valid_early" >> wake.csv

* Residue at each fall of SAMPLE_NEXT, and the lag of SAMPLE_NEXT_L behind it
echo "run,index,vin,vref,vcm,residue,cm,dh,dl,valid,ripple" > conversions.csv
let lags = vector(12)
let index = 1
while index <= 12
  meas tran t_read when v(sample_next)=$&p_half fall=$&index
  let t_late = -1
  meas tran t_late when v(sample_next_l)=$&p_half fall=1 td=$&t_read
  let lags[index - 1] = (t_late - t_read) * 1e9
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
* A missed edge leaves t_late at -1 s and shows as a lag far below zero
let sample_next_l_lag_min_ns = vecmin(lags)
let sample_next_l_lag_max_ns = vecmax(lags)
print sample_next_l_lag_min_ns sample_next_l_lag_max_ns

* Active VDD power over eight periods of conversions
let power_start = p_tk + p_period
let power_stop = p_tk + 9 * p_period
meas tran idd_avg avg i(vvdd) from=$&power_start to=$&power_stop
let power_uw = -idd_avg * p_vdd * 1e6
print power_uw
.endc

.end
