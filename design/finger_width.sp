* =============================================================================
* finger_width.sp    Drain current per um against finger width
* =============================================================================

.lib cornerMOSlv.lib mos_tt

VG  g   0 0.6
VGP gp  0 -0.6

* -----------------------------------------------------------------------------
* NMOS, VGS = VDS = 0.6 V
* -----------------------------------------------------------------------------
VN1 dn1 0 0.6
VN2 dn2 0 0.6
VN3 dn3 0 0.6
VN4 dn4 0 0.6
XN1 dn1 g 0 0 sg13_lv_nmos w=2.5u l=0.13u
XN2 dn2 g 0 0 sg13_lv_nmos w=10u  l=0.13u
XN3 dn3 g 0 0 sg13_lv_nmos w=20u  l=0.13u
XN4 dn4 g 0 0 sg13_lv_nmos w=20u  l=0.13u ng=8

* -----------------------------------------------------------------------------
* PMOS, VSG = VSD = 0.6 V
* -----------------------------------------------------------------------------
VP1 dp1 0 -0.6
VP2 dp2 0 -0.6
VP3 dp3 0 -0.6
VP4 dp4 0 -0.6
VP5 dp5 0 -0.6
XP1 dp1 gp 0 0 sg13_lv_pmos w=10u   l=0.13u
XP2 dp2 gp 0 0 sg13_lv_pmos w=20u   l=0.13u
XP3 dp3 gp 0 0 sg13_lv_pmos w=20u   l=0.13u ng=8
XP4 dp4 gp 0 0 sg13_lv_pmos w=16.5u l=0.18u
XP5 dp5 gp 0 0 sg13_lv_pmos w=16.5u l=0.18u ng=4

.control
set num_threads=1
op
let n1 = -i(vn1) / 2.5
let n2 = -i(vn2) / 10
let n3 = -i(vn3) / 20
let n4 = -i(vn4) / 20
let p1 = i(vp1) / 10
let p2 = i(vp2) / 20
let p3 = i(vp3) / 20
let p4 = i(vp4) / 16.5
let p5 = i(vp5) / 16.5
print n1 n2 n3 n4 p1 p2 p3 p4 p5
.endc
.end
