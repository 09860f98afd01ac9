* =============================================================================
* stability.sp    Core stability, 40 ns amplify after a full-scale step
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/core.spice
.include ../spice/ringamp.spice
.include ../spice/dzbias.spice
.include ../spice/cmfb.spice
.include ../spice/bootgate.spice
.include ../spice/mdac.spice
.include ../spice/subdac.spice
.include ../spice/refcap.spice
.include nextstage.inc

.param vdd=1.2
.param vcm=0.6 vrefp=0.85 vrefm=0.35

* -----------------------------------------------------------------------------
* Supply, references and input
* -----------------------------------------------------------------------------
VSUP   vdd_s   0       {vdd}
RSUP   vdd_s   vdd     0.5

VREFP  vrefp_s 0       {vrefp}
RREFP  vrefp_s vrefp_l 10
LREFP  vrefp_l vrefp   1n
VREFM  vrefm_s 0       {vrefm}
RREFM  vrefm_s vrefm_l 10
LREFM  vrefm_l vrefm   1n
VVCM   vcm_s   0       {vcm}
RVCM   vcm_s   vcm_l   10
LVCM   vcm_l   vcm     1n

* +0.475 V differential with D = +1, a residue of +0.45 V
VINP   vinp_s  0       {vcm+0.2375}
RINP   vinp_s  vinp    50
VINM   vinm_s  0       {vcm-0.2375}
RINM   vinm_s  vinm    50

* -----------------------------------------------------------------------------
* Enables, decisions and phases; 50 ohm, 100 ps edges
* -----------------------------------------------------------------------------
* Wake-up, one tracking phase, the sampling instant at 25 ns, then PA held
* high for 40 ns from 27 ns.
VBIAS  bias_s  0 pwl(0 0 0.2n 0 0.3n {vdd})
RBIAS  bias_s  bias_en 50
VPRE   pre_s   0 pwl(0 0 0.2n 0 0.3n {vdd} 12.45n {vdd} 12.55n 0)
RPRE   pre_s   pre     50
VREN   ren_s   0 pwl(0 0 12.45n 0 12.55n {vdd})
RREN   ren_s   ring_en 50
VDH    dh_s    0 pwl(0 0 25.5n 0 25.6n {vdd})
RDH    dh_s    dh      50
VDL    dl_s    0 pwl(0 {vdd})
RDL    dl_s    dl      50

VPSE   pse_s   0 pwl(0 0 13.3n 0 13.4n {vdd} 24.95n {vdd} 25.05n 0)
RPSE   pse_s   pse     50
VPSEB  pseb_s  0 pwl(0 {vdd} 13.3n {vdd} 13.4n 0 24.95n 0 25.05n {vdd})
RPSEB  pseb_s  pseb    50
VPS    ps_s    0 pwl(0 0 13.3n 0 13.4n {vdd} 25.25n {vdd} 25.35n 0)
RPS    ps_s    ps      50
VPSB   psb_s   0 pwl(0 {vdd} 13.3n {vdd} 13.4n 0 25.25n 0 25.35n {vdd})
RPSB   psb_s   psb     50
VPA    pa_s    0 pwl(0 0 26.95n 0 27.05n {vdd})
RPA    pa_s    pa      50
VPAB   pab_s   0 pwl(0 {vdd} 26.95n {vdd} 27.05n 0)
RPAB   pab_s   pab     50

* -----------------------------------------------------------------------------
* Network under test
* -----------------------------------------------------------------------------
XMDAC  vinp vinm sump summ outp outm csap csbp csam csbm vrefm ps psb pse pseb pa pab vdd 0 mdac
XDAC   csap csbp csam csbm dh dl pa pab vrefp vrefm vdd 0 subdac
XREF   vrefp vrefm vcm 0 refcap
XCORE  sump summ outp outm vcm ps psb pa pab ring_en bias_en pre vdd 0 core
XNEXT  outp outm pa pa vrefm vdd 0 nextstage

.control
set num_threads=1
save v(outp) v(outm)
* The powered-down network has no operating point that ngspice finds at ss_cold,
* so every node starts at 0 V as the supplies come up, the enables still low.
tran 20p 67n 0 100p uic
let vd = v(outp) - v(outm)
let vc = (v(outp) + v(outm)) / 2
meas tran dm_pp pp vd from=57n to=67n
meas tran cm_pp pp vc from=57n to=67n
let dm_ripple_mv = dm_pp * 1000
let cm_ripple_mv = cm_pp * 1000
print dm_ripple_mv cm_ripple_mv
.endc

.end
