* =============================================================================
* levelshift.spice    Cross-coupled level shifter between supply domains
* =============================================================================

* Either supply may be the higher one. Only the two pull-downs see the input,
* so no device on VDDOUT is left half on by an input high at the lower supply.

.subckt levelshift IN OUT VDDIN VDDOUT VSS

* -----------------------------------------------------------------------------
* Input complement on VDDIN
* -----------------------------------------------------------------------------
XMIP   INB    IN     VDDIN  VDDIN  sg13_lv_pmos w=1u    l=0.13u
XMIN   INB    IN     VSS    VSS    sg13_lv_nmos w=0.5u  l=0.13u

* -----------------------------------------------------------------------------
* Cross-coupled pair on VDDOUT
* -----------------------------------------------------------------------------
XMNA   OUTB   IN     VSS    VSS    sg13_lv_nmos w=2u    l=0.13u  $ overpowers XMPA at sf, 1.08 V against 1.32 V
XMNB   OUTX   INB    VSS    VSS    sg13_lv_nmos w=2u    l=0.13u
XMPA   OUTB   OUTX   VDDOUT VDDOUT sg13_lv_pmos w=0.3u  l=0.18u
XMPB   OUTX   OUTB   VDDOUT VDDOUT sg13_lv_pmos w=0.3u  l=0.18u

* -----------------------------------------------------------------------------
* Output inverter on VDDOUT
* -----------------------------------------------------------------------------
* OUT is taken from OUTB, so a rising IN reaches OUT through one pull-down and
* one inverter, the short path.
XMOP   OUT    OUTB   VDDOUT VDDOUT sg13_lv_pmos w=2u    l=0.13u
XMON   OUT    OUTB   VSS    VSS    sg13_lv_nmos w=1u    l=0.13u

.ends levelshift
