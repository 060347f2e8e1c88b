* lumcsa channel

* blocks in signal order
.subckt lumcsa IN OUT VFB VPRE IBIAS TRIM0 TRIM1 VDD VSS
Xbias IBIAS VREF VREFB IBCSA IBOTA1 IBOTA2 IBBUF VDD VSS VR bias
Xcsa IN P VFB VDD VSS IBCSA VR csa_core
Xsh1 P S1 VREF VDD VSS IBOTA1 shaper1
Xsh2 S1 S2 VPRE VREFB TRIM0 TRIM1 VDD VSS IBOTA2 shaper2
Xbuf S2 OUT VDD VSS IBBUF buffer
.ends lumcsa
