* KEDRING core in a stand-in flip-around network, nine conversions
* =============================================================================
* core_loop.sp    Closed-loop core bench, nine inputs
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/ringamp.spice
.include ../spice/dzbias.spice
.include ../spice/cmfb.spice
.include ../spice/core.spice

.param vdd=1.2
.param vboost={vdd+0.7}
.option method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Supply and references
* -----------------------------------------------------------------------------
VSUP   vdd_s   0       {vdd}
RSUP   vdd_s   vdd     0.5

VREFP  vrefp_s 0       0.85
RREFP  vrefp_s vrefp_l 10
LREFP  vrefp_l vrefp   1n
XDREFP vrefp   0       cap_cmim w=81.6u l=81.6u
VREFM  vrefm_s 0       0.35
RREFM  vrefm_s vrefm_l 10
LREFM  vrefm_l vrefm   1n
XDREFM vrefm   0       cap_cmim w=81.6u l=81.6u
VVCM   vcm_s   0       0.6
RVCM   vcm_s   vcm_l   10
LVCM   vcm_l   vcm     1n
XDVCM  vcm     0       cap_cmim w=81.6u l=81.6u

* -----------------------------------------------------------------------------
* Inputs and sub-DAC selects
* -----------------------------------------------------------------------------
* Conversion k samples at k x 25 ns. Its input is set 10 ns into the tracking
* phase before, and its decisions gate the stand-in sub-DAC switches while PA
* is high. Order: +0.475 -0.30 +0.175 -0.475 +0.075 0 -0.175 +0.30 -0.075 V.
VINP   vinp_s 0 pwl(
+ 0 0.8375 40.00n 0.8375 40.10n 0.4500 65.00n 0.4500 65.10n 0.6875 90.00n 0.6875
+ 90.10n 0.3625 115.00n 0.3625 115.10n 0.6375 140.00n 0.6375 140.10n 0.6000 165.00n 0.6000
+ 165.10n 0.5125 190.00n 0.5125 190.10n 0.7500 215.00n 0.7500 215.10n 0.5625)
RINP   vinp_s vinp 50
VINM   vinm_s 0 pwl(
+ 0 0.3625 40.00n 0.3625 40.10n 0.7500 65.00n 0.7500 65.10n 0.5125 90.00n 0.5125
+ 90.10n 0.8375 115.00n 0.8375 115.10n 0.5625 140.00n 0.5625 140.10n 0.6000 165.00n 0.6000
+ 165.10n 0.6875 190.00n 0.6875 190.10n 0.4500 215.00n 0.4500 215.10n 0.6375)
RINM   vinm_s vinm 50
VGAH   gah_s 0 pwl(
+ 0 0 26.95n 0 27.05n {vboost} 37.80n {vboost} 37.90n 0 51.95n 0
+ 52.05n 0 62.80n 0 62.90n 0 76.95n 0 77.05n {vboost} 87.80n {vboost}
+ 87.90n 0 101.95n 0 102.05n 0 112.80n 0 112.90n 0 126.95n 0
+ 127.05n 0 137.80n 0 137.90n 0 151.95n 0 152.05n 0 162.80n 0
+ 162.90n 0 176.95n 0 177.05n 0 187.80n 0 187.90n 0 201.95n 0
+ 202.05n {vboost} 212.80n {vboost} 212.90n 0 226.95n 0 227.05n 0 237.80n 0
+ 237.90n 0)
RGAH   gah_s gah 50
VGAL   gal_s 0 pwl(
+ 0 0 26.95n 0 27.05n 0 37.80n 0 37.90n 0 51.95n 0
+ 52.05n {vboost} 62.80n {vboost} 62.90n 0 76.95n 0 77.05n 0 87.80n 0
+ 87.90n 0 101.95n 0 102.05n {vboost} 112.80n {vboost} 112.90n 0 126.95n 0
+ 127.05n {vboost} 137.80n {vboost} 137.90n 0 151.95n 0 152.05n {vboost} 162.80n {vboost}
+ 162.90n 0 176.95n 0 177.05n {vboost} 187.80n {vboost} 187.90n 0 201.95n 0
+ 202.05n 0 212.80n 0 212.90n 0 226.95n 0 227.05n {vboost} 237.80n {vboost}
+ 237.90n 0)
RGAL   gal_s gal 50
VGBH   gbh_s 0 pwl(
+ 0 0 26.95n 0 27.05n {vboost} 37.80n {vboost} 37.90n 0 51.95n 0
+ 52.05n 0 62.80n 0 62.90n 0 76.95n 0 77.05n {vboost} 87.80n {vboost}
+ 87.90n 0 101.95n 0 102.05n 0 112.80n 0 112.90n 0 126.95n 0
+ 127.05n {vboost} 137.80n {vboost} 137.90n 0 151.95n 0 152.05n {vboost} 162.80n {vboost}
+ 162.90n 0 176.95n 0 177.05n 0 187.80n 0 187.90n 0 201.95n 0
+ 202.05n {vboost} 212.80n {vboost} 212.90n 0 226.95n 0 227.05n {vboost} 237.80n {vboost}
+ 237.90n 0)
RGBH   gbh_s gbh 50
VGBL   gbl_s 0 pwl(
+ 0 0 26.95n 0 27.05n 0 37.80n 0 37.90n 0 51.95n 0
+ 52.05n {vboost} 62.80n {vboost} 62.90n 0 76.95n 0 77.05n 0 87.80n 0
+ 87.90n 0 101.95n 0 102.05n {vboost} 112.80n {vboost} 112.90n 0 126.95n 0
+ 127.05n 0 137.80n 0 137.90n 0 151.95n 0 152.05n 0 162.80n 0
+ 162.90n 0 176.95n 0 177.05n {vboost} 187.80n {vboost} 187.90n 0 201.95n 0
+ 202.05n 0 212.80n 0 212.90n 0 226.95n 0 227.05n 0 237.80n 0
+ 237.90n 0)
RGBL   gbl_s gbl 50

* -----------------------------------------------------------------------------
* Enables and phases
* -----------------------------------------------------------------------------
* The boosted copies drive the stand-in switches only, as the bootstrapped
* switches of the real network would.
VBIAS  bias_s  0 pwl(0 0 0.2n 0 0.3n {vdd})
RBIAS  bias_s  bias_en 50
VPRE   pre_s   0 pwl(0 0 0.2n 0 0.3n {vdd} 12.45n {vdd} 12.55n 0)
RPRE   pre_s   pre     50
VREN   ren_s   0 pwl(0 0 12.45n 0 12.55n {vdd})
RREN   ren_s   ring_en 50

VPSE   pse_s   0 pulse(0 {vdd} 13.3n 0.1n 0.1n 11.6n 25n)
RPSE   pse_s   pse     50
VPS    ps_s    0 pulse(0 {vdd} 13.3n 0.1n 0.1n 11.9n 25n)
RPS    ps_s    ps      50
VPSB   psb_s   0 pulse({vdd} 0 13.3n 0.1n 0.1n 11.9n 25n)
RPSB   psb_s   psb     50
VPSX   psx_s   0 pulse(0 {vboost} 13.3n 0.1n 0.1n 11.9n 25n)
RPSX   psx_s   psx     50
VPA    pa_s    0 pulse(0 {vdd} 26.95n 0.1n 0.1n 10.75n 25n)
RPA    pa_s    pa      50
VPAB   pab_s   0 pulse({vdd} 0 26.95n 0.1n 0.1n 10.75n 25n)
RPAB   pab_s   pab     50
VPAX   pax_s   0 pulse(0 {vboost} 26.95n 0.1n 0.1n 10.75n 25n)
RPAX   pax_s   pax     50
VSN    sn_s    0 pulse(0 {vdd} 26.95n 0.1n 0.1n 10.45n 25n)
RSN    sn_s    sn      50
VSNLX  snlx_s  0 pulse(0 {vboost} 26.95n 0.1n 0.1n 10.75n 25n)
RSNLX  snlx_s  snlx    50

* -----------------------------------------------------------------------------
* Stand-in flip-around network, side P
* -----------------------------------------------------------------------------
* Cs and Cf are built from equal 125 fF units, as in the MDAC, because a single
* 250 fF Cf has less edge capacitance per area and leaves a 0.4% gain error.
XCSAP  sump    csap    cap_cmim w=9.08u l=9.08u
XCSBP  sump    csbp    cap_cmim w=9.08u l=9.08u
XCF1P  sump    cfbp    cap_cmim w=9.08u l=9.08u
XCF2P  sump    cfbp    cap_cmim w=9.08u l=9.08u
XMSAP  csap    psx     vinp  0 sg13_lv_nmos w=4u l=0.13u
XMSBP  csbp    psx     vinp  0 sg13_lv_nmos w=4u l=0.13u
XMSFP  cfbp    psx     vinp  0 sg13_lv_nmos w=4u l=0.13u
XMTOPP sump    pse     vrefm 0 sg13_lv_nmos w=4u l=0.13u
XMFLP  cfbp    pax     outp  0 sg13_lv_nmos w=8u l=0.13u
XMAHP  csap    gah     vrefp 0 sg13_lv_nmos w=4u l=0.13u
XMALP  csap    gal     vrefm 0 sg13_lv_nmos w=4u l=0.13u
XMBHP  csbp    gbh     vrefp 0 sg13_lv_nmos w=4u l=0.13u
XMBLP  csbp    gbl     vrefm 0 sg13_lv_nmos w=4u l=0.13u
XCWSP  sump    0       cparasitic c=5f
XCWOP  outp    0       cparasitic c=10f
XMNXP  outp    snlx    nxbp  0 sg13_lv_nmos w=8u l=0.13u
XCNXP  nxtp    nxbp    cap_cmim w=12.91u l=12.91u
XMNTP  nxtp    sn      vrefm 0 sg13_lv_nmos w=4u l=0.13u

* -----------------------------------------------------------------------------
* Stand-in flip-around network, side M
* -----------------------------------------------------------------------------
XCSAM  summ    csam    cap_cmim w=9.08u l=9.08u
XCSBM  summ    csbm    cap_cmim w=9.08u l=9.08u
XCF1M  summ    cfbm    cap_cmim w=9.08u l=9.08u
XCF2M  summ    cfbm    cap_cmim w=9.08u l=9.08u
XMSAM  csam    psx     vinm  0 sg13_lv_nmos w=4u l=0.13u
XMSBM  csbm    psx     vinm  0 sg13_lv_nmos w=4u l=0.13u
XMSFM  cfbm    psx     vinm  0 sg13_lv_nmos w=4u l=0.13u
XMTOPM summ    pse     vrefm 0 sg13_lv_nmos w=4u l=0.13u
XMFLM  cfbm    pax     outm  0 sg13_lv_nmos w=8u l=0.13u
XMAHM  csam    gal     vrefp 0 sg13_lv_nmos w=4u l=0.13u
XMALM  csam    gah     vrefm 0 sg13_lv_nmos w=4u l=0.13u
XMBHM  csbm    gbl     vrefp 0 sg13_lv_nmos w=4u l=0.13u
XMBLM  csbm    gbh     vrefm 0 sg13_lv_nmos w=4u l=0.13u
XCWSM  summ    0       cparasitic c=5f
XCWOM  outm    0       cparasitic c=10f
XMNXM  outm    snlx    nxbm  0 sg13_lv_nmos w=8u l=0.13u
XCNXM  nxtm    nxbm    cap_cmim w=12.91u l=12.91u
XMNTM  nxtm    sn      vrefm 0 sg13_lv_nmos w=4u l=0.13u

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
XCORE  sump summ outp outm vcm ps psb pa pab ring_en bias_en pre vdd 0 core

.control
set num_threads=1
save v(outp) v(outm) i(vsup)
tran 5p 238n
let vd = v(outp) - v(outm)
let vc = (v(outp) + v(outm))/2
compose ideal values 0.45 (-0.1) (-0.15) (-0.45) 0.15 0.0 0.15 0.1 (-0.15)
let err = vector(9)
let settle = vector(9)
let ripple = vector(9)
let cmerr = vector(9)

* per conversion: residue at the end of amplify, 0.5 mV settling, ripple
let k = 0
while k lt 9
  let t0 = (k + 1)*25e-9
  let tend = t0 + 12.5e-9
  let tlast = t0 + 10.5e-9
  let tfirst = t0 + 2.2e-9
  meas tran vdend find vd at=$&tend
  meas tran vcend find vc at=$&tend
  let target = ideal[$&k]
  let e = (vdend - target)*1000
  let c = (vcend - 0.6)*1000
  let window = (time ge tlast) and (time le tend)
  let r = (vecmax(vd*window - 10*(1-window)) - vecmin(vd*window + 10*(1-window)))*1000
  let away = abs(vd - vdend)
  let tout = tfirst
  meas tran tout when away=0.5m fall=last from=$&tfirst to=$&tend
  let ts = (tout - t0)*1e9
  let err[$&k] = e
  let cmerr[$&k] = c
  let ripple[$&k] = r
  let settle[$&k] = ts
  echo conversion $&k residue $&target error_mv $&e cm_mv $&c settle_ns $&ts ripple_mv $&r
  let k = k + 1
end

* summary over the nine conversions
let offset_mv = mean(err)
let error_mv = vecmax(abs(err - offset_mv))
let cm_error_mv = vecmax(abs(cmerr))
let settle_ns = vecmax(settle)
let ripple_mv = vecmax(ripple)
let isup = -i(vsup)
meas tran idd_avg avg isup from=37.5n to=237.5n
let idd_ua = idd_avg*1e6
print offset_mv error_mv cm_error_mv settle_ns ripple_mv idd_ua
.endc

.end
