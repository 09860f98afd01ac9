* =============================================================================
* phases.spice    Non-overlapping phase generator with early and late edges
* =============================================================================

.subckt phases CLK PH_EN READYB PSE PSEB PS PSB PA PAB LATCH HOLD SAMPLE_NEXT SAMPLE_NEXT_L
+ VDD VSS

* -----------------------------------------------------------------------------
* Input buffers
* -----------------------------------------------------------------------------
* CLKB = NAND(CLK, EN), so a clock left running while PH_EN is low does not
* toggle the delay line.
XM1    CLKB   CLK    CLKS   VSS  sg13_lv_nmos w=5u     l=0.13u      $ fast CLKB fall, heads the PSE path
XM7    CLKS   EN     VSS    VSS  sg13_lv_nmos w=5u     l=0.13u      $ in series with XM1
XM2    CLKB   CLK    VDD    VDD  sg13_lv_pmos w=5u     l=0.18u
XM8    CLKB   EN     VDD    VDD  sg13_lv_pmos w=1u     l=0.13u
XM9    CLKD   CLKB   VSS    VSS  sg13_lv_nmos w=0.3u   l=0.13u
XM16   CLKD   CLKB   VDD    VDD  sg13_lv_pmos w=0.6u   l=0.13u
XM3    ENB    PH_EN  VSS    VSS  sg13_lv_nmos w=0.3u   l=0.13u
XM4    ENB    PH_EN  VDD    VDD  sg13_lv_pmos w=0.6u   l=0.13u
XM5    EN     ENB    VSS    VSS  sg13_lv_nmos w=0.5u   l=0.13u
XM6    EN     ENB    VDD    VDD  sg13_lv_pmos w=1u     l=0.13u

* -----------------------------------------------------------------------------
* Fallback delay
* -----------------------------------------------------------------------------
* The rising CLK edge charges AMPD through a poly resistor, and AMP starts the
* fallback of the decision wait. AMPDB is a ratioed stage that trips about one
* PMOS threshold below VDD, because a plain inverter at mid-supply is slow and
* late at ss_cold, where VDD is close to the sum of both thresholds. XM12
* draws tens of uA after each rising CLK edge until AMPDB trips.
XM10   RCTOP  CLKB   VDD    VDD  sg13_lv_pmos w=3u     l=0.18u      $ on-resistance a small share of R
XR1    RCTOP  AMPD   VSS  rppd w=0.5u l=23u                         $ 12 kohm, AMP 2.0 ns after CLK at tt
XC1    AMPD   VSS  cap_cmim w=8.2u l=8.2u                           $ 100 fF
XM11   AMPD   CLKB   VSS    VSS  sg13_lv_nmos w=2u     l=0.13u      $ fast discharge at the CLK fall
XM12   AMPDB  CLKD   VSS    VSS  sg13_lv_nmos w=0.3u   l=0.5u       $ weak, sets the trip point
XM13   AMPDB  AMPD   VDD    VDD  sg13_lv_pmos w=8u     l=0.18u      $ far stronger than XM12

XM14   AMP    AMPDB  VSS    VSS  sg13_lv_nmos w=1u     l=0.13u
XM15   AMP    AMPDB  VDD    VDD  sg13_lv_pmos w=2u     l=0.13u

* -----------------------------------------------------------------------------
* Decision wait
* -----------------------------------------------------------------------------
* PA waits for READYB from the sub-ADC. LATEB falls a fixed delay after AMP
* rises, and starts amplify without the decisions four gates later, so a
* metastable comparator cannot stall the stage and a decision latch that
* closed on a comparator still deciding has settled. The fixed delay is long
* because AMP comes from an RC that shortens with bcs passives while the
* comparators stay slow. With 0.1 ns the fallback overtook decisions 50 mV
* from a threshold at ss, -40 C and bcs.
* AMPB is a copy of AMPDB, so that the weak trip of AMPDB sees no extra load.
XM84   AMPB   AMP    VSS    VSS  sg13_lv_nmos w=1u     l=0.13u
XM85   AMPB   AMP    VDD    VDD  sg13_lv_pmos w=2u     l=0.13u
XM86   LATR   AMPB   VDD    VDD  sg13_lv_pmos w=2u     l=0.13u
XR5    LATR   LATX   VSS  rppd w=0.5u l=14.5u                       $ 7.5 kohm
XC5    LATX   VSS  cap_cmim w=8.2u l=8.2u                           $ 100 fF
XM87   LATX   AMPB   VSS    VSS  sg13_lv_nmos w=1u     l=0.13u      $ clears LATX at the CLK fall
XM88   LATEB  LATX   VSS    VSS  sg13_lv_nmos w=1u     l=0.13u
XM89   LATEB  LATX   VDD    VDD  sg13_lv_pmos w=1u     l=0.13u
XM90   LATED1 LATEB  VSS    VSS  sg13_lv_nmos w=0.5u   l=0.13u
XM91   LATED1 LATEB  VDD    VDD  sg13_lv_pmos w=1u     l=0.13u
XM92   LATED2 LATED1 VSS    VSS  sg13_lv_nmos w=0.5u   l=0.13u
XM93   LATED2 LATED1 VDD    VDD  sg13_lv_pmos w=1u     l=0.13u
XM102  LATED3 LATED2 VSS    VSS  sg13_lv_nmos w=0.5u   l=0.13u
XM103  LATED3 LATED2 VDD    VDD  sg13_lv_pmos w=1u     l=0.13u
XM104  LATEBD LATED3 VSS    VSS  sg13_lv_nmos w=1u     l=0.13u
XM105  LATEBD LATED3 VDD    VDD  sg13_lv_pmos w=2u     l=0.13u

* -----------------------------------------------------------------------------
* Amplify phases
* -----------------------------------------------------------------------------
* SNN = NAND(CLK, PSB, EN). SAMPLE_NEXT rises as soon as PS has opened, well
* ahead of PA. The next stage's capacitors still hold its last sample, and
* they share that charge with the shorted ringamp outputs before amplify
* rather than at its start, where they kicked the output by up to 0.2 V
* toward the last residue.
XM20   SNN    CLK    SN2    VSS  sg13_lv_nmos w=3u     l=0.13u      $ three in series
XM22   SN2    PSB    SN3    VSS  sg13_lv_nmos w=3u     l=0.13u      $ three in series
XM23   SN3    EN     VSS    VSS  sg13_lv_nmos w=3u     l=0.13u      $ three in series
XM24   SNN    CLK    VDD    VDD  sg13_lv_pmos w=3u     l=0.13u      $ fast SAMPLE_NEXT fall
XM26   SNN    PSB    VDD    VDD  sg13_lv_pmos w=1.5u   l=0.13u
XM27   SNN    EN     VDD    VDD  sg13_lv_pmos w=1.5u   l=0.13u

* PAX rises once SNN is low and READYB or LATEBD is low, and falls 0.3 ns
* after SAMPLE_NEXT. The weak pair holds PAX low while amplify waits.
XM28   PAX    SNN    PAY    VDD  sg13_lv_pmos w=5u     l=0.13u      $ fast PA rise
XM94   PAY    READYB VDD    VDD  sg13_lv_pmos w=5u     l=0.13u
XM95   PAY    LATEBD VDD    VDD  sg13_lv_pmos w=5u     l=0.13u
XM96   PAX    READYB PAK    VSS  sg13_lv_nmos w=0.3u   l=0.5u
XM97   PAK    LATEBD VSS    VSS  sg13_lv_nmos w=0.3u   l=0.5u
XM29   PAR    SNN    VSS    VSS  sg13_lv_nmos w=1u     l=0.13u
XR2    PAX    PAR    VSS  rppd w=0.5u l=6.5u                        $ 3.5 kohm, 0.3 ns
XC2    PAX    VSS  cap_cmim w=3.7u l=3.7u                           $ 20 fF
XM30   PAN    PAX    VSS    VSS  sg13_lv_nmos w=4u     l=0.13u      $ drives three output stages
XM31   PAN    PAX    VDD    VDD  sg13_lv_pmos w=8u     l=0.13u      $ drives three output stages

* PSE rises 0.5 ns after PA falls
XM32   PASX   PAN    VDD    VDD  sg13_lv_pmos w=2u     l=0.18u
XM33   PASR   PAN    VSS    VSS  sg13_lv_nmos w=1u     l=0.13u
XR3    PASX   PASR   VSS  rppd w=0.5u l=22u                         $ 11 kohm, 0.5 ns and 0.3 ns at ff_cold
XC3    PASX   VSS  cap_cmim w=3.7u l=3.7u                           $ 20 fF
XM34   PASB   PASX   VSS    VSS  sg13_lv_nmos w=0.5u   l=0.13u
XM35   PASB   PASX   VDD    VDD  sg13_lv_pmos w=1u     l=0.13u

* -----------------------------------------------------------------------------
* Tracking phases
* -----------------------------------------------------------------------------
* PSEN = NAND(EN, CLKB, PASB)
XM40   PSEN   CLKB   SE1    VSS  sg13_lv_nmos w=4u     l=0.13u      $ three in series
XM41   SE1    PASB   SE2    VSS  sg13_lv_nmos w=4u     l=0.13u      $ three in series
XM42   SE2    EN     VSS    VSS  sg13_lv_nmos w=4u     l=0.13u      $ three in series
XM43   PSEN   CLKB   VDD    VDD  sg13_lv_pmos w=6u     l=0.13u      $ fast PSE fall, the sampling edge
XM44   PSEN   PASB   VDD    VDD  sg13_lv_pmos w=2.5u   l=0.13u
XM45   PSEN   EN     VDD    VDD  sg13_lv_pmos w=2.5u   l=0.13u

* PS falls 0.3 ns after PSE
XM46   PSX    PSEN   VDD    VDD  sg13_lv_pmos w=4u     l=0.18u      $ PS rises close behind PSE
XM47   PSR    PSEN   VSS    VSS  sg13_lv_nmos w=1u     l=0.13u
XR4    PSX    PSR    VSS  rppd w=0.5u l=8.5u                        $ 4.5 kohm, 0.3 ns
XC4    PSX    VSS  cap_cmim w=3.7u l=3.7u                           $ 20 fF
XM48   PSN    PSX    VSS    VSS  sg13_lv_nmos w=3u     l=0.13u      $ drives two output stages
XM49   PSN    PSX    VDD    VDD  sg13_lv_pmos w=6u     l=0.13u      $ drives two output stages

* -----------------------------------------------------------------------------
* Comparator latch
* -----------------------------------------------------------------------------
* TRK = NAND(CLKB, PASB), high from the rising CLK edge to the rise of PSE
XM50   TRK    CLKB   TR1    VSS  sg13_lv_nmos w=0.5u   l=0.13u
XM51   TR1    PASB   VSS    VSS  sg13_lv_nmos w=0.5u   l=0.13u
XM52   TRK    CLKB   VDD    VDD  sg13_lv_pmos w=0.5u   l=0.13u
XM53   TRK    PASB   VDD    VDD  sg13_lv_pmos w=0.5u   l=0.13u

* LATN = NAND(EN, TRK, PSEB). LATCH can only follow the fall of PSE.
XM54   LATN   PSEB   LA1    VSS  sg13_lv_nmos w=3u     l=0.13u      $ three in series
XM55   LA1    TRK    LA2    VSS  sg13_lv_nmos w=3u     l=0.13u      $ three in series
XM56   LA2    EN     VSS    VSS  sg13_lv_nmos w=3u     l=0.13u      $ three in series
XM57   LATN   PSEB   VDD    VDD  sg13_lv_pmos w=1.5u   l=0.13u
XM58   LATN   TRK    VDD    VDD  sg13_lv_pmos w=1.5u   l=0.13u
XM59   LATN   EN     VDD    VDD  sg13_lv_pmos w=1.5u   l=0.13u

* -----------------------------------------------------------------------------
* Output drivers
* -----------------------------------------------------------------------------
* Each complement has one stage more than its phase and lags it by one gate.
* The PMOS of every output parked low is drawn at L = 0.18 um, which halves
* its leakage at ff_hot for the same drive.
XM60   PSE    PSEN   VSS    VSS  sg13_lv_nmos w=4u     l=0.13u      $ 120 fF, 100 to 150 ps edges
XM61   PSE    PSEN   VDD    VDD  sg13_lv_pmos w=12u    l=0.18u      $ 120 fF, 100 to 150 ps edges
XM62   PSEP   PSEN   VSS    VSS  sg13_lv_nmos w=1.5u   l=0.13u
XM63   PSEP   PSEN   VDD    VDD  sg13_lv_pmos w=3u     l=0.18u
XM64   PSEB   PSEP   VSS    VSS  sg13_lv_nmos w=4u     l=0.13u      $ 120 fF
XM65   PSEB   PSEP   VDD    VDD  sg13_lv_pmos w=8u     l=0.13u      $ 120 fF

XM66   PS     PSN    VSS    VSS  sg13_lv_nmos w=4.5u   l=0.13u      $ 140 fF
XM67   PS     PSN    VDD    VDD  sg13_lv_pmos w=13.5u  l=0.18u      $ 140 fF
XM68   PSP    PSN    VSS    VSS  sg13_lv_nmos w=1.5u   l=0.13u
XM69   PSP    PSN    VDD    VDD  sg13_lv_pmos w=3u     l=0.18u
XM70   PSB    PSP    VSS    VSS  sg13_lv_nmos w=4.5u   l=0.13u      $ 140 fF
XM71   PSB    PSP    VDD    VDD  sg13_lv_pmos w=9u     l=0.13u      $ 140 fF

XM72   PA     PAN    VSS    VSS  sg13_lv_nmos w=5.5u   l=0.13u      $ 180 fF
XM73   PA     PAN    VDD    VDD  sg13_lv_pmos w=16.5u  l=0.18u      $ 180 fF
XM74   PAP    PAN    VSS    VSS  sg13_lv_nmos w=1.8u   l=0.13u
XM75   PAP    PAN    VDD    VDD  sg13_lv_pmos w=5u     l=0.18u
XM76   PAB    PAP    VSS    VSS  sg13_lv_nmos w=5.5u   l=0.13u      $ 180 fF
XM77   PAB    PAP    VDD    VDD  sg13_lv_pmos w=11u    l=0.13u      $ 180 fF

XM78   SAMPLE_NEXT   SNN    VSS    VSS  sg13_lv_nmos w=2.5u   l=0.13u  $ 75 fF
XM79   SAMPLE_NEXT   SNN    VDD    VDD  sg13_lv_pmos w=7.5u   l=0.18u  $ 75 fF
* SAMPLE_NEXT_L = NAND(SNN, PAN) rises with SAMPLE_NEXT and falls with PA
XM80   SAMPLE_NEXT_L PAN    SL1    VSS  sg13_lv_nmos w=5u     l=0.13u  $ 75 fF, two in series
XM80B  SL1    SNN    VSS    VSS  sg13_lv_nmos w=5u     l=0.13u      $ 75 fF, two in series
XM81   SAMPLE_NEXT_L PAN    VDD    VDD  sg13_lv_pmos w=7.5u   l=0.18u  $ 75 fF
XM81B  SAMPLE_NEXT_L SNN    VDD    VDD  sg13_lv_pmos w=7.5u   l=0.18u  $ 75 fF

XM82   LATCH  LATN   VSS    VSS  sg13_lv_nmos w=3u     l=0.13u      $ comparators and wire, 70 fF
XM83   LATCH  LATN   VDD    VDD  sg13_lv_pmos w=9u     l=0.18u      $ comparators and wire, 70 fF

* HOLD = NAND(READYB, LATEB), high from the decisions or the fallback to the
* fall of LATCH, and always ahead of PA
XM98   HOLD   READYB HO1    VSS  sg13_lv_nmos w=2u     l=0.13u
XM99   HO1    LATEB  VSS    VSS  sg13_lv_nmos w=2u     l=0.13u
XM100  HOLD   READYB VDD    VDD  sg13_lv_pmos w=3u     l=0.13u      $ sub-ADC latches and wire, 40 fF
XM101  HOLD   LATEB  VDD    VDD  sg13_lv_pmos w=3u     l=0.13u      $ sub-ADC latches and wire, 40 fF

.ends phases
