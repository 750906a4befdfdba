# ---------------------------------------------------------------------------
# swgate.tcl  bootstrapped autozero switch, OTA gate to output
# ---------------------------------------------------------------------------
# A transmission gate at the 0.54 V of an OTA gate at ss_cold leaves both of
# its devices with less than 0.1 V of overdrive, so each autozero loop closed
# through hundreds of kohm. The bootstrapped switch keeps Vgs = VDD. B is the
# OTA output, which supplies the boost charge; A is the held gate.
array set boot {
    name  swgate
    about "Bootstrapped autozero switch, boost from B, Vgs = VDD"
    w     1u
    note  "switch, 1.9 kohm at ss_cold and VDD/2: the pole with 0.45 pF sits near five times the OTA's unity gain"
    drive B
}
source [file join [file dirname [info script]] swboot.tcl]
