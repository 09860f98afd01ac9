KEDRING sampling network block bench
* =============================================================================
* sampling.sp    Sampling network block bench
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.include ../spice/bootgate.spice
.include ../spice/mdac.spice
.include ../spice/subdac.spice
.include ../spice/refcap.spice

.param vdd=1.2
.csparam vddc={vdd}

* Trapezoidal integration leaves about 0.1 mV of numerical noise on the
* floating summing nodes, so gear is set here for runs by hand as well.
.option method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Supply, references and common mode
* -----------------------------------------------------------------------------
VDD    vdd_src   0         {vdd}
RVDD   vdd_src   vdd       0.5

VREFP  vrefp_src 0         0.85
RREFP  vrefp_src vrefp_l   10
LREFP  vrefp_l   vrefp     1n
VREFM  vrefm_src 0         0.35
RREFM  vrefm_src vrefm_l   10
LREFM  vrefm_l   vrefm     1n
VCM    vcm_src   0         0.6
RCM    vcm_src   vcm_l     10
LCM    vcm_l     vcm       1n

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------
* Parked low until the first tracking edge at 88.3 ns. PSE falls through half
* swing at 100 ns + n x 25 ns, the sampling instants.
VPSE   pse_src   0  pulse(0 {vdd} 88.25n  100p 100p 11.6n 25n)
VPSEB  pseb_src  0  pulse({vdd} 0 88.25n  100p 100p 11.6n 25n)
VPS    ps_src    0  pulse(0 {vdd} 88.25n  100p 100p 11.9n 25n)
VPSB   psb_src   0  pulse({vdd} 0 88.25n  100p 100p 11.9n 25n)
VPA    pa_src    0  pulse(0 {vdd} 101.95n 100p 100p 10.7n 25n)
VPAB   pab_src   0  pulse({vdd} 0 101.95n 100p 100p 10.7n 25n)
RPSE   pse_src   pse   50
RPSEB  pseb_src  pseb  50
RPS    ps_src    ps    50
RPSB   psb_src   psb   50
RPA    pa_src    pa    50
RPAB   pab_src   pab   50

* D = 0 in every conversion
VDH    dh_src    0  0
VDL    dl_src    0  {vdd}
RDH    dh_src    dh    50
RDL    dl_src    dl    50

* -----------------------------------------------------------------------------
* Input
* -----------------------------------------------------------------------------
* Five DC conversions (+0.45, -0.45, +0.225, -0.225 and 0 V differential),
* then 40 conversions of a 19 MHz tone at -1 dBFS, 19 cycles in 40 samples.
VINC   vin_cm    0        0.6
VDCP   vin_dcp   vin_cm   pwl(0 0 85n 0 85.1n 0.225 105n 0.225 105.1n -0.225 130n -0.225
+                             130.1n 0.1125 155n 0.1125 155.1n -0.1125 180n -0.1125 180.1n 0)
VDCM   vin_dcm   vin_cm   pwl(0 0 85n 0 85.1n -0.225 105n -0.225 105.1n 0.225 130n 0.225
+                             130.1n -0.1125 155n -0.1125 155.1n 0.1125 180n 0.1125 180.1n 0)
VTONEP vinp_src  vin_dcp  sin(0  0.22275 19e6 205n)
VTONEM vinm_src  vin_dcm  sin(0 -0.22275 19e6 205n)
RINP   vinp_src  vinp     50
RINM   vinm_src  vinm     50

* -----------------------------------------------------------------------------
* Readout
* -----------------------------------------------------------------------------
* Cf is flipped onto a stiff source at VCM in place of the ringamp, so the held
* charge appears as the summing-node voltage. A 0.1 V step on each output in
* every conversion gives the summing-node gain, and a 1 V step on an ideal
* 10 fF capacitor in conversion 4 gives its absolute capacitance. CRING
* stands for the ringamp input at the low end of its range.
VOUTP  outp_src  vcm_src  pulse(0  0.1 105.05n 100p 100p 14.8n 25n)
VOUTM  outm_src  vcm_src  pulse(0 -0.1 105.05n 100p 100p 14.8n 25n)
ROUTP  outp_src  outp     50
ROUTM  outm_src  outm     50

VINJ   inj_src   0        pwl(0 0 209.05n 0 209.15n 1 215n 1 215.1n 0)
CINJP  sump      inj_src  10f
CINJM  summ      inj_src  10f
CRINGP sump      0        40f
CRINGM summ      0        40f

* Small-signal probes for the on-resistance of the plain switches, idle in
* the transient
IACT   sump      0        dc 0 ac 1
IACA   csap      0        dc 0 ac 1
IACB   csbp      0        dc 0 ac 1

* -----------------------------------------------------------------------------
* Front end under test
* -----------------------------------------------------------------------------
XMDAC  vinp vinm sump summ outp outm csap csbp csam csbm vrefm ps psb pse pseb pa pab vdd 0 mdac
XDAC   csap csbp csam csbm dh dl pa pab vrefp vrefm vdd 0 subdac
XREF   vrefp vrefm vcm 0 refcap

* -----------------------------------------------------------------------------
* Bootstrapped unit copy
* -----------------------------------------------------------------------------
* Runs while the front end is parked, from its own supply. The level steps
* through 0.35, 0.6 and 0.85 V and the switch carries about 50 uA into a load
* 50 mV below it.
VDDT   vddt      0    {vdd}
VTON   ton       0    pwl(0 0 5n 0 5.1n {vdd} 85n {vdd} 85.1n 0)
VTONB  tonb      0    pwl(0 {vdd} 5n {vdd} 5.1n 0 85n 0 85.1n {vdd})
VLEV   lev       0    pwl(0 0.35 30n 0.35 30.1n 0.6 55n 0.6 55.1n 0.85)
VDROP  low       lev  -0.05
XUNIT  lev gate ton tonb vddt 0 bootgate
XMUNIT lev gate unit 0 sg13_lv_nmos w=10u l=0.13u
RUNIT  unit      low  1k

.save v(sump) v(summ) v(csap) v(csbp) v(csam) v(csbm) v(vrefp) v(vrefm)
.save i(vdd) i(vpse) i(vpseb) i(vps) i(vpsb) i(vpa) i(vpab) i(voutp)
.save v(unit) v(gate)

.control
set num_threads=1
tran 100p 1213n

* -----------------------------------------------------------------------------
* Charge integrals, then a uniform 100 ps grid
* -----------------------------------------------------------------------------
let charge_vdd   = integ(i(vdd))
let charge_outp  = integ(-i(voutp))
let charge_phase = integ(-i(vpse)*pos(-i(vpse)) - i(vpseb)*pos(-i(vpseb)) - i(vps)*pos(-i(vps)) - i(vpsb)*pos(-i(vpsb)) - i(vpa)*pos(-i(vpa)) - i(vpab)*pos(-i(vpab)))
linearize
let grid = 100p
let held = v(sump) - v(summ)

* -----------------------------------------------------------------------------
* Bootstrapped unit at 0.35, 0.6 and 0.85 V
* -----------------------------------------------------------------------------
* The Cf input and flip-around switches are two units in parallel.
let from = floor(20n/grid + 0.5)
let to   = floor(28n/grid + 0.5)
let level_b = mean(v(unit)[from,to])
let ron_input_035 = (0.35 - level_b)/((level_b - 0.30)/1k)
let vgs_boot_035  = mean(v(gate)[from,to]) - 0.35

let from = floor(45n/grid + 0.5)
let to   = floor(53n/grid + 0.5)
let level_b = mean(v(unit)[from,to])
let ron_input_060 = (0.60 - level_b)/((level_b - 0.55)/1k)
let vgs_boot_060  = mean(v(gate)[from,to]) - 0.60

let from = floor(70n/grid + 0.5)
let to   = floor(78n/grid + 0.5)
let level_b = mean(v(unit)[from,to])
let ron_input_085 = (0.85 - level_b)/((level_b - 0.80)/1k)
let vgs_boot_085  = mean(v(gate)[from,to]) - 0.85

let ron_flip_035 = ron_input_035/2
let ron_flip_060 = ron_input_060/2
let ron_flip_085 = ron_input_085/2
print ron_input_035 ron_input_060 ron_input_085
print ron_flip_035 ron_flip_060 ron_flip_085
print vgs_boot_035 vgs_boot_060 vgs_boot_085

* -----------------------------------------------------------------------------
* Held value of each conversion
* -----------------------------------------------------------------------------
* The output step of the same conversion gives the summing-node gain
* Ctotal/(Ctotal + Cp), taking Cf as exactly half of Ctotal, and the held
* differential input is then -held/gain. The step is read within 1 ns,
* because the floating summing nodes drift by a few uV/ns at ff_hot.
let estimate  = vector(45)
let reference = vector(45)
let gain      = vector(45)
let top_step  = vector(45)
let kick      = vector(45)
let n = 0
repeat 45
  let sample = 100n + n*25n
  let first  = floor((sample + 0.2n)/grid + 0.5)
  let last   = floor((sample - 0.5n)/grid + 0.5)
  let top_step[n]  = (v(sump)[first] + v(summ)[first])/2 - v(vrefm)[last]
  let first  = floor((sample + 1.9n)/grid + 0.5)
  let last   = floor((sample + 4.5n)/grid + 0.5)
  let kick[n]      = charge_outp[last] - charge_outp[first]
  let first  = floor((sample + 4.9n)/grid - 0.5)
  let last   = first + 2
  let before = mean(held[first,last])
  let first  = floor((sample + 6n)/grid - 0.5)
  let last   = first + 2
  let after  = mean(held[first,last])
  let gain[n]      = (after - before)/0.1
  let estimate[n]  = -before/gain[n]
  let reference[n] = 0.4455*sin(2*pi*19e6*(sample - 205n))*(sample gt 205n)
  let n = n + 1
end
let reference[0] =  0.45
let reference[1] = -0.45
let reference[2] =  0.225
let reference[3] = -0.225
let reference[4] =  0
let error = estimate - reference

* common-mode step on the summing nodes as PSE opens, before PS does
let top_step_mv = 1e3*mean(top_step)
print top_step_mv

* charge that OUTP delivers when the flip-around switches close
let flip_kick_fc = 1e15*mean(kick[5,44])
print flip_kick_fc

* -----------------------------------------------------------------------------
* Charge injection
* -----------------------------------------------------------------------------
* DC conversions, output-referred (twice the held error), common offset removed
let dc_error = error[0,4]
let inj_mv = 2e3*vecmax(abs(dc_error - mean(dc_error)))
print inj_mv

* -----------------------------------------------------------------------------
* Tracking
* -----------------------------------------------------------------------------
* The tone is coherent, so its projections on sine and cosine are the gain and
* delay errors, and what is left over is the distortion.
let tone_error = error[5,44]
let phase      = 2*pi*19e6*(20n + 25n*vector(40))
let in_phase   = 2*mean(tone_error*sin(phase))
let quadrature = 2*mean(tone_error*cos(phase))
let rest = tone_error - mean(tone_error) - in_phase*sin(phase) - quadrature*cos(phase)
let track_raw_uv_rms = 1e6*sqrt(mean(tone_error*tone_error))
let track_err_uv_rms = 1e6*sqrt(mean(rest*rest))
let track_delay_ps   = -1e12*quadrature/(0.4455*2*pi*19e6)
let track_gain_pct   = 100*in_phase/0.4455
print track_raw_uv_rms track_err_uv_rms track_delay_ps track_gain_pct

* -----------------------------------------------------------------------------
* Sub-DAC settling and reference kick
* -----------------------------------------------------------------------------
* Each Cs plate 2 ns after PA rises, against its value 2.9 ns after, in the
* two full-scale conversions
let settle = vector(8)
let n = 0
repeat 2
  let early = floor((100n + n*25n + 4n)/grid + 0.5)
  let late  = floor((100n + n*25n + 4.9n)/grid + 0.5)
  let settle[4*n]     = abs(v(csap)[early] - v(csap)[late])
  let settle[4*n + 1] = abs(v(csbp)[early] - v(csbp)[late])
  let settle[4*n + 2] = abs(v(csam)[early] - v(csam)[late])
  let settle[4*n + 3] = abs(v(csbm)[early] - v(csbm)[late])
  let n = n + 1
end
let dac_settle_uv = 1e6*vecmax(settle)
let from = floor(300n/grid + 0.5)
let to   = floor(1200n/grid + 0.5)
let ref_error = vector(2)
let ref_error[0] = vecmax(abs(v(vrefp)[from,to] - 0.85))
let ref_error[1] = vecmax(abs(v(vrefm)[from,to] - 0.35))
let ref_kick_mv = 1e3*vecmax(ref_error)
print dac_settle_uv ref_kick_mv

* -----------------------------------------------------------------------------
* Summing-node capacitance
* -----------------------------------------------------------------------------
* The MDAC's own share, without the ringamp stand-in and the 10 fF probe
let first  = floor(208.9n/grid - 0.5)
let last   = first + 2
let before = mean(v(sump)[first,last])
let first  = floor(210n/grid - 0.5)
let last   = first + 2
let after  = mean(v(sump)[first,last])
let total_p  = 10f/(after - before)
let csum_par_ff = 1e15*(total_p*(1 - gain[4]) - 50f)
print csum_par_ff

* -----------------------------------------------------------------------------
* Supply and phase-line power, power-down current
* -----------------------------------------------------------------------------
let from = floor(300n/grid + 0.5)
let to   = floor(1200n/grid + 0.5)
let idd_ua   = -1e6*(charge_vdd[to] - charge_vdd[from])/900n
let power_uw = idd_ua*$&vddc
let phase_uw = 1e6*$&vddc*(charge_phase[to] - charge_phase[from])/900n
let from = floor(20n/grid + 0.5)
let to   = floor(80n/grid + 0.5)
let idd_pd_na = -1e9*(charge_vdd[to] - charge_vdd[from])/60n
print idd_ua power_uw phase_uw idd_pd_na

* -----------------------------------------------------------------------------
* Plain switches, small-signal on-resistance
* -----------------------------------------------------------------------------
* Operating point with PSE and PA high and both references at the level. One
* probe is driven at a time, because a probe on a node whose switch is off
* would swamp the others through the capacitors.
alter vpse  dc = $&vddc
alter vpseb dc = 0
alter vpa   dc = $&vddc
alter vpab  dc = 0

* top-plate switch
alter iaca acmag = 0
alter iacb acmag = 0
alter vrefm dc = 0.35
ac lin 1 1 1
let ron_top_035 = mag(v(sump) - v(vrefm))
print ron_top_035
alter vrefm dc = 0.6
ac lin 1 1 1
let ron_top_060 = mag(v(sump) - v(vrefm))
print ron_top_060
alter vrefm dc = 0.85
ac lin 1 1 1
let ron_top_085 = mag(v(sump) - v(vrefm))
print ron_top_085

* sub-DAC down switch (CSAP, D = 0)
alter iact acmag = 0
alter iaca acmag = 1
alter vrefm dc = 0.35
ac lin 1 1 1
let ron_down_035 = mag(v(csap) - v(vrefm))
print ron_down_035
alter vrefm dc = 0.6
ac lin 1 1 1
let ron_down_060 = mag(v(csap) - v(vrefm))
print ron_down_060
alter vrefm dc = 0.85
ac lin 1 1 1
let ron_down_085 = mag(v(csap) - v(vrefm))
print ron_down_085

* sub-DAC up switch (CSBP, D = 0)
alter iaca acmag = 0
alter iacb acmag = 1
alter vrefm dc = 0.35
alter vrefp dc = 0.35
ac lin 1 1 1
let ron_up_035 = mag(v(csbp) - v(vrefp))
print ron_up_035
alter vrefp dc = 0.6
ac lin 1 1 1
let ron_up_060 = mag(v(csbp) - v(vrefp))
print ron_up_060
alter vrefp dc = 0.85
ac lin 1 1 1
let ron_up_085 = mag(v(csbp) - v(vrefp))
print ron_up_085
.endc
.end
