* ---------------------------------------------------------------------------
* sar_core.spice  OTA, capacitor network and switches
* ---------------------------------------------------------------------------
.include sar_net.spice

.subckt sar_core VDD VSS VREF INP INN VCM VX IB P1 P1B P2 P2B
+ IN INB FL FLB XR XRB AZ AZB PR PRB SH SHB RF RFB RS RSB ST STB CR CRB OP ON

* X+ reaches the OTA through Coff+ at GN, whose own-side output is OP.
xota   VDD VSS ZN ZP OP ON VCM IB P1 P1B P2 P2B VC VC ota
xnet   VDD VSS VREF INP INN VX OP ON XP XN ZP ZN
+      IN INB FL FLB XR XRB AZ AZB PR PRB SH SHB RF RFB RS RSB ST STB CR CRB sar_net
.ends sar_core
