* =============================================================================
* nextstage.inc    Next-stage sampling copy, the stage's output load
* =============================================================================
* Bottom-plate sampled like the stage's own input: SAMPLE_NEXT opens the
* top-plate switch first, SAMPLE_NEXT_L the bootstrapped input switch 0.3 ns
* later. The capacitors keep their charge between samples, so every
* reconnection kicks the output as a real next stage would.

.subckt nextstage OUTP OUTM SAMPLE_NEXT SAMPLE_NEXT_L VREFM VDD VSS

* Phase complements
XMINV1P SNB  SAMPLE_NEXT   VDD VDD sg13_lv_pmos w=2u l=0.13u
XMINV1N SNB  SAMPLE_NEXT   VSS VSS sg13_lv_nmos w=1u l=0.13u
XMINV2P SNLB SAMPLE_NEXT_L VDD VDD sg13_lv_pmos w=2u l=0.13u
XMINV2N SNLB SAMPLE_NEXT_L VSS VSS sg13_lv_nmos w=1u l=0.13u

* Bottom-plate input switches
XBGP OUTP GATEP SAMPLE_NEXT_L SNLB VDD VSS bootgate
XBGM OUTM GATEM SAMPLE_NEXT_L SNLB VDD VSS bootgate
XSWP OUTP GATEP BOTP VSS sg13_lv_nmos w=10u l=0.13u
XSWM OUTM GATEM BOTM VSS sg13_lv_nmos w=10u l=0.13u

* Sampling capacitors, 250 fF a side
XCP TOPP BOTP cap_cmim w=12.91u l=12.91u
XCM TOPM BOTM cap_cmim w=12.91u l=12.91u

* Top-plate switches to VREFM
XMTP TOPP SAMPLE_NEXT VREFM VSS sg13_lv_nmos w=2u l=0.13u
XMTM TOPM SAMPLE_NEXT VREFM VSS sg13_lv_nmos w=2u l=0.13u

* Summing-node load of the next stage's amplifier
XCTP TOPP VSS cparasitic c=60f
XCTM TOPM VSS cparasitic c=60f

.ends nextstage
