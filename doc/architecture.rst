.. ---------------------------------------------------------------------------
.. architecture.rst  converter as built: operation, blocks and timing
.. ---------------------------------------------------------------------------

===========================
orochargesar architecture
===========================

1 Converter
===========

orochargesar is an 8-bit, 250 kS/s differential SAR ADC for IHP SG13G2 at
1.2 V (1.08 to 1.32 V, -40 to 85 C). The DAC is the switched-capacitor
integrator of "Design of Low Power Successive Approximation Register
Analog-to-Digital Converter" (Jagadish D. N., thesis, chapter 4) in
differential form. The sampled input sits on the integrating capacitors
Cint, so the integrator output is the residue at every step. Two chains of
two 300 fF units halve a reference charge by passive sharing at every bit
cycle, and the integrator adds or subtracts that packet according to the last
decision.

The bench supplies VDD, VSS, the 0.6 V reference VREF through 20 ohm with no
decoupling, as in every testbench that holds the converter, and a 3 MHz clock.
Full scale is +-0.6 V differential, so 1 LSB is 4.6875 mV. The input common
mode is 0.6 V +- 50 mV, driven through 1 kohm per side. Twelve clock periods
make one conversion.

2 Operation
===========

P1 is CLK high and P2 is CLK low, with 4 to 8 ns of non-overlap from clkgen.
P2E is P2 with its falling edge 0.75 to 1.5 ns early. The following table
gives the cycle plan.

.. list-table::
   :header-rows: 1

   * - Cycles
     - P1
     - P2
   * - 11, 0, 1
     - Track. Cint bottom plates follow the input, X held at VX, each OTA gate
       tied to its own-side output (autozero), both chains precharged.
     - Track continues. At the end autozero opens on P2E, X reset 0.2 ns
       later, the input switches with P2.
   * - 2
     - Cint flips onto the OTA outputs; both chains stay precharged.
     - Settling continues.
   * - 3 to 9
     - The comparator fires on the rising edge of P1. C1 shares with C2, C3
       with C4.
     - sar_ctrl captures Q on the falling edge of CLK. C2 and C4 deliver into
       X+ and X-, straight when Q is high, crossed when low.
   * - 10
     - Bit 0 is decided.
     - Bit 0 is captured; no packet follows.

Each sharing capacitor has an X plate and a reference plate. The X plates of
C1 and C3 sit on VX; those of C2 and C4 rest on VX except while delivering.
C1's reference plate precharges to VSS and C2's to VREF, so the positive
chain shares between VREF/2 and VREF; C3 and C4 mirror this between VSS and
VREF/2. At each delivery C2's reference plate is driven back to VREF and C4's
to VSS, so the j-th packet is C_u VREF/2^j with its parasitic charged from the
reference. With Cint = 2 C_u per side, the steps of OUTP - OUTN are VREF/2^j,
0.3 V down to 4.69 mV.

The integrator is autozeroed: Coff (one unit per side) sits between X and the
OTA gate, so X is a virtual ground free of the OTA offset. X is reset to
VX = VREF/3. After the flip X's common mode is VX + VDD/2 - Vin,cm, and the
OTA gates sit at VDD - Vin,cm (0.43 V at ss_cold and 0.65 V input common
mode). Each delivery moves X's common mode toward VX.

3 Sequencer and switch timing
=============================

sar_ctrl counts cycles on the rising edge and gives two sets of levels. Those
changed by the rising edge are gated with P1 in the drivers, those changed by
the falling edge with P2 or P2E, so the sampling edges are phase edges. The
end of the flip and of the precharge fall on logic edges, where no charge is
held. The following table lists the levels.

.. list-table::
   :header-rows: 1

   * - Level
     - Edge
     - Cycles
   * - track
     - rising
     - 11, 0, 1
   * - sample
     - falling
     - 11, 0, 1
   * - keep
     - falling
     - 11, 0
   * - conv
     - rising
     - 2 to 10
   * - hold
     - falling
     - 2 to 10
   * - pre
     - rising
     - 11, 0, 1, 2
   * - share
     - rising
     - 3 to 9
   * - deliver
     - falling
     - 3 to 9
   * - done, data[7:0]
     - rising
     - 11

The drivers combine them as follows. P1H is P1 held about 6 ns past its fall
by an RC. The AND of track and keep or P1H (and of conv and hold or P1H)
holds a switch through the non-overlap gaps; keep ends a cycle early, so the
phases alone end the track. Every phase enters its gate next to the output,
and DELIVER is combined with Q before P2E, so no stack node of a kit cell
floats past a rail.

.. list-table::
   :header-rows: 1

   * - Switches
     - Gate
   * - input (bootstrapped)
     - track P1 + sample P2 + track (keep + P1H)
   * - flip (bootstrapped)
     - conv P1 + hold P2 + conv (hold + P1H)
   * - autozero (bootstrapped, boost from the OTA output)
     - track P1 + sample P2E + track (keep + P1H)
   * - X reset (NMOS with dummies)
     - track P1 + sample P2E delayed by four cells + track (keep + P1H)
   * - chain precharge: C1 to VSS (T-switch), C3 to VREF (small bootstrapped, swref)
     - pre (sample + hold + P1H)
   * - sharing (transmission gates with dummies)
     - share P1
   * - C2 to VREF, C4 to VSS (small bootstrapped, swref)
     - pre (sample + hold + P1H) + deliver P2L, where P2L rises 0.3 ns after P2
   * - C2 and C4 X plates to VX
     - P1 + not deliver
   * - C2 to X+ and C4 to X- / crossed
     - deliver P2E Q / deliver P2E QB

The comparator fires on P1, so Q changes only after P2 has ended. Q reaches
the delivery switches through gates only. Each X plate joins X before its
reference plate moves (P2L rises late) and leaves X before the reference
switch opens (P2E falls early).

4 Blocks and ports
==================

Leaf cells are xschem schematics in cells/, written from device tables; the
levels above are hand-written SPICE in spice/. The following table lists the
blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Kind
     - Ports
   * - ota
     - leaf (drawn)
     - VDD VSS GP GN OP ON VCM IB P1 P1B P2 P2B VCS VCG
   * - bias
     - leaf
     - VDD VSS VREF IB VCM VX
   * - comparator
     - leaf
     - VDD VSS INP INN CLK Q QB
   * - swboot, swref, swnmos, swgate, swshare, swtee
     - leaves
     - A B ON ONB and supplies (swtee: BIAS)
   * - capnet
     - leaf
     - XP XN BP BN ZP ZN R1 R2 R3 R4 Y2 Y4 VX VSS
   * - clkgen
     - leaf
     - VDD VSS CLK P1 P1B P2 P2B P2E
   * - drivers
     - leaf
     - VDD VSS, phases, levels, Q QB, twenty switch gates
   * - sar_net, sar_core
     - SPICE
     - capacitor network and switches; with the OTA, the core
   * - sar_adc
     - SPICE
     - VDD VSS VREF INP INN CLK TRACK SAMPLE KEEP CONV HOLD PRE SHARE DELIVER Q QB
   * - sar_ctrl
     - SystemVerilog
     - clk rst_n comp track sample keep conv hold pre share deliver done data[7:0]

The OTA is an NMOS-input folded cascode with gain-boosted cascodes, 150 fF
of differential output compensation and a switched-capacitor CMFB whose
sinks carry all of IB; OP - ON = A (GP - GN), and X+ reaches it at GN. The
CMFB control node leaves the cell on two pins, VCS on the capacitor side and
VCG on the sink gates, which the core joins, so that the common-mode loop can
be broken at the cell's edge. The OTA is drawn in layout/sar_core.tcl and
simulated from its extraction. The bias is a constant-gm beta multiplier on
rppd with start-up, IB = 10 uA at tt, VCM = VDD/2 from a 75 kohm rppd
divider and VX = VREF/3, both decoupled. The comparator is a static
preamplifier (NMOS pair of 4/2 um) ahead of a StrongARM latch, with a NAND SR
latch. The bootstrapped switches keep VGS = VDD; the discharge cascode of
each sits in an isolated p-well tied to its source, so no substrate junction
sees the boosted gate.

5 Budgets
=========

The error, settling and headroom budgets are those of the plan: 1.3 mV rms
for noise and mismatch at -1 dBFS, settling designed to 100 ns at ss_cold with
cap wcs, gm >= 110 uS and 8 uA of slew current per side. The power budget is
345 uW against the 480 uW row.

6 Verification
==============

Every converter bench includes benches/converter.inc, which starts the run
from an operating point with only the nodes that have no DC path held (the
boost gates of the switches that are on in reset, the array as the track
leaves it, the OTA outputs and the CMFB control node), and runs one .tran
line: a 0.25 ns first step and a 0.5 ns largest step, with chgtol = 1e-15.
The bias core current, VCM and VX at the first sample are held to 1 % and
1 mV of a late sample by project rows.

adc_offset converts 0 V first, which places the last decision's threshold
within an LSB, then halves a bracket of +-1.5 LSB in three bit-7 trials and
repeats the first. The offset is the bit-7 threshold less the integrator's
drift from the flip to the last decision in that first conversion.
adc_supply converts at the centre of code 128 of an ideal converter, without
a search: a sample's own offset moves the input off that centre, which can
only make a two-code shift easier. adc_soa converts with each input at both
ends of its range. make robustness converts 32 inputs at every corner, and
make crossings runs the block benches at the crossings of the supply,
temperature and passive ranges; both run outside CI.

