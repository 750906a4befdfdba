# ---------------------------------------------------------------------------
# ota.tcl  folded-cascode OTA with switched-capacitor CMFB
# ---------------------------------------------------------------------------
cell ota "folded-cascode OTA with switched-capacitor CMFB"

pin io  VDD VSS
pin in  GP GN
pin out OP ON
pin in  VCM IB P1 P1B P2 P2B
pin out VCS
pin in  VCG

# ---------------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------------
nmos MB0   vbn  vbn  VSS  VSS 40u  2u   4  "IB diode, 2.5 uA per 10 um finger like every NMOS mirror"
nmos MB0C  IB   IB   vbn  VSS 40u  1u   4  "stacked diode, cascode gate for the feeds"
nmos MB1   nb1  vbn  VSS  VSS 20u  2u   2  "PMOS diode feed, IB/2"
nmos MB1C  vbp  IB   nb1  VSS 20u  1u   2  "feed cascode, holds nb1 at vbn"
pmos MB2   xbp  vbp  VDD  VDD 20u  1u   2  "PMOS diode, density of MP1/MP2"
pmos MB2C  vbp  vcp  xbp  VDD 20u  0.5u 2  "PMOS diode cascode, same drain voltage as MP1/MP2"
nmos MB6   nb6  vbn  VSS  VSS 10u  2u   1  "PMOS cascode bias feed, IB/4"
nmos MB6C  vcp  IB   nb6  VSS 10u  1u   1  "feed cascode"
pmos MB7   vcp  vcp  xcp  VDD 10u  0.5u 1  "diode over the triode foot, gives vcp and xcp"
pmos MB8   xcp  vcp  VDD  VDD 2u   1u   1  "triode foot, holds xcp 0.11 to 0.14 V below VDD"
pmos MB3   vrc  vbp  VDD  VDD 10u  1u   1  "booster reference feed, IB/4"
nmos MB4   vrc  vrc  vrn  VSS 10u  1u   1  "diode over the triode foot"
nmos MB5   vrn  vrc  VSS  VSS 2u   2u   1  "triode foot, sets vrn, the sink drain, 0.10 to 0.14 V"

# ---------------------------------------------------------------------------
# Input pair and tail
# ---------------------------------------------------------------------------
nmos MT    tail vbn  VSS  VSS 80u  2u   8  "tail, 2 x IB, 0.11 V drain at ss_cold with 0.43 V gates"
nmos M1    foldn GP  tail VSS 20u  1u   2  "input, 10 um fingers for low VT, gm 230 uS at 10 uA"
nmos M2    foldp GN  tail VSS 20u  1u   2  "input, 10 um fingers for low VT, gm 230 uS at 10 uA"

# ---------------------------------------------------------------------------
# Folded cascode
# ---------------------------------------------------------------------------
pmos MP1   foldn vbp VDD  VDD 80u  1u   8  "source, 2 x IB, weak inversion for headroom"
pmos MP2   foldp vbp VDD  VDD 80u  1u   8  "source, 2 x IB, weak inversion for headroom"
pmos MP3   ON   gpn  foldn VDD 20u 0.5u 2  "PMOS cascode, IB, small gate for a fast booster"
pmos MP4   OP   gpp  foldp VDD 20u 0.5u 2  "PMOS cascode, IB, small gate for a fast booster"
nmos MN3   ON   gcn  sinkn VSS 20u 0.5u 2  "NMOS cascode, IB, small gate for a fast booster"
nmos MN4   OP   gcp  sinkp VSS 20u 0.5u 2  "NMOS cascode, IB, small gate for a fast booster"
nmos MC1   sinkn VCG VSS  VSS 40u  2u   4  "CMFB sink, all of IB, which halves the output common-mode error"
nmos MC2   sinkp VCG VSS  VSS 40u  2u   4  "CMFB sink, all of IB"

# ---------------------------------------------------------------------------
# NMOS cascode boosters
# ---------------------------------------------------------------------------
# The kit's NMOS reaches gm/gds of only 25 to 40 at these currents, so both
# cascodes are gain-boosted to keep 60 dB with the outputs 0.3 V from VDD/2.
pmos MAN5  tan  vbp  VDD  VDD 20u  1u   2  "booster tail, IB/2, puts the booster doublet above the loop crossover"
pmos MAN1  gcn  sinkn tan VDD 5u   0.5u 1  "booster input, sense"
pmos MAN2  dan  vrn  tan  VDD 5u   0.5u 1  "booster input, reference"
nmos MAN3  dan  dan  VSS  VSS 10u  2u   1  "booster mirror"
nmos MAN4  gcn  dan  VSS  VSS 10u  2u   1  "booster mirror"
pmos MAP5  tap  vbp  VDD  VDD 20u  1u   2  "booster tail, IB/2, as MAN5"
pmos MAP1  gcp  sinkp tap VDD 5u   0.5u 1  "booster input, sense"
pmos MAP2  dap  vrn  tap  VDD 5u   0.5u 1  "booster input, reference"
nmos MAP3  dap  dap  VSS  VSS 10u  2u   1  "booster mirror"
nmos MAP4  gcp  dap  VSS  VSS 10u  2u   1  "booster mirror"

# ---------------------------------------------------------------------------
# PMOS cascode boosters
# ---------------------------------------------------------------------------
# The folding nodes sit about 0.13 V below VDD, so source followers move them
# and their reference down into the input range of a PMOS pair.
nmos MFR   VDD  xcp  lsr  VSS 0.3u 0.5u 1  "reference level shift, 0.44 to 0.58 V over corners"
nmos MFRI  lsr  vbn  VSS  VSS 10u  2u   1  "shift sink, IB/4"
nmos MFN   VDD  foldn lsn VSS 0.3u 0.5u 1  "sense level shift, copy of MFR"
nmos MFNI  lsn  vbn  VSS  VSS 10u  2u   1  "shift sink"
pmos MBN5  tbn  vbp  VDD  VDD 20u  1u   2  "booster tail, IB/2, as MAN5"
pmos MBN1  gpn  lsn  tbn  VDD 5u   0.5u 1  "booster input, sense"
pmos MBN2  dbn  lsr  tbn  VDD 5u   0.5u 1  "booster input, reference"
nmos MBN3  dbn  dbn  VSS  VSS 10u  2u   1  "booster mirror"
nmos MBN4  gpn  dbn  VSS  VSS 10u  2u   1  "booster mirror"
nmos MFP   VDD  foldp lsp VSS 0.3u 0.5u 1  "sense level shift, copy of MFR"
nmos MFPI  lsp  vbn  VSS  VSS 10u  2u   1  "shift sink"
pmos MBP5  tbp  vbp  VDD  VDD 20u  1u   2  "booster tail, IB/2, as MAN5"
pmos MBP1  gpp  lsp  tbp  VDD 5u   0.5u 1  "booster input, sense"
pmos MBP2  dbp  lsr  tbp  VDD 5u   0.5u 1  "booster input, reference"
nmos MBP3  dbp  dbp  VSS  VSS 10u  2u   1  "booster mirror"
nmos MBP4  gpp  dbp  VSS  VSS 10u  2u   1  "booster mirror"

# Without a load of its own, the PMOS booster loop rings near 75 MHz at
# ff_hot, which is the OTA crossover with the feedback factor near 1, and
# costs about 12 degrees of margin in autozero and P1. A capacitor to VDD on
# each booster output gives that loop a dominant pole and keeps the cascode
# gate on the supply that its source follows.
mim  CBN   gpn  VDD  11.5u 11.5u "200 fF, booster output pole"
mim  CBP   gpp  VDD  11.5u 11.5u "200 fF, booster output pole"

# ---------------------------------------------------------------------------
# Output compensation
# ---------------------------------------------------------------------------
# A differential load sets the crossover below the boosters' doublets with
# the feedback factor near 1 (P1 and autozero). It loads the differential
# mode only, so the CMFB loop keeps its speed. The two units face opposite
# ways to keep the outputs balanced.
mim  CC1   OP   ON   7u 7u  "75 fF, 300 fF of differential load per side with CC2"
mim  CC2   ON   OP   7u 7u  "75 fF, bottom plate on the other output"

# ---------------------------------------------------------------------------
# Switched-capacitor CMFB
# ---------------------------------------------------------------------------
# The control node leaves the cell on two pins, VCS on the capacitor side and
# VCG at the sink gates, so that a testbench can break the CMFB loop between
# them. Every level above joins the two.
#
# The gates that pass VCM and the outputs have neither device above
# threshold near mid-supply at ss_cold. At 0.3 um they left each refresh
# capacitor 17 mV behind its output 120 ns into P2, a slow differential load
# on the integrator. At 2 um the lag is 0.4 mV after 80 ns.
mim  CM1   VCS  OP   5.7u 5.7u  "sense, 50 fF"
mim  CM2   VCS  ON   5.7u 5.7u  "sense, 50 fF"
mim  CR1   rbp  rtp  5.7u 5.7u  "refresh, 50 fF"
mim  CR2   rbn  rtn  5.7u 5.7u  "refresh, 50 fF"

nmos MS1N  rtp  P1   VCM  VSS 2u   0.13u 1 "refresh to VCM"
pmos MS1P  rtp  P1B  VCM  VDD 2u   0.13u 1 "refresh to VCM"
nmos MS2   rbp  P1   vbn  VSS 0.3u 0.13u 1 "refresh to the nominal sink bias"
nmos MS3N  rtp  P2   OP   VSS 2u   0.13u 1 "join the output"
pmos MS3P  rtp  P2B  OP   VDD 2u   0.13u 1 "join the output"
nmos MS4   rbp  P2   VCS  VSS 0.3u 0.13u 1 "join the control node"
nmos MS5N  rtn  P1   VCM  VSS 2u   0.13u 1 "refresh to VCM"
pmos MS5P  rtn  P1B  VCM  VDD 2u   0.13u 1 "refresh to VCM"
nmos MS6   rbn  P1   vbn  VSS 0.3u 0.13u 1 "refresh to the nominal sink bias"
nmos MS7N  rtn  P2   ON   VSS 2u   0.13u 1 "join the output"
pmos MS7P  rtn  P2B  ON   VDD 2u   0.13u 1 "join the output"
nmos MS8   rbn  P2   VCS  VSS 0.3u 0.13u 1 "join the control node"
