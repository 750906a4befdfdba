# ---------------------------------------------------------------------------
# swref.tcl  small bootstrapped NMOS switch for the reference plates
# ---------------------------------------------------------------------------
# The swboot circuit with a quarter of its switch width. A reference switch
# releases its channel charge onto a held chain node, and that charge differs
# between the chain at VREF and the chain at VSS (body effect and the larger
# gate swing above VREF), so each packet carried a near-constant error that
# added up over a conversion (packets bench, doc/failures.rst 1.11).
array set boot {
    name  swref
    about "Bootstrapped NMOS switch of the chain reference plates, Vgs = VDD"
    w     0.5u
    note  "switch, 1.6 kohm at ss_cold: charges 300 fF in 0.5 ns; a quarter of the released charge of 2 um"
    drive A
}
source [file join [file dirname [info script]] swboot.tcl]
