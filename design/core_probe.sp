* =============================================================================
* core_probe.sp    Stage bench saving the core's inner nodes
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=1.2 vddd=1.2 fclk=40e6
.param ripple=0 ripple_delay=0
.include ../benches/stage.inc

.include ../benches/conversions.inc

.control
set num_threads=1
* stage outputs
save v(outp) v(outm) v(sample_next) v(dh) v(dl) v(valid)
* stage 1
save v(xdut.xcore.xring.tail) v(xdut.xcore.biasn) v(xdut.xcore.biasp) v(xdut.xcore.xring.a1p) v(xdut.xcore.xring.a1m) v(xdut.xcore.gp) v(xdut.xcore.gm) v(xdut.xcore.xring.hp) v(xdut.xcore.xring.hm)
* stage 2 and dead-zone gate
save v(xdut.xcore.xring.bpp) v(xdut.xcore.xring.bnp) v(xdut.xcore.xring.bpm) v(xdut.xcore.xring.bnm) v(xdut.xcore.xring.h2p) v(xdut.xcore.xring.h2m) v(xdut.xcore.dzn) v(xdut.xcore.dzp)
* summing nodes, PA and supply
save v(xdut.sump) v(xdut.summ) v(xdut.pa) v(vdd)
save i(vvdd)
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

* Residue at each fall of SAMPLE_NEXT
echo "run,index,vin,vref,vcm,residue,cm,dh,dl,valid,ripple" > conversions.csv
let index = 1
while index <= 12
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
* waveforms for inspection, not measured
write probe.raw v(outp) v(outm) v(sample_next) v(dh) v(dl) v(valid) v(xdut.xcore.xring.tail) v(xdut.xcore.biasn) v(xdut.xcore.biasp) v(xdut.xcore.xring.a1p) v(xdut.xcore.xring.a1m) v(xdut.xcore.gp) v(xdut.xcore.gm) v(xdut.xcore.xring.hp) v(xdut.xcore.xring.hm) v(xdut.xcore.xring.bpp) v(xdut.xcore.xring.bnp) v(xdut.xcore.xring.bpm) v(xdut.xcore.xring.bnm) v(xdut.xcore.xring.h2p) v(xdut.xcore.xring.h2m) v(xdut.sump) v(xdut.summ) v(xdut.xcore.dzn) v(xdut.xcore.dzp) v(xdut.pa) v(vdd)
.endc

.end
