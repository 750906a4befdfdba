# ---------------------------------------------------------------------------
# swshare.tcl  sharing switch between two held capacitor nodes
# ---------------------------------------------------------------------------
cell swshare "Transmission gate with half-size dummies"
pin io A B
pin in ON ONB
pin io VDD VSS

# A bootstrapped switch draws charge from its A side to lift its own gate,
# which a held chain node cannot spare, so sharing uses a plain gate.
# At ss_cold the positive chain's third share sits near 0.52 V, where
# neither device has any overdrive; at 0.3/0.6 um that share did not finish
# within P1 and left packet 3 short by 0.97 LSB (packets bench). Wider
# devices add charge and leakage at ff_hot, so the width is the least that
# finishes the share.
nmos MN A ON B VSS 0.6u 0.13u 1 "conducts from VSS to 0.45 V; 0.6 um finishes the shares at ss_cold"
pmos MP A ONB B VDD 1.2u 0.13u 1 "conducts from 0.3 V to VREF; twice W so its channel charge cancels the NMOS's"
nmos MNA A ONB A VSS 0.3u 0.13u 1 "half-size dummy, takes back the NMOS charge on A"
nmos MNB B ONB B VSS 0.3u 0.13u 1 "half-size dummy, on B"
pmos MPA A ON A VDD 0.6u 0.13u 1 "half-size dummy, takes back the PMOS charge on A"
pmos MPB B ON B VDD 0.6u 0.13u 1 "half-size dummy, on B"
