# ---------------------------------------------------------------------------
# comparator.tcl  preamplifier, StrongARM latch and NAND SR latch
# ---------------------------------------------------------------------------
cell comparator "Preamplifier, StrongARM latch and NAND SR latch"
pin io  VDD VSS
pin in  INP INN CLK
pin out Q QB

# ---------------------------------------------------------------------------
# Preamplifier
# ---------------------------------------------------------------------------
# The latch's kick lands on AP and AN. Only the overlap capacitance of MPA1
# and MPA2 carries it on to the integrator, which never sees the latch's
# drains swing.
nmos MPA1  AN   INP  PT   VSS 4u   2u    2 "input pair, 8 um2 for 1.4 mV sigma each, low VTH at 0.54 V"
nmos MPA2  AP   INN  PT   VSS 4u   2u    2 "input pair, 8 um2 for 1.4 mV sigma each, low VTH at 0.54 V"
nmos MPT   PT   VDD  VSS  VSS 0.5u 4u    1 "tail in triode from VDD on its gate, 6.6 to 11 uA over corners"
pmos MLD1  AN   AN   VDD  VDD 6u   1u    1 "diode load, wide for weak inversion, AN at 0.59 V at ss_cold"
pmos MLD2  AP   AP   VDD  VDD 6u   1u    1 "diode load, wide for weak inversion, AP at 0.59 V at ss_cold"
pmos MLX1  AN   AP   VDD  VDD 4.2u 1u    1 "cross load, 0.7 of the diode, gain 4.3 to 4.7 without hysteresis"
pmos MLX2  AP   AN   VDD  VDD 4.2u 1u    1 "cross load, 0.7 of the diode, gain 4.3 to 4.7 without hysteresis"

# ---------------------------------------------------------------------------
# StrongARM latch
# ---------------------------------------------------------------------------
# SN and SP must split before either falls to the buffers' threshold. With a
# 1/0.13 um tail and a 1/0.25 um PMOS latch both sagged to 0.6 V at ff_hot
# first, and the SR latch's state reached the decision as 3.8 uV of
# hysteresis.
nmos MINP  FN   AP   TAIL VSS 2u   0.5u  1 "latch input, its 3.9 mV sigma divided by the preamplifier gain"
nmos MINN  FP   AN   TAIL VSS 2u   0.5u  1 "latch input, its 3.9 mV sigma divided by the preamplifier gain"
nmos MTAIL TAIL CLK  VSS  VSS 0.5u 0.5u  1 "clocked tail, long so the pair integrates before the latch regenerates"
nmos MLN1  SN   SP   FN   VSS 1u   0.25u 1 "NMOS latch"
nmos MLN2  SP   SN   FP   VSS 1u   0.25u 1 "NMOS latch"
pmos MLP1  SN   SP   VDD  VDD 2u   0.13u 1 "PMOS latch, strong so SN and SP split near VDD"
pmos MLP2  SP   SN   VDD  VDD 2u   0.13u 1 "PMOS latch, strong so SN and SP split near VDD"

# ---------------------------------------------------------------------------
# Precharge
# ---------------------------------------------------------------------------
# Every precharged node has its own switch straight from VDD. Behind a series
# current limit the switch's channel charge was trapped on the node when P1
# rose, and pushed FN and FP to 1.74 V at ff_hot.
pmos MPSN  SN   CLK  VDD  VDD 0.5u 0.13u 1 "output precharge"
pmos MPSP  SP   CLK  VDD  VDD 0.5u 0.13u 1 "output precharge"
pmos MPFN  FN   CLK  VDD  VDD 0.5u 0.13u 1 "drain precharge"
pmos MPFP  FP   CLK  VDD  VDD 0.5u 0.13u 1 "drain precharge"

# ---------------------------------------------------------------------------
# SR latch
# ---------------------------------------------------------------------------
# SN and SP drive buffers, not the NAND gates, so their load does not depend
# on the state the latch holds. Driven directly, the Miller capacitance of
# the NAND inputs gave more than 1 mV of hysteresis.
stdcell buf_1   XBN {X SNB A SN}      VDD VSS "isolates SN from the latch state"
stdcell buf_1   XBP {X SPB A SP}      VDD VSS "isolates SP from the latch state"
stdcell nand2_1 XQ  {Y Q  A SNB B QB} VDD VSS "set side, Q rises when INP wins"
stdcell nand2_1 XQB {Y QB A SPB B Q}  VDD VSS "reset side"

# ---------------------------------------------------------------------------
# Wire loads
# ---------------------------------------------------------------------------
wire CAN AN VSS 2f "preamplifier to latch route"
wire CAP AP VSS 2f "preamplifier to latch route"
wire CSN SN VSS 2f "latch to buffer route"
wire CSP SP VSS 2f "latch to buffer route"
