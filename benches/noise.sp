KEDRING sampling network kT/C noise
* =============================================================================
* noise.sp    kT/C noise of the sampling network in tracking
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.include ../spice/bootgate.spice
.include ../spice/mdac.spice
.include ../spice/subdac.spice
.include ../spice/refcap.spice

.param vdd=1.2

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
* Phases held in tracking
* -----------------------------------------------------------------------------
VPS    ps_src    0  {vdd}
VPSB   psb_src   0  0
VPSE   pse_src   0  {vdd}
VPSEB  pseb_src  0  0
VPA    pa_src    0  0
VPAB   pab_src   0  {vdd}
RPS    ps_src    ps    50
RPSB   psb_src   psb   50
RPSE   pse_src   pse   50
RPSEB  pseb_src  pseb  50
RPA    pa_src    pa    50
RPAB   pab_src   pab   50

VDH    dh_src    0  0
VDL    dl_src    0  {vdd}
RDH    dh_src    dh    50
RDL    dl_src    dl    50

* -----------------------------------------------------------------------------
* Input and outputs
* -----------------------------------------------------------------------------
VIN    vin_src   vcm_src   dc 0 ac 1
RINP   vin_src   vinp      50
RINM   vcm_src   vinm      50

ROUTP  vcm_src   outp      50
ROUTM  vcm_src   outm      50

* ringamp input, low end of its range
CRINGP sump      0         40f
CRINGM summ      0         40f

* -----------------------------------------------------------------------------
* Network under test
* -----------------------------------------------------------------------------
XMDAC  vinp vinm sump summ outp outm csap csbp csam csbm vrefm ps psb pse pseb pa pab vdd 0 mdac
XDAC   csap csbp csam csbm dh dl pa pab vrefp vrefm vdd 0 subdac
XREF   vrefp vrefm vcm 0 refcap

* An operating point cannot build the boosted gate, so each side's input gate
* is tied 0.88 x VDD above its input, the level that the sampling bench
* measures. Tying it to the input rather than to ground keeps VGS constant in
* the small-signal analysis, as the bootstrap does.
VBGP   xmdac.ginp  vinp  {0.88*vdd}
VBGM   xmdac.ginm  vinm  {0.88*vdd}

* -----------------------------------------------------------------------------
* Held charge
* -----------------------------------------------------------------------------
* The charge frozen when PSE opens is Ctotal x (top plate - mean bottom
* plate), with the bottom plates weighted by their capacitors. Each sense node
* takes one side's top plate with weight 1/2 and the other side's bottom
* plates with weight 1/2, so V(hold_p, hold_m) is half the differential
* held voltage. The sense capacitors are 0.8 fF a node and the resistors are
* noiseless.
CSP1   hold_p    sump          0.4f
CSP2   hold_p    csam          0.1f
CSP3   hold_p    csbm          0.1f
CSP4   hold_p    xmdac.cfm     0.2f
RSP    hold_p    0             1e12 noisy=0
CSM1   hold_m    summ          0.4f
CSM2   hold_m    csap          0.1f
CSM3   hold_m    csbp          0.1f
CSM4   hold_m    xmdac.cfp     0.2f
RSM    hold_m    0             1e12 noisy=0

* -----------------------------------------------------------------------------
* References
* -----------------------------------------------------------------------------
* Ideal kT/C of 500 fF a side, differential, is that of 250 fF alone. The
* same capacitor behind an rppd shows that the kit's poly resistor is noisy.
VKTC   ktc_src   0         dc 0 ac 1
RKTC   ktc_src   ktc       1k
CKTC   ktc       0         250f

VRPPD  rppd_src  0         dc 0.6 ac 1
XRPPD  rppd_src  rppd      0  rppd w=0.5u l=2u
CRPPD  rppd      0         250f

.control
set num_threads=1

noise v(hold_p, hold_m) vin dec 20 10k 10T
let ktc_uv_rms = 2e6*onoise_total
print ktc_uv_rms

noise v(ktc) vktc dec 20 10k 10T
let ktc_ideal_uv_rms = 1e6*onoise_total
print ktc_ideal_uv_rms

noise v(rppd) vrppd dec 20 10k 10T
let rppd_ktc_uv_rms = 1e6*onoise_total
print rppd_ktc_uv_rms

* switch channels alone, with the source resistors made silent
alter rinp noisy=0
alter rinm noisy=0
noise v(hold_p, hold_m) vin dec 20 10k 10T
let ktc_channels_uv_rms = 2e6*onoise_total
print ktc_channels_uv_rms
.endc
.end
