* =============================================================================
* refcap.spice    Reference and common-mode decoupling
* =============================================================================

* Four 2.8 pF units a node give 11.2 pF, still 10 pF at the low cap corner.

.subckt refcap VREFP VREFM VCM VSS

XCP1   VREFP VSS  cap_cmim w=43.2u l=43.2u
XCP2   VREFP VSS  cap_cmim w=43.2u l=43.2u
XCP3   VREFP VSS  cap_cmim w=43.2u l=43.2u
XCP4   VREFP VSS  cap_cmim w=43.2u l=43.2u

XCM1   VREFM VSS  cap_cmim w=43.2u l=43.2u
XCM2   VREFM VSS  cap_cmim w=43.2u l=43.2u
XCM3   VREFM VSS  cap_cmim w=43.2u l=43.2u
XCM4   VREFM VSS  cap_cmim w=43.2u l=43.2u

XCC1   VCM   VSS  cap_cmim w=43.2u l=43.2u
XCC2   VCM   VSS  cap_cmim w=43.2u l=43.2u
XCC3   VCM   VSS  cap_cmim w=43.2u l=43.2u
XCC4   VCM   VSS  cap_cmim w=43.2u l=43.2u

.ends refcap
