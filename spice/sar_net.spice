* ---------------------------------------------------------------------------
* sar_net.spice  capacitor network and its switches
* ---------------------------------------------------------------------------
.subckt sar_net VDD VSS VREF INP INN VX OP ON XP XN ZP ZN
+ IN INB FL FLB XR XRB AZ AZB PR PRB SH SHB RF RFB RS RSB ST STB CR CRB
xcaps  XP XN BP BN ZP ZN R1 R2 R3 R4 Y2 Y4 VX VSS capnet

* Wire loads of capnet
* Estimated before layout and kept here, above the drawn cell, because LVS
* refuses them as ideal elements.
xwxp   XP VSS cparasitic C=12f
xwxn   XN VSS cparasitic C=12f
xwbp   BP VSS cparasitic C=8f
xwbn   BN VSS cparasitic C=8f
xwzp   ZP VSS cparasitic C=4f
xwzn   ZN VSS cparasitic C=4f
xwr1   R1 VSS cparasitic C=5f
xwr2   R2 VSS cparasitic C=5f
xwr3   R3 VSS cparasitic C=5f
xwr4   R4 VSS cparasitic C=5f
xwy2   Y2 VSS cparasitic C=6f
xwy4   Y4 VSS cparasitic C=6f

* Sampling and flip, bootstrapped from the driven side
xinp   INP BP IN INB VDD VSS swboot
xinn   INN BN IN INB VDD VSS swboot
xflp   OP BP FL FLB VDD VSS swboot
xfln   ON BN FL FLB VDD VSS swboot

* X reset and autozero
xrstp  XP VX XR XRB VSS swnmos
xrstn  XN VX XR XRB VSS swnmos
xazp   ZP OP AZ AZB VDD VSS swgate
xazn   ZN ON AZ AZB VDD VSS swgate

* Sharing chains
* Every chain node carries one reference switch with a 0.5 um NMOS on its
* side and one side of a sharing gate, so both nodes of a chain see the same
* junctions. The reference switches are small (swref): the charge each
* releases onto its held node differs between the chains and would add a
* near-constant error to every packet. C1 holds the positive chain's
* remainder for a whole period near VREF, so its precharge switch is a
* T-switch, which does not leak at ff_hot.
xpre1  R1 VSS PR PRB VX VSS swtee
xshr12 R2 R1 SH SHB VDD VSS swshare
xref2  VREF R2 RF RFB VDD VSS swref
xpre3  VREF R3 PR PRB VDD VSS swref
xshr34 R4 R3 SH SHB VDD VSS swshare
xref4  VSS R4 RF RFB VDD VSS swref

* Delivery: C2 and C4 to X straight when Q, crossed when QB
xrest2 Y2 VX RS RSB VSS swnmos
xrest4 Y4 VX RS RSB VSS swnmos
xst2   Y2 XP ST STB VSS swnmos
xst4   Y4 XN ST STB VSS swnmos
xcr2   Y2 XN CR CRB VSS swnmos
xcr4   Y4 XP CR CRB VSS swnmos
.ends sar_net
