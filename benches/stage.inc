* =============================================================================
* stage.inc    Stage with its supplies, references and loads
* =============================================================================
* The deck that includes this sets vdd, vddd, ripple, ripple_delay and drives
* the nodes clk, en, rst_n, vinp and vinm.

.include ../spice/kedring.spice
.include nextstage.inc

.param vcm=0.6 vrefp=0.85 vrefm=0.35
.param ripple_period={1/83e6}

* -----------------------------------------------------------------------------
* Supplies, 0.5 ohm; VDD carries a square ripple of 1 ns edges when asked
* -----------------------------------------------------------------------------
* Without ripple VDD is a plain DC source. A pulse of zero amplitude still
* puts four breakpoints into every ripple period, each followed by a 10 ps
* step, which cost about 5 % of the time points of a stage run.
.if (ripple == 0)
VVDD  vdd_src  0 {vdd}
.else
VVDD  vdd_src  0 pulse({vdd-ripple/2} {vdd+ripple/2} {ripple_delay} 1n 1n
+ {ripple_period/2-1n} {ripple_period})
.endif
RVDD  vdd_src  vdd 0.5
VVDDD vddd_src 0 {vddd}
RVDDD vddd_src vddd 0.5

* -----------------------------------------------------------------------------
* References and common mode, 10 ohm and 1 nH
* -----------------------------------------------------------------------------
VREFP refp_src 0 {vrefp}
RREFP refp_src refp_l 10
LREFP refp_l vrefp 1n
VREFM refm_src 0 {vrefm}
RREFM refm_src refm_l 10
LREFM refm_l vrefm 1n
VVCM  vcm_src 0 {vcm}
RVCM  vcm_src vcm_l 10
LVCM  vcm_l vcm 1n

* -----------------------------------------------------------------------------
* Stage and its loads
* -----------------------------------------------------------------------------
XDUT vinp vinm vrefp vrefm vcm clk en rst_n outp outm valid dh dl
+ sample_next sample_next_l vdd vddd 0 kedring
XNEXT outp outm sample_next sample_next_l vrefm vdd 0 nextstage
CDH    dh    0 20f
CDL    dl    0 20f
CVALID valid 0 20f
