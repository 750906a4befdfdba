# ---------------------------------------------------------------------------
# swboot.tcl  bootstrapped NMOS switch
# ---------------------------------------------------------------------------
# swref.tcl and swgate.tcl source this table with their own boot() entries.
# boot(drive) names the pin that the boost follows, which must be the driven
# side: the boost draws its charge from it.
if {![info exists boot(name)]} {
    array set boot {
        name  swboot
        about "Bootstrapped NMOS switch, Vgs = VDD"
        w     2u
        note  "switch, under 1 kohm at ss_cold across the OTA output swing"
        drive A
    }
}
set drive $boot(drive)
set held  [expr {$drive eq "A" ? "B" : "A"}]

cell $boot(name) $boot(about)
pin io A B
pin in ON ONB
pin io VDD VSS

# Switch
nmos MS $held G $drive VSS $boot(w) 0.13u 1 $boot(note)

# Boot capacitor and its charge path
mim CB TOP BOT 8.1u 8.1u "100 fF, ten times the gate load so Vgs stays above 0.9 VDD"
nmos M1 BOT ONBD VSS VSS 1u 0.13u 1 "grounds the bottom plate while off, and holds it while the gate rises to VDD"
pmos M2 TOP G VDD TOP 0.5u 0.13u 1 "recharges the top plate to VDD while off; well on TOP, the higher node"

# Late copy of ONB
# M1 follows ONB through two slow inverters. At turn-off it grounds the bottom
# plate only after the gate has fallen, so M4 never ties the driven side to
# VSS. At turn-on it holds the bottom plate while M3 lifts the gate to VDD,
# and the weak M4 then raises it: a far side that starts well below the
# driven one (a chain node far from VREF) charges while the gate rises, and
# Vgd stays inside 1.6 V. Released early, the bottom plate floats while the
# gate draws its charge from the capacitor and falls 0.5 V below VSS. The
# delay comes from the gate capacitor MCD on ONBD; the inverters stay short,
# because the channel charge of a long one pushed ONBD 0.4 V below VSS.
pmos MDP1 ONBN ONB VDD VDD 0.3u 0.5u 1 "slow inverter"
nmos MDN1 ONBN ONB VSS VSS 0.3u 0.5u 1 "slow inverter"
pmos MDP2 ONBD ONBN VDD VDD 0.3u 0.5u 1 "slow inverter"
nmos MDN2 ONBD ONBN VSS VSS 0.3u 0.5u 1 "slow inverter"
nmos MCD VSS ONBD VSS VSS 1u 1u 1 "gate capacitor, about 12 fF: ONBD lags ONB by 0.4 ns at ff_hot and 0.6 ns at ss_cold"

# Gate drive
pmos M3 G GATEP TOP TOP 1u 0.13u 1 "lifts the switch gate to TOP; well on TOP"
nmos M4 BOT G $drive VSS 0.3u 0.5u 1 "lets the bottom plate follow the driven side; weak, so it draws little while M1 still holds"
nmos M5 GATEP ON BOT VSS 0.5u 0.13u 1 "starts M3 at the rising edge"
nmos M6 GATEP G BOT VSS 0.5u 0.13u 1 "keeps M3 on once the gate is boosted"
pmos M7 GATEP ON VDD VDD 1u 0.13u 1 "turns M3 off at the falling edge before the gate discharge drags the bottom plate down"

# Discharge, cascoded against the boosted gate
# M8 sits in an isolated p-well tied to its own source MID. On the substrate
# its drain junction would see the whole boosted gate (up to 2.3 V at ff_hot).
nmos M8 G VDD MID MID 1u 0.13u 1 "cascode, holds MID near VDD - Vth so neither device sees more than 1.4 V"
part sg13g2_pr/isolbox.sym DI8 {isosub MID nwell VDD sub! VSS} {model isolbox l 4u w 4u spiceprefix X} "isolated p-well of M8, ring on VDD"
nmos M9 MID ONB VSS VSS 0.5u 0.13u 1 "pulls the gate to VSS when off"
