# ---------------------------------------------------------------------------
# bias.tcl  constant-gm reference, VCM and VX dividers
# ---------------------------------------------------------------------------
cell bias "Beta-multiplier bias with VCM and VX dividers"
pin io VDD VSS
pin in VREF
pin out IB VCM VX

# NMOS pair, K = 4
nmos MN1  VN VN VSS VSS 4u 2u 1 "diode, gm/Id 14 at 5 uA; long L for low VT"
nmos MN2A VD VN NR  VSS 4u 2u 1 "K unit 1 of 4, same size as MN1 for matching"
nmos MN2B VD VN NR  VSS 4u 2u 1 "K unit 2 of 4"
nmos MN2C VD VN NR  VSS 4u 2u 1 "K unit 3 of 4"
nmos MN2D VD VN NR  VSS 4u 2u 1 "K unit 4 of 4"
nmos MC2  VP VC VD  VSS 8u 1u 1 "cascode, holds MN2 drain near VN because 2 um NMOS gain 7% per 100 mV of Vds"
rppd RS NR VSS VSS 1u 13.1u 3 "14.5 kohm, sets 5 uA in the core and gm of MN1 near 1/RS"

# PMOS mirror
rppd RC VC VN VSS 0.5u 10u 11 "66 kohm, its drop sets VC one cascode Vgs above VN"
pmos MP1  VC VP VDD VDD 8u 2u 1 "feeds MN1, gm/Id 10 so Vsg stays near 0.5 V"
pmos MP2  VP VP VDD VDD 8u 2u 1 "diode, matched to MP1"
pmos MPOA IB VP VDD VDD 8u 2u 1 "IB unit 1 of 2, 5 uA each"
pmos MPOB IB VP VDD VDD 8u 2u 1 "IB unit 2 of 2"

# Start-up
pmos MS2 ST VC VDD VDD 0.15u 20u 1 "weak pull-up, gate on VC so it nearly turns off once the core runs"
nmos MS1 VP ST VN VSS 1u 1u 1 "injects from VP into VN while ST is high"
nmos MS3 ST VN VSS VSS 1u 2u 1 "quarter of MN1, holds ST low once the core runs"

# VCM divider
rppd RCM1 VDD VCM VSS 0.5u 12u 11 "upper half, 75 kohm: 0.23 us with the decoupling, and the CMFB load moves VCM under 2 mV"
rppd RCM2 VCM VSS VSS 0.5u 12u 11 "lower half, same unit"
mim CCM1 VCM VSS 45u 45u "3 pF decoupling against CMFB charge"
mim CCM2 VCM VSS 45u 45u "3 pF decoupling"

# VX divider
rppd RX1 VREF RX VSS 0.5u 7.3u 7 "upper third, 33 kohm; 6 uA keeps the source at VX near 22 kohm"
rppd RX2 RX VX VSS 0.5u 7.3u 7 "middle third, same unit"
rppd RX3 VX VSS VSS 0.5u 7.3u 7 "lower third, same unit"
mim CX1 VX VSS 45u 45u "3 pF of 12 pF, 60 fC packets droop VX by 5 mV"
mim CX2 VX VSS 45u 45u "3 pF"
mim CX3 VX VSS 45u 45u "3 pF"
mim CX4 VX VSS 45u 45u "3 pF"

# Wire loads
wire WIB IB VSS 40f "IB route to the OTA"
wire WCM VCM VSS 40f "VCM route to the CMFB"
wire WX VX VSS 40f "VX route to the capacitor array switches"
