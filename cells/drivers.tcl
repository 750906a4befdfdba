# ---------------------------------------------------------------------------
# drivers.tcl  switch gate drivers from phases, levels and decision
# ---------------------------------------------------------------------------
cell drivers "Switch gates from phases, sequencer levels and Q"
pin io VDD VSS
pin in P1 P1B P2 P2E TRACK SAMPLE KEEP CONV HOLD PRE SHARE DELIVER Q QB
pin out IN INB FL FLB XR XRB AZ AZB PR PRB SH SHB RF RFB RS RSB ST STB CR CRB

# Track and conversion levels
# A rising-edge level AND a falling-edge level holds the track and flip
# switches through the non-overlap gaps, and P1H, which falls about 6 ns
# after P1, bridges the gaps where the falling-edge level is still changing:
# the first gap of a track or a conversion and the last gap of a track.
# Without it those switches opened and closed again within a nanosecond, and
# the quick reclosing pulled their boot capacitors' bottom plates below VSS.
# KEEP ends at the falling edge of cycle 1, so the phases alone end the
# track: autozero, X reset and input switches open on P2E, P2E + 0.4 ns and
# P2, never on a logic edge.
rppd RH P1 P1RC VSS 0.5u 60u 2 "105 kohm with 120 fF: 6.4 ns to mid-supply at ff_hot, bcs, twice the non-overlap"
mim CH P1RC VSS 8.9u 8.9u "120 fF"
stdcell buf_1 UHD {A P1RC X P1DLY} VDD VSS "squares the RC edge"
stdcell or2_1 UH {A P1 B P1DLY X P1H} VDD VSS "rises with P1, falls 6 ns after it"
stdcell o21ai_1 UTS {A1 KEEP A2 P1H B1 TRACK Y TRACKB} VDD VSS "track level, gap-free until P2 rises in cycle 1"
stdcell inv_1 UTSI {A TRACKB Y TRACKING} VDD VSS "four driver inputs"
stdcell o21ai_1 UCH {A1 HOLD A2 P1H B1 CONV Y CONVB} VDD VSS "conversion level, gap-free"
stdcell inv_1 UCHI {A CONVB Y CONVERTING} VDD VSS "one driver input"

# Input pins
# Every phase drives the kit gate's input next to its output (A, A1, and B1
# of a221oi) and the level the input next to the rail. A phase on
# the rail side left the node between the two devices floating at VSS, and
# the phase's falling edge pushed it below VSS.

# Input switches: track in P1 and P2, open with P2
stdcell a221oi_1 UIN {A1 P1 A2 TRACK B1 P2 B2 SAMPLE C1 TRACKING Y INB} VDD VSS "two bootstrap inputs, 5 fF"
stdcell inv_1 UINI {A INB Y IN} VDD VSS "two bootstrap inputs, 5 fF"

# Flip switches: conversion in P1 and P2
stdcell a221oi_1 UFL {A1 P1 A2 CONV B1 P2 B2 HOLD C1 CONVERTING Y FLB} VDD VSS "two bootstrap inputs"
stdcell inv_1 UFLI {A FLB Y FL} VDD VSS "two bootstrap inputs"

# Autozero opens first, on P2E
stdcell a221oi_1 UAZ {A1 P1 A2 TRACK B1 P2E B2 SAMPLE C1 TRACKING Y AZB} VDD VSS "two bootstrap inputs"
stdcell inv_1 UAZI {A AZB Y AZ} VDD VSS "two bootstrap inputs"

# X reset opens next, on P2E delayed by four cells
# The bootstrapped autozero switch opens about 60 ps after its drive falls, so
# two cells no longer kept X reset behind it at ff_hot.
stdcell buf_1 UXD1 {A P2E X P2EL1} VDD VSS "first of four"
stdcell buf_1 UXD2 {A P2EL1 X P2EL2} VDD VSS "second"
stdcell buf_1 UXD3 {A P2EL2 X P2EL3} VDD VSS "third"
stdcell buf_1 UXD4 {A P2EL3 X P2ED} VDD VSS "fourth, X reset then opens 60 ps after autozero and 0.3 ns ahead of P2 at ff_hot"
stdcell a221oi_1 UXR {A1 P1 A2 TRACK B1 P2ED B2 SAMPLE C1 TRACKING Y XRB} VDD VSS "two reset switches with dummies"
stdcell inv_1 UXRI {A XRB Y XR} VDD VSS "two reset switches"

# Chain precharge
# PRE alone held the precharge switches on from power-up, so their boot
# capacitors never charged; unboosted at ss_cold, C3 reached only 0.36 V in
# the first conversion. HOLD, SAMPLE and P1H together cover every cycle from
# 11 to 2 once the sequencer runs, so in operation the precharge is on without
# a break and ends on the logic edge that starts cycle 3, as before. Out of
# reset both levels are low, and the precharge waits for the first P1.
# PR and PRB come from one node through one stage each: with PRB a stage
# ahead of PR, C1's T-switch tied C1 to its BIAS for 0.1 ns at the end of the
# precharge, and the first packet came out 0.35 LSB small at ff_hot.
stdcell or2_1 UPRL {A SAMPLE B HOLD X PRLEVEL} VDD VSS "falling-edge levels of cycles 11 to 2"
stdcell o21ai_1 UPRN {A1 PRLEVEL A2 P1H B1 PRE Y PRENB} VDD VSS "precharge enable, inverted"
stdcell inv_1 UPRI {A PRENB Y PREN} VDD VSS "precharge enable"
stdcell buf_1 UPR {A PREN X PR} VDD VSS "precharge switches of both chains"
stdcell inv_1 UPRB {A PREN Y PRB} VDD VSS "their complements and dummies"

# Sharing in P1
# SH leads SHB at both edges, so each sharing gate's dummies take their charge
# from their own node after the switch has opened. The rest switches open
# before the sharing gates and leave C2 and C4 floating, and dummies that
# turned on while the switch still conducted drew their charge from C1 and
# C3, which carried it into every later packet (0.26 LSB at packet 7).
stdcell and2_1 USH {A P1 B SHARE X SH} VDD VSS "two sharing gates"
stdcell inv_1 USHB {A SH Y SHB} VDD VSS "two sharing gates, one stage behind SH"

# Reference plates driven from a late P2 so the X plates connect first
stdcell buf_1 URD1 {A P2 X P2D1} VDD VSS "first of two for the late rise"
stdcell buf_1 URD2 {A P2D1 X P2D} VDD VSS "0.15 ns late rise at ff_hot"
stdcell and2_1 URL {A P2D B P2 X P2L} VDD VSS "rises late, falls with P2 after the X plates opened on P2E"
stdcell a21oi_1 URF {A1 P2L A2 DELIVER B1 PREN Y RFB} VDD VSS "reference drive of C2 and C4 plates"
stdcell inv_1 URFI {A RFB Y RF} VDD VSS "reference drive of C2 and C4 plates"

# X plates of C2 and C4 rest on VX except in delivery P2
stdcell nand2_1 URS {A P1B B DELIVER Y RS} VDD VSS "rest switches, on in P1 and outside deliveries"
stdcell inv_1 URSI {A RS Y RSB} VDD VSS "rest dummies"

# Delivery straight or crossed by the decision
# The decision and DELIVER are combined first, so that P2E drives the device
# next to each gate's output. In a three-high stack with P2E in the middle,
# its rising edge lifted the floating nodes beside it to 1.61 V.
stdcell and2_1 UDQ {A Q B DELIVER X DQ} VDD VSS "delivery straight"
stdcell and2_1 UDQB {A QB B DELIVER X DQB} VDD VSS "delivery crossed"
stdcell and2_1 UST {A P2E B DQ X ST} VDD VSS "C2 to X+ and C4 to X- when Q"
stdcell nand2_1 USTB {A P2E B DQ Y STB} VDD VSS "their dummies"
stdcell and2_1 UCR {A P2E B DQB X CR} VDD VSS "C2 to X- and C4 to X+ when QB"
stdcell nand2_1 UCRB {A P2E B DQB Y CRB} VDD VSS "their dummies"

# Wire loads
foreach net {IN INB FL FLB XR XRB AZ AZB PR PRB SH SHB RF RFB RS RSB ST STB CR CRB} {
    wire W$net $net VSS 10f "gate line across the core"
}
