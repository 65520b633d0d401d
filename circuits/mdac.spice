* ==============================================================================
* mdac.spice  drawn MDAC: array, OTA, switches and bootstraps
* ==============================================================================

.subckt mdac INP INN GATEP GATEN RESP RESN D1 D2 D3 D4 D5 D6 D7 D8
+ DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 P1 P1B P1E P1EB P2 P2B VREFP VREFN
+ VCMI VCM VBN VBP VBOOSTN VBOOSTP INIT PD PDB VDD VSS

* MDAC input and reference switches
XBOOTP INP GATEP P1 P1B VDD VSS bootstrap
XBOOTN INN GATEN P1 P1B VDD VSS bootstrap
XSW1 INP INN GATEP GATEN BP1 BN1 D1 DB1 P2 P2B VREFP VREFN VDD VSS unit_switches
XSW2 INP INN GATEP GATEN BP2 BN2 D2 DB2 P2 P2B VREFP VREFN VDD VSS unit_switches
XSW3 INP INN GATEP GATEN BP3 BN3 D3 DB3 P2 P2B VREFP VREFN VDD VSS unit_switches
XSW4 INP INN GATEP GATEN BP4 BN4 D4 DB4 P2 P2B VREFP VREFN VDD VSS unit_switches
XSW5 INP INN GATEP GATEN BP5 BN5 D5 DB5 P2 P2B VREFP VREFN VDD VSS unit_switches
XSW6 INP INN GATEP GATEN BP6 BN6 D6 DB6 P2 P2B VREFP VREFN VDD VSS unit_switches
XSW7 INP INN GATEP GATEN BP7 BN7 D7 DB7 P2 P2B VREFP VREFN VDD VSS unit_switches
XSW8 INP INN GATEP GATEN BP8 BN8 D8 DB8 P2 P2B VREFP VREFN VDD VSS unit_switches

* MDAC capacitors and amplifier
XARRAY BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8
+ SUMP SUMN RESP RESN VSS capacitor_array
XOTA SUMP SUMN RESP RESN CMFB TOPP TOPN BOTTOMP BOTTOMN VBN VBP VBOOSTN VBOOSTP
+ PD PDB VDD VSS ota
XOTASW SUMP SUMN RESP RESN TOPP TOPN BOTTOMP BOTTOMN CMFB VCMI VCM VBP
+ TOPGATE SHORTGATE REFGATE BOTTOMGATE BIASGATE INIT VSS ota_switches

* gate boost of the mid-rail switches, each lifted from the level it passes
XBOOTTOP    VCMI TOPGATE    P1E P1EB VDD VSS bootstrap
XBOOTSHORT  VCM  SHORTGATE  P1  P1B  VDD VSS bootstrap
XBOOTBOTTOM VBP  BOTTOMGATE P1  P1B  VDD VSS bootstrap
XBOOTREF    VCM  REFGATE    P2  P2B  VDD VSS bootstrap
XBOOTBIAS   VBP  BIASGATE   P2  P2B  VDD VSS bootstrap
.ends mdac
