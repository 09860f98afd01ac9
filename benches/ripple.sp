* =============================================================================
* ripple.sp    Stage under supply ripple, four ripple phases
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=1.2 vddd=1.2 fclk=40e6
* 40 mV pp square ripple at 83 MHz with 1 ns edges. The ripple advances by
* 0.15 of its half cycle each conversion, so each run puts every input at
* another phase. Four runs a quarter of a half cycle apart place an edge within
* 0.75 ns of every instant of the period for each of the nine inputs.
.param ripple=40m ripple_delay=0
.include stage.inc

.include conversions.inc

.control
set num_threads=1
save v(outp) v(outm) v(sample_next) v(dh) v(dl) v(valid)
echo "run,index,vin,vref,vcm,residue,cm,dh,dl,valid,ripple" > conversions.csv
let valid_worst = 0

let run = 1
while run <= 4
  let delay = (run - 1) * p_ripple_period / 8
  alterparam ripple_delay = $&delay
  reset
  * The powered-down stage has no operating point that ngspice finds at ss_cold,
  * so every node starts at 0 V as the supplies come up, EN still low.
  tran 20p $&p_stop_nine 0 100p uic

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

  let early_end = p_tk + p_period - 0.5n
  meas tran valid_early max v(valid) from=0 to=$&early_end
  if valid_early > valid_worst
    let valid_worst = valid_early
  end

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
    echo "$&run,$&index,$&vin,$&p_vref,$&p_vcm,$&residue,$&common,$&level_dh,$&level_dl,$&level_valid,$&ripple" >> conversions.csv
    let index = index + 1
  end
  let run = run + 1
end

echo "vdd,vddd,valid_early" > wake.csv
echo "$&p_vdd,$&p_vddd,$&valid_worst" >> wake.csv
.endc

.end
