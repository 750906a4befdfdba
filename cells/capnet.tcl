# ---------------------------------------------------------------------------
# capnet.tcl  unit capacitors of the integrator and sharing chains
# ---------------------------------------------------------------------------
cell capnet "Cint, Coff and sharing-chain units, cap_cmim"
pin io XP XN BP BN ZP ZN
pin io R1 R2 R3 R4 Y2 Y4 VX VSS

# Integrating capacitors, two units a side
mim CIP1 XP BP 14.09u 14.09u "Cint+ half, 300 fF unit: kT/C and 0.07% matching at 199 um2"
mim CIP2 XP BP 14.09u 14.09u "Cint+ half, same unit so Cint/Cu ratio is exact"
mim CIN1 XN BN 14.09u 14.09u "Cint- half"
mim CIN2 XN BN 14.09u 14.09u "Cint- half"

# Offset-storage capacitors
mim COP ZP XP 14.09u 14.09u "Coff+, one unit: beta 0.8 against the OTA gate"
mim CON ZN XN 14.09u 14.09u "Coff-, one unit"

# Sharing chains
mim C1 VX R1 14.09u 14.09u "C1, X plate rests on VX"
mim C2 Y2 R2 14.09u 14.09u "C2, delivers the positive packet"
mim C3 VX R3 14.09u 14.09u "C3, X plate rests on VX"
mim C4 Y4 R4 14.09u 14.09u "C4, delivers the negative packet"

# Dummy ring
# Both plates on VSS. The ring gives every array unit the same neighbours, so
# the edge units etch like the inner ones.
for {set index 1} {$index <= 18} {incr index} {
    mim CD$index VSS VSS 14.09u 14.09u "dummy, the array unit so its edges match"
}
