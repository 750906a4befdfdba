# ---------------------------------------------------------------------------
# swnmos.tcl  NMOS switch with half-size dummies
# ---------------------------------------------------------------------------
cell swnmos "NMOS switch with half-size dummies"
pin io A B
pin in ON ONB
pin io VSS

nmos MN A ON B VSS 1u 0.13u 1 "switch, 1 kohm at ss_cold: tau 0.3 ns on 300 fF; short L keeps leakage off held nodes"
nmos MDA A ONB A VSS 0.5u 0.13u 1 "half-size dummy, takes back the A half of the channel charge"
nmos MDB B ONB B VSS 0.5u 0.13u 1 "half-size dummy, takes back the B half"
