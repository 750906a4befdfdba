.. ---------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=======================
orochargesar failures
=======================

Each entry names what failed, why, and what was changed. Entries are in the
order they were met.

1 Converter and benches
=======================

1.1 Transient crawled at 0.5 ns steps
   Cause: a ``.tran`` line with only a print step makes ngspice use that
   step as the largest time step, so 33 us took 15,000 points per 2 us.
   Fix: every long bench gives ``.tran 1n STOP 0 10n``.

1.2 Clock generator cost most of the transient
   Cause: forty kit delay cells (non-overlap and early-P2 lines) switched in
   sequence at every edge, each needing its own cluster of time points.
   Fix: rppd and cap_cmim RC delays squared by one buffer each. Two microseconds
   of the converter went from 180 s to 24 s of CPU.

1.3 Kit cell instances became RC lines
   Cause: the kit's cell symbols netlist the bare instance name, and a name
   starting with U is a uniform RC line in ngspice.
   Fix: the schematic writer prefixes x to every kit cell instance.

1.4 Sequencer counted clock edges twice
   Cause: an adc_bridge with in_low below in_high reports an unknown level in
   between, and Icarus takes 0 to x to 1 as two rising edges. A time point
   inside the band (from the clock generator's load) was enough. The first
   sign of it was a spurious edge when two d_cosim inputs moved together.
   Fix: all input bridges switch at one threshold, vdd/2. Found by the
   packets bench.

1.5 Icarus cannot run twice in one ngspice process
   Cause: d_cosim refuses a second analysis ("This VVP simulation has already
   run"), so alterparam and reset loops, and a ``run`` in ``.control`` beside
   a ``.tran`` line, fail.
   Fix: the threshold searches of adc_offset and adc_supply run inside one
   transient; a testbench sequencer (benches/search.sv) around sar_ctrl sets
   the input word before each conversion.

1.6 Timestep too small at clock edges
   Cause: a Newton attempt at a clock or P1 edge runs away in the kit's
   PSP103, which has no voltage limiting, to NaN, and ngspice-45 retries from
   that NaN until the step reaches its floor; 'cause unrecorded' is printed
   because NaN names no node. Which run stops depends on the whole step
   history, so the step settings once chosen deck by deck (first step 0.25
   or 1 ns, largest 5 or 10 ns) only moved the stops: the whole sign-off run
   of 25 Dec 2026 stopped 5 of its 62 runs, each at or just after a clock
   edge. In the ff_hot adc_static deck that stopped at 8.000 us the step
   into the edge was 7.5 ns long; a 1 ns largest step, or two extra
   breakpoints 1 and 2 ns ahead of every clock edge, ran through it, while a
   clock drawn as ten 0.1 ns segments per edge stopped at the same time
   point.
   Fix: one run line in benches/converter.inc for every converter bench, a
   0.25 ns first step and a 0.5 ns largest step, with chgtol = 1e-15 from
   the configuration (1.15). make robustness (32 inputs at three corners,
   twelve runs) stopped none at this setting, and 1 of 12 with chgtol =
   1e-14. Twelve runs are not a proof: the stop count of every later
   whole run is kept in the README. A conversion costs 156 s of CPU at tt
   on one quiet core, against 119 s with the old 10 ns largest step.

   In run F (README), which has the 0.5 ns largest step, three of the 30
   adc_offset samples stopped at 0.34, 6.18 and 11.18 us, each with the
   isolated-well diode of the input switch (xinp.xdi8) named as the trouble
   node; every other converter run of that sign-off ran to the end. Copies
   of the three decks with every clock edge 0.25 ns later ran to the end.

1.7 Probes of OUTP and OUTN broke the run
   Cause: a B source reading nodes inside sar_adc made the operating point and
   the transient start fail, and ngspice's vector parser refuses a name that
   ends in .op, such as xadc.xcore.op.
   Fix: the converter's output nets are OUTP and OUTN at the sar_adc level,
   and benches take differences in .meas param lines.

1.8 Flip and track switches opened in every non-overlap gap
   Cause: the drivers gated the conversion and track levels with P1 and P2
   only, so the bootstrapped switches opened and closed twice a period.
   Fix: the AND of the rising-edge and falling-edge levels holds each switch
   through the gaps, and the phases set only its first and last edge.

1.9 Bootstrapped sharing switch drained the chain
   Cause: a bootstrapped switch lifts its gate with charge drawn from its A
   side, and grounded its bottom plate while M4 still joined it to A. Between
   two held chain nodes this cost about 10 fC a cycle, giving step errors of
   up to 2.9 LSB at tt and 6.3 LSB at ff_hot (packets bench).
   Fix: the sharing switches are transmission gates with half-size dummies
   (swshare); in swboot, M1 waits for a delayed ONB; all four reference
   switches are the same bootstrapped cell, fed from their reference.

1.10 C1 leaked at ff_hot
   Cause: C1's precharge switch to VSS sat at Vgs = 0 with about 0.5 V across
   it for a whole period; at ff_hot the packets bench showed step errors
   growing to 0.86 LSB, against 0.40 LSB with the same models at 27 C, and
   static_codes missed by 1.74 LSB at ff_hot (bit 1 decided on the wrong side).
   Fix: a T-switch (swtee) whose middle node is held at VX while off, which
   brought the packet errors at ff_hot to 0.56 LSB.

1.11 Codes near full scale 1.7 LSB low
   Cause: adc_dynamic at tt gave 1.71 LSB (codes 238 and 17 for ideal 239.7
   and 15.3). Every packet came out 0.13 to 0.28 LSB too large, nearly the
   same for every bit, and near full scale all seven errors add. The 2 um
   bootstrapped reference switches release about 0.7 fC each onto the held
   chain node at every delivery, and that charge differs between the chain at
   VREF and the chain at VSS (body effect, and a gate swing of VREF + VDD
   against VDD), so the difference stays in the next share. A replay of the
   SAR search with the packets bench's errors gave the same eight codes.
   Fix: a separate cell swref with a 0.5 um switch for the three reference
   and precharge switches, and 0.5 um devices in C1's T-switch so both nodes
   of each chain keep equal junctions. Packet errors fell to 0.03 to 0.09 LSB
   at tt and -0.01 to 0.17 LSB at ff_hot, and adc_dynamic at tt to 0.90 LSB.

1.12 A repeated offset trial decided the other way
   Cause: a threshold within 50 uV of the repeated input. In the whole
   sign-off run of 25 Dec 2026, mismatch sample 23 of the old adc_offset
   decided its first trial (input word 128, 0.117 mV) low and the repeat of
   that input high, so the bench printed 1e6 mV. A rerun of that deck with
   its waveforms saved (run s23/c) shows OUTP - OUTN before the bit-7
   decision at 91.6 uV in the first trial, decided low, and at 44.0 uV in
   the repeat, decided high: the comparator's threshold moved by about
   50 uV (0.01 LSB) between the two, with the previous decision or the
   state 1.7 us after power-up, and this sample's threshold lay inside that
   band. The old deck started from the settled state (run s23/b, the start
   of 1.13 on the old circuit) decided the same two ways.
   Fix: the new search voids a repeat that decides otherwise only when the
   first input lies outside the final bracket (+-0.59 mV of the threshold
   found, +-0.88 mV since 1.18), where a memory that large would move the offset figure;
   tests/cases/search_sim holds both cases.

1.13 Converter benches did not start from the settled state
   Cause: under uic the kit's MIM capacitors and MOS gates start from
   internal nodes (node 1 behind 55 mohm, the gate node behind the gate
   resistance) at zero, so an .ic on the outer node is pulled down at once:
   an .ic of 0.5 V on a 40/2 um gate read 0.13 V at the first time point.
   The 50 ns supply ramp pulled VCM down through its 300 kohm divider, the
   CMFB refresh capacitors drew on it, the empty array poured about 0.3 pC
   into VX, and the OTA's bias lines took a period at ss_cold to charge while
   its outputs ran to 1 V and took eight periods to come back. At the first
   sample VCM was 9 mV low and VX 4 mV high, and int_step at ss_cold saw its
   output common mode 38 mV high.
   Fix: the supply is at its working level from the start; the VCM divider
   is 75 kohm a half (0.23 us with its decoupling, and under 2 mV of sag
   from the CMFB load); every bench starts from an operating point in which
   only the nodes without a DC path are held (boost gates of the switches on
   in reset, the array, the OTA outputs and the CMFB control node). The
   start errors at the first sample are now below 0.3 mV and 0.01 % (int_step,
   all three corners), and the output common mode is within 8 mV of its
   settled value.

1.14 int_step ran twice
   Cause: in batch mode ngspice runs a deck's .control section and then its
   .tran line, and d_cosim refuses a second run, so the second transient ran
   without a sequencer.
   Fix: the control section runs the shared .tran itself and ends with quit.

1.15 A looser charge tolerance stopped a run
   Cause: chgtol = 1e-14 takes 30 % of the time points out of a conversion
   (116 s against 156 s of CPU for one conversion), but it lets the step
   grow through fast edges on femtofarad nodes. With the 0.5 ns largest step,
   make robustness stopped 1 of its 12 runs (tt, set 2, at 13.34 us, 6.5 ns
   after a clock edge, where P1 rises) and chgtol = 1e-15 stopped none of the
   same 12; the codes of the runs that both finished differed in one
   conversion by one code.
   Fix: chgtol stays at 1e-15.

1.16 Offset at the last decision of 5 to 8 mV
   Cause: In adc_offset at tt (run off30, the first six
   finished mismatch samples on the extracted OTA) the bit-7 thresholds lie
   between -2.9 and +2.9 mV, but the conversion of 0 V gives codes 126, 128
   and 129, and the integrator output before the last decision lies within
   2 mV of zero on every sample, where an exact array leaves -4.69 mV for
   codes 128 and 129 and +4.69 mV for 126. The packets of bits 6 to 1 thus
   add up to 3 to 5 mV more than the bit-7 packet less one LSB, a narrow
   code pair at mid-scale. The bench's drift term compares the last decision
   with the ideal array, so it carries that error (+3.8 to +5.6 mV for codes
   128 and 129, -5.0 and -5.2 mV for 126) into offset_mv, which reads -7.6
   to +8.2 mV. The whole sign-off run of 25 Dec gave a sigma of 7.09 mV over
   30 samples against the 6 mV row.
   The packets bench at tt with the 0.6/1.2 um sharing gates (run pk_now)
   gave step errors of -0.014, +0.036, +0.121, +0.185, +0.225, +0.248 and
   +0.262 LSB for packets 1 to 7, so packets 2 to 7 were 1.08 LSB too large
   in sum, against 0.47 LSB with the 0.3/0.6 um sharing gates (run pk1).
   The rest switches of C2 and C4 open on P1B, 150 ps before SH falls, and
   SHB rose 87 ps ahead of SH. The sharing gate thus opened with the X plate
   of C2 (C4) floating, and its NMOS dummies on both sides turned on while
   the switch still conducted. Both drew their charge through the switch
   from C1 and C3, whose side holds about 20 times the capacitance of the
   floating side, while the switch's own channel charge split between the
   two sides. The floating side is reset by its reference switch, but C1 and
   C3 keep the difference for the next share. At tt each share left C3
   1.23 mV high and C1 0.11 mV low, so the negative chain's share voltage
   rose by 0.25 mV a cycle and the positive chain's fell by 0.84 mV, and
   the two add in the differential packet (probe deck of the packets bench
   without the mixed copy, schematic).
   Fix: SH comes from an and2 and SHB from an inverter behind it, so SH
   leads SHB at both edges (82 ps at tt, 138 ps at ss_cold, 54 ps at
   ff_hot). The switch NMOS now opens first, and each dummy takes its charge
   from its own node. C1 and C3 both fall, by 0.78 and 2.0 mV a share at tt,
   and the two chains' share voltages drift together (1.18 and 1.39 mV a
   cycle), which the differential packet does not see. The sharing gate
   sizes are unchanged, so the third share at ss_cold still finishes. The
   packets bench on the schematic gave the step errors below, in LSB.

   .. list-table::
      :header-rows: 1

      * - Corner (run)
        - 1
        - 2
        - 3
        - 4
        - 5
        - 6
        - 7
        - Sum 2 to 7
      * - tt (h_pkt/order_tt)
        - -0.013
        - +0.035
        - +0.023
        - +0.002
        - -0.011
        - -0.017
        - -0.020
        - +0.011
      * - ss_cold (h_pkt/order_ss)
        - -0.002
        - +0.034
        - -0.071
        - -0.032
        - -0.044
        - -0.066
        - -0.075
        - -0.252
      * - ff_hot (h_pkt/order_ff)
        - -0.070
        - -0.009
        - +0.006
        - +0.018
        - +0.036
        - +0.056
        - +0.074
        - +0.180

   The mixed copy agrees within 0.0002 LSB at every packet. The common-mode
   charge of packet 7 grew from 0.38 to 0.96 fC at tt, because both chains
   now lose charge at each share. int_step at ss_cold (run h_pkt/order_int_ss)
   met its four rows, with the first packet at 0.045 LSB. In the whole run
   of 25 Dec with this change (run F in the README), the last decision's
   offset reads -7.5 to +7.2 mV with a drift of -1.2 to +0.8 mV, and the 30
   samples give a sigma of 3.44 mV against 6 mV (three of them from reruns
   after ngspice stops, see 1.6). adc_static's worst error fell from 0.74 to
   0.31 LSB at tt and ss_cold, and adc_dynamic's from 0.90 to 0.42 LSB.

1.17 Misses at the crossings
   Cause: not analysed yet. make crossings (25 Dec, before the sharing drive
   change, schematic with the extracted OTA) left int_step at ff, 1.08 V,
   85 C with a 0.65 V input common mode 13.2 mV short of the +-0.3 V swing
   about mid-supply, and ngspice stopped the comparator bench at ss_hot_low
   and ff_hot_low with the runaway of 1.6.
   Fix: none yet; both stand in signoff/pending.

1.18 CI time-out
   Cause: the whole .ci/run of the commit after run F did not finish within
   CI's 7,200 s; run F itself had taken 6,929 s here, so a few percent of
   machine speed decided it. 795 CPU minutes went into the sign-off, three
   quarters in the mismatch samples of adc_supply and adc_offset, and the
   adc_static run at 0.65 V input common mode, started after every other
   run, ran alone for its last nine minutes.
   Fix, in part: the offset search halves a bracket of +-1.5 LSB in three
   bit-7 trials instead of +-2 LSB in four, so each sample runs 33.5
   periods instead of 38.5 and ends within 0.88 mV of its threshold instead
   of 0.59 mV; the 0.65 V common-mode row reads a bench of its own
   (adc_static_cm), which signoff still starts after the rows of the
   specification. The solver settings below were tried and dropped, so
   the converter benches run as in run F; the whole run was not repeated
   with them.
   - KLU: the same Newton iterations as the sparse solver at a sixth less
     CPU. Its operating point failed for offset sample 13 on nearly
     singular matrices (a nodeset of the reset state of the switch drive
     cured that), and at ff_hot it settled on the zero-current state of
     the self-biased reference, which the sparse solver does not: the
     whole run with KLU and Gear (run H, 26 Dec) read start_bias_pct = 100
     at ff_hot and 8 SOA violations in
     adc_soa's start-up there. Nodesets of the bias nodes did not move it;
     gminsteps = 20 did at ff_hot but failed the operating point at tt.
   - Trapezoidal integration, a further sixth: the 30 offset samples agreed
     with Gear's within 0.23 mV, and make robustness stopped none of its 12
     runs, but the whole run with it (run G, cut off after 47 minutes)
     stopped adc_supply at ss_cold, adc_power and 4 of the first 18 offset
     samples, each with every node at NaN.
   The commit with these settings (0e07de6) passed CI in 6,053 s. The
   next whole run here (run I, 26 Dec, after the CMFB gate change of 2.34)
   took 217 minutes, with every converter run up to twice as long as in
   run F at an unchanged count of time points, and signoff stopped
   adc_static at ss_cold and adc_dynamic at their 60-minute limit. The
   time therefore depends on the machine as much as on the decks.
   The commit after run I (404521c) did not finish CI within 7,200 s. On
   27 Dec a 16-period copy of adc_static at tt from run F's commit
   (061215f) and one from the present commit ran side by side in 459 and
   449 s, with 21,637 and 21,617 accepted time points, so the circuit costs
   what it did in run F (about 28 s a period here, against about 17 s in
   run F's table). A three-period copy took 89 s alone at 00:30 and 61 s
   at 01:45, so the machine's speed moves by a half within hours. On the
   16-period copy chgtol = 1e-14 ran in 350 s, a 1 ns largest step in
   408 s and both in 304 s, with the same code; neither was taken, for the
   stops of 1.6 and 1.15. The 0.65 V common-mode row, which signoff starts
   last, runs its eight inputs as two runs of four (half = 1 and 2), so
   that it ends beside the short benches instead of alone.
   Run K (27 Dec, commit 383f188) had not ended after 182 minutes, with 60
   of its 72 runs finished, every figure among them equal to run I's;
   signoff stopped adc_power at its 60-minute limit there, so every
   converter bench now has 90 minutes a run.
   Also tried on 27 Dec and dropped: a 2 ns largest step with breakpoints
   2, 1 and 0.5 ns ahead of every clock edge. With the 0.5 ns cap, 600 of
   the 1,400 time points of a period lie at the cap in the 290 ns between
   the clock edges; the rest lie in the 20 ns after each edge, where the
   kit cells of the clock generator and drivers switch in sequence. On a
   6-period copy of adc_static at tt (the OTA extracted, every other cell
   from its schematic, as in every run here) the setting took the Newton iterations
   from 26,485 to 21,467 (19 %), and X+ moved by at most 60 uV; a 5 ns cap
   took 23 %, and a comb of breakpoints every 0.5 ns through the 24 ns
   after each edge 14 %, as each breakpoint restarts the step at 0.1 ns.
   Of the first six adc_offset samples with it, five read within 0.05 mV
   of run K and ngspice stopped sample 3 at 7.84 us, 8.9 ns after a clock
   edge, on the isolated-well diode of the input switch (xinp.xdi8), the
   node of run F's three stops. A rerun of that deck with the switch's
   nodes saved stopped at the same time point: there the isolated p-well
   of XM8 (node MID of swboot) floated at 1.04 V with XM8 and XM9 off,
   held only by junction leakage, as it does in every tracking phase (1.04
   to 1.12 V), and the step had grown to 0.3 ns with no edge near. That
   high-impedance node is the likely weak point of the Newton solve; it is
   not mended yet. The present decks ran to the end in runs
   I and K with the same figures, and a deck's run is repeatable, so they
   stay as they are. Run L (27 Dec, commit 9e9a757) ran the whole
   .ci/run in 191 minutes with every row measured and every figure equal
   to runs I and K; its runs took 1,484 minutes of the eight cores.
   Three more changes were tried later on 27 Dec, each on copies outside
   the repository, and dropped; the decks and cells are those of run L.
   - A PMOS from VDD to MID, gated by ONB, that holds MID and the
     isolated well at VDD while the switch is on, with a 1 ns largest
     step and chgtol = 1e-14: it converted +0.2357 V to the same code
     (178) as the present cell in a 14-period deck at the present
     settings, but all eight make-robustness runs at tt and ss_cold (sets
     1 to 4) stopped, between 0.34 and 13.34 us, each 6.5 to 11.1 ns after
     a clock edge, where P1, the drivers, the flip switches and the
     comparator switch in turn. A held MID did not make the larger steps
     safe, so it is not the cause of the stops.
   - A step guard: two 1 pF capacitors on sources that swing as a sine
     and a cosine of 3 ns period through the 42 ns around every clock
     edge, so that the truncation error keeps the step near 0.3 ns there,
     with a 5 ns largest step between the edges. A first version whose
     windows ended abruptly stopped at the end of a window. With smooth
     windows, a 14-period deck at tt (one conversion of +0.2357 V, code
     178) took 15,932 accepted and 6,146 rejected time points and 64,580
     Newton iterations, 1,138 points and 4,613 iterations a period,
     against 1,280 and 4,417 for the present setting in a 6-period copy
     of the same deck: no gain.
   - chgtol = 1e-14 with the present 0.5 ns largest step, on adc_offset's
     samples at tt: of the first ten, sample 1 stopped at 0.340 us and
     sample 2 at 8.007 us, each about 6.6 ns after a clock edge, where P1
     rises.
   The 6-period copy at tt with every node saved shows where the time
   goes: 785 of the 1,280 accepted points a period are steps under
   0.45 ns, and the node that moves most at each of them lies in the
   drivers (295 a period), the clock generator (289), the comparator (80)
   or the switch cells (69). No cell holds more than 45 (the buffer that
   squares the clock generator's P1 delay), so no single cell accounts
   for the time; it is spread over the hundred or so kit-cell transitions
   that follow each clock edge, each resolved in steps of about 5 ps.
   In run M the last runs to end were the two halves of adc_static_cm and
   the three comparator runs, all started after the offset samples. A
   0.1 ns largest step in the comparator bench, in place of its 0.05 ns,
   took its tt and ss_cold runs from about 8.5 to 5.6 minutes with the
   same decisions (none wrong), but ngspice stopped its ff_hot run at
   5.50 us ('timestep too small' on node vdd), so the bench keeps its step.

1.19 The power bench ran a sequencer that did not convert
   Cause: Yosys 0.69 writes keep second in the gate-level header of
   sar_ctrl, and sequencer_cells.inc instanced the synthesised netlist by
   position in the RTL's order. The comparator's Q drove rst_n, keep drove
   the reset source's node and the logic's comp input sat on the undriven
   TRACK net. adc_power converted 0.1 V to code 0 and its 190.9 uW (run F)
   came from that state; power_average.tcl reads charges alone and nothing
   checked the codes.
   Fix: logic_spice.tcl writes the subcircuit's ports in the RTL's order
   and refuses a netlist whose ports differ from the RTL's, and the project
   row power_codes holds adc_power's two codes to 1.5 LSB. The first
   conversion of a 14-period copy of adc_power at tt (26 Dec, extracted
   OTA before the change of 2.34, every other cell from its schematic)
   gave code 0 with the old port order and 149 with the new (ideal
   148.83).

1.20 The SOA bench ran without its sequencer under a path with capitals
   Cause: scripts/soa_check.tcl wrote the d_cosim image of sar_ctrl into
   its deck as an absolute path under the project's root, and ngspice
   reads a model line in lower case. Run M (27 Dec) ran from a clone in
   /work/ci_M, so Icarus was asked for /work/ci_m/build/rtl/sar_ctrl.vvp
   and could not open it. At tt and ff_hot the converter then ran without
   a sequencer, converted +0.6 and -0.6 V to codes 0 and 0, and the SOA
   check passed on that circuit; at ss_cold ngspice waited for the
   sequencer until signoff's 45-minute limit stopped it. The decks that
   signoff runs itself were not touched, because signoff copies each
   image into the run folder under a name of its own.
   Fix: soa_check.tcl copies every d_cosim image into its run folder under
   a lower-case name and fails when one cannot be read, and the project
   row soa_codes holds the two codes of the SOA bench within 1.5 LSB of
   255 and 0. The cases cosim_image and cosim_missing of
   tests/cases/soa_check cover the copy. In a copy of the project under a
   folder with capitals, the cosim_image case raised TRACK to 1.2 V with
   the new script; the old script could not open the image there and its
   ngspice had not ended after a minute when it was stopped.

2 Blocks
========

2.1 Bias current followed VDD
   Cause: without a cascode, IB moved 4% per 100 mV of VDD.
   Fix: cascode MC2, with its gate from the drop across RC.

2.2 Start-up pull-up drew current for ever
   Cause: with its gate on VSS the pull-up drew 0.29 to 0.35 uA.
   Fix: its gate moved to VC; it draws 18 to 35 nA.

2.3 VX sagged under the switching load
   Cause: 4 uA in the VX divider let the worst-case load pull VX 12 mV low.
   Fix: 6 uA and 12 pF, which keeps it within 9.4 mV.

2.4 Comparator hysteresis
   Cause: the SR latch loaded SN and SP by its state, giving more than 1 mV
   of hysteresis.
   Fix: a buf_1 on each of SN and SP.

2.5 Comparator kickback
   Cause: short, strong precharge and tail devices kicked 40 to 60 mV into a
   20 kohm, 0.3 pF source.
   Fix: minimum-length switches in series with long-channel current limits,
   16 to 23 mV of common-mode kick.

2.6 Comparator precharge overshoot
   Cause: long-channel PMOS precharge switches injected enough charge to push
   SN and FN to 1.8 V.
   Fix: short switches with a separate current limit.

2.7 Comparator output sagged while held
   Cause: one precharge limit shared by four nodes let the high output sag to
   0.8 V at tt.
   Fix: separate limits for SN and SP.

2.8 OTA gain 48 to 50 dB
   Cause: sg13_lv NMOS reach only 25 to 40 in gm/gds even at L = 2 um.
   Fix: both cascodes gain-boosted.

2.9 PMOS cascode booster had no headroom
   Cause: the folding node sits 0.13 V below VDD.
   Fix: an NMOS source follower shifts it into a PMOS-input booster.

2.10 Follower shift too large at ff_hot
   Cause: a 0.5/4 follower shifted 0.79 V and drove the booster to its rail.
   Fix: 0.3/0.5 at IB/4, shifting 0.44 to 0.58 V.

2.11 OTA bias feed ran 42% high
   Cause: drain-voltage dependence of L = 1 um NMOS.
   Fix: L = 2 um mirrors, feeds cascoded from the stacked IB diode.

2.12 Narrow fingers carried too little current
   Cause: 5 um fingers ran 3.6 times lower current than 10 um fingers at the
   same Vgs (narrow-width threshold rise).
   Fix: 10 um fingers throughout the OTA.

2.13 OTA settling tail
   Cause: a 1 mV tail with a 40 ns time constant, the gain boosters' doublet
   near 2 to 3 MHz.
   Fix: booster tails at IB/2 and 150 fF of differential compensation moved
   the doublet above the loop crossover (2.16).

2.14 Loop bench found a false operating point
   Cause: a search over 0 to 0.7 VDD converged to an output common mode of
   0.85 V at ss_cold.
   Fix: sweeps within 0.12 V of vbn, and the figure fails when the output
   common mode is more than 0.1 V from VCM.

2.15 int_step read a tail as settled
   Cause: the 0.1 % band was taken around the output at the end of the same
   phase, so a tail still moving there passed; at ss_cold the bench read
   91.7 ns where the tail ran on for another 13 ns.
   Fix: the clock is held low from 5.85 periods so that the cycle-3 P2 runs
   on to 2.35 us, the band is taken around that held value, and a packet more
   than 0.25 LSB off VREF/2 fails the settling figure.

2.16 P1 and autozero phase margins of 52 to 56 degrees
   Cause: with the feedback factor near 1 the boosters' doublet sat at the
   loop crossover. Twice the booster current made P1 worse (41 degrees), four
   times gave 31 degrees.
   Fix: 150 fF of differential load (two 75 fF units between the outputs,
   facing opposite ways) with the booster tails at IB/2: P1 65 to 75 degrees
   at every corner.

2.17 Output common mode 16 mV high at ss_cold, 18 mV low at ff_hot
   Cause: the fixed sinks ran in triode at an 87 mV drain at ss_cold, and the
   switched-capacitor CMFB cannot correct the sink-gate offset that results.
   A longer tail device (120/3 um) was tried and dropped: it ran at 2.7 IB
   because longer channels have lower thresholds.
   Fix: the CMFB sinks carry all of IB and the fixed sinks are gone, which
   halves the error.

2.18 ota_loop read a common-mode phase of -819 degrees
   Cause: a bench constant r1 shared its name with capnet's chain node r1, so
   the AC return current used that node's voltage.
   Fix: the constant is rseries.

2.19 Autozero loop margin of 18.5 degrees at ss_cold
   Cause: the autozero transmission gate was 108 to 118 kohm at ss_cold,
   where each device has under 0.1 V of overdrive at mid-supply; 60 degrees
   needs at most 9.8 kohm at ss_cold and 2.2 kohm at ff_hot.
   Fix: see the switch cells.


2.20 Comparator drain nodes past 1.6 V
   Cause: each precharge switch sat behind a 0.3/8 um current limit, so its
   channel and overlap charge was trapped on FN and FP when P1 rose; they
   reached 1.70 V at ff_hot.
   Fix: every precharged node has its own 0.5/0.13 um PMOS straight from VDD.

2.21 Comparator kickback of 2 to 3.6 mV on the integrator
   Cause: after regeneration the losing drain node falls fast while cut from
   its output, and the input pair's gate-drain capacitance puts that swing on
   O+ and O- while the decision is made.
   Fix: a static preamplifier ahead of the StrongARM latch, so only its
   overlap capacitance reaches the integrator: at most 0.05 mV.

2.22 Comparator hysteresis with a fast latch
   Cause: with a 1/0.13 um tail and a 1/0.25 um PMOS latch, SN and SP both
   sagged to 0.6 V at ff_hot before splitting, below the buffer threshold,
   so the SR latch's state-dependent load reached the decision: the
   thresholds moved 3.8 uV either way.
   Fix: a 0.5/0.5 um tail and a 2/0.13 um PMOS latch.

2.23 Comparator bench moved its held input
   Cause: 1 Gohm paths from the gates to their outputs leaked charge onto the
   held integrator gates after full-scale cycles (1 to 2 mV), and the default
   reltol let the held charge drift 1.2 mV over the run.
   Fix: the integrator's DC paths are 1 MH inductors, and the bench runs at
   reltol = 1e-5; its SR latches start from .ic, since .nodeset left them
   metastable.

2.24 Packet 3 a whole LSB short at ss_cold
   Cause: make robustness gave a sawtooth of code errors at ss_cold, up to
   2.3 LSB, jumping at every code where bit 5 turns on; the eight static_codes
   inputs had missed it. The packets bench at ss_cold put packet 3 at
   -0.97 LSB: the positive chain's third share sits near 0.52 V, where at
   1.08 V and -40 C neither device of the 0.3/0.6 um sharing gate has any
   overdrive, so the share did not finish within P1.
   Fix: sharing gates of 0.6/1.2 um. Packets at ss_cold are then within
   0.18 LSB; at ff_hot the largest (packet 7) grows from about 0.2 to
   0.28 LSB with the extra charge and leakage. 1.5 times the width still
   left packet 3 at -0.22 LSB, and four times gave 0.40 LSB at ss_cold.

2.25 Discharge cascode past the junction limit
   Cause: the cascode M8 of the bootstrapped switch had its drain junction on
   the substrate under the whole boosted gate: VDB 2.07 V at ff_hot (1.77 V
   in swref).
   Fix: M8 sits in an isolated p-well (the kit's isolbox, ring on VDD) tied
   to its own source, which stays near VDD - Vth.

2.26 Precharge switch VGD of 1.67 V at ff_hot
   Cause: the boosted gate rose to VREF + VDD in 0.1 ns while C3 was still
   near VSS.
   Fix: M1 holds the bottom plate while the gate rises to VDD, and a weak
   0.3/0.5 um M4 then raises it, so the far side charges while the gate
   rises: VGD stays within 1.45 V.

2.27 Bottom plates 0.5 V below VSS
   Cause: switches reclosed 1 to 3 ns after short gaps of the drivers, and
   at ss_cold M1 released the plate before the gate had risen. Long delay
   inverters behind M1 also pushed their output 0.4 V below VSS with their
   channel charge.
   Fix: P1H, P1 held about 6 ns past its fall, bridges the gaps of the track
   and flip levels, and M1's delay comes from a 12 fF gate capacitor behind
   two short inverters.

2.28 Kit driver cells at 1.61 V
   Cause: P2E in the middle of a three-high stack of the and3 and nand3
   delivery gates lifted the floating stack nodes to 1.61 V, and a phase on
   a rail-side input pushed its stack node below VSS.
   Fix: DELIVER and Q are combined first and P2E enters a two-input gate
   next to its output; every phase drives the input next to the output.

2.29 First packet 0.35 LSB small at ff_hot
   Cause: PRB rose a stage ahead of PR and tied C1 to BIAS for 0.1 ns.
   Fix: PR and PRB each come one stage from the same node. The precharge
   enable also takes SAMPLE, HOLD or P1H, so the precharge switches open
   once a cycle and their boost capacitors charge after the reset; before,
   C3 reached only 0.36 V in the first conversion at ss_cold.

2.30 Autozero opened after X reset at ff_hot
   Cause: the bootstrapped autozero switch turns off 20 ps slower than the
   transmission gate it replaced.
   Fix: X reset waits four cells behind P2E, about 60 ps after autozero.

2.31 SOA lines from rejected iterates
   Cause: the kit's PSP103 prints a line for every evaluation past a limit,
   and rejected Newton iterates reach 2 to 5 V on logic cells, so a run whose
   accepted waveforms stay within 1.53 V (ff_hot) printed 3,000 to 100,000
   such lines.
   Fix: see the SOA row in signoff/pending.

2.32 Autozero margin of 57.4 degrees at ff_hot
   Cause: the bootstrapped autozero switch is faster than the transmission
   gate it replaced, so the loop crossover in autozero moved up to about
   75 MHz, where the PMOS cascode boosters ring for lack of a load of their
   own (ota_loop, ff_hot: P1 62.7, autozero 57.4 degrees).
   Fix: 200 fF from each booster output to VDD gives that loop a dominant
   pole. ota_loop on the extracted OTA then reads P1 71.4 and autozero 68.8
   degrees at ff_hot, and 75.3 and 72.8 degrees at ss_cold. The OTA grew
   from 7,532 to 8,021 um2.

2.33 ota_loop and ota_gain found no operating point at ss_cold
   Cause: an on bootstrapped switch keeps its boost capacitor on no DC path,
   and both benches start with the autozero switches on. Every phase margin
   read -1 degree in the whole sign-off run of 25 Dec.
   Fix: each boost capacitor is held at 0.8 VDD through a high resistance,
   10 Mohm in the autozero cases of ota_loop (acting below 200 kHz) and
   1 Gohm in ota_gain, and opened where the switch recharges it itself.

2.34 Settling past 120 ns for packets that cross mid-supply
   Cause: the CMFB gates that join each refresh capacitor to VCM in P1 and
   to its output in P2 were 0.3/0.13 um transmission gates, and near
   mid-supply at ss_cold neither device is above threshold. The refresh
   capacitors lagged their outputs by 17 mV 120 ns into P2, decaying with
   about 43 ns, and drew a slow differential current from the integrator.
   int_step stepped only +0.55 V, whose outputs stay far from mid-supply;
   at +0.2357 V both outputs cross it and the output left the 0.1 % band
   until the end of the phase (156 ns, extracted OTA, ss_cold, 26 Dec).
   Fix: 2/0.13 um gates on both sides of each refresh capacitor (1 um gave
   83.3 ns and 2 um 77.3 ns on the OTA schematic), and the project row
   integrator_settling_mid times +0.2357 V at every corner. On the
   extracted OTA int_step reads 87.7 ns at +0.2357 V and 78.3 ns at
   +0.55 V at ss_cold (signoff sim, 26 Dec).

3 Layout
========

3.1 Isolated-NMOS rules on the discharge cascode
   Cause: M8's isolated p-well was first drawn with Magic's deep n-well
   proportions, 1.0 um of nBuLay around the active area and a 0.79 um ring,
   and failed nmosi.b, nmosi.c and nmosi.d.
   Fix: 1.24 um of nBuLay around the active area, 0.39 um to the NWell and a
   ring overlapping nBuLay by 0.65 um; the box is 4.71 um by 4.28 um, which
   the schematic's 4 um isolbox does not yet follow.

3.2 Boosted gate coupled to MID
   Cause: MID's Metal4 stub ran 0.4 um beside G's and gave G 4.41 fF, 1.1 fF
   of it to MID.
   Fix: MID leaves over the top of the ring, 2 um from G; G has 3.76 fF.

3.3 Switch cells refused by LVS
   Cause: the 2 fF cparasitic wire load on swboot's G is an ideal element,
   and signoff's schematic reader refuses the kit's isolbox (DI8 of swboot,
   swref and swgate), which Magic draws but extracts no device for.
   Fix: the wire load left the table. The three bootstrapped cells match
   only against copies of their netlists without DI8; the isolbox stays in
   the product's schematics (signoff/pending, drawn_core).

3.4 Plates coupled across the rows of the array
   Cause: with a 1 um row gap the facing 15 um plate edges coupled about
   0.8 fF between bottom plates of neighbouring rows (BP to R1, R1 to R2)
   and 0.75 fF between top plates (XN to ZP, VX to XP).
   Fix: a VSS fence of Metal5 and TopMetal1 in every row gap, widened to
   3.4 um; its TopMetal1 runs 1 um past the last TopVia1 (TV1.d, TM1.a).

3.5 Sharing nodes of unequal capacitance
   Cause: C1 sits a row above C2, so R1's trunk was longer, and R2 had a
   shield on one side only: 8.8 fF against 6.0 fF, a 0.46% error in every
   share.
   Fix: shields on both sides of every chain trunk, and the R2 and R4
   trunks extended as dead ends; R1 and R2 now carry 13.25 fF each, within
   0.01 fF on the extraction.

3.6 The OTA benches lost the array's wire loads
   Cause: the wire loads moved from capnet to sar_net for LVS, while
   ota_gain and ota_loop instantiate capnet directly (ota_loop at ss_cold:
   P1 margin 75.27 to 74.77 degrees).
   Fix: both benches carry the twelve loads themselves.

3.7 Corridor lines drawn inside a reference switch
   Cause: the array's VSS and VX port positions were taken in the array's
   own coordinates, so two core lines crossed xref4; LVS merged its TOP
   with VSS and its ONBN with VX, and DRC flagged M3.b.
   Fix: the array's axis position is subtracted.

3.8 Chain, reference and gate lines coupled in the core
   Cause: neighbouring tracks gave R3 to R4 4.8 fF, R2 to VREF 4.7 fF,
   R4 to Y2 2.9 fF and VX to IN 8.4 fF, and the gate lines at 0.6 um
   spacing carried 64 to 88 fF each.
   Fix: each chain node, the plate nodes, VREF and VX have a track kind of
   their own, VX leaves 5 um from the gate exits, and the gate lines run
   1.5 um apart (45 to 58 fF).

3.9 The extracted core converts 4.74 LSB off
   Cause: not found. adc_static at tt on the core's C-only extraction, made
   against its netlist without the isolbox, gave codes 8, 40, 74, 106, 144,
   176, 210 and 242 (4.74 LSB at the fourth input, 0.31 LSB on the
   schematic); halving the gate-line coupling left it unchanged. The wiring
   on X, Z, B and the outputs is 48 to 75 fF a net, against schematic
   estimates of 4 to 15 fF, and is symmetric within about 1 fF.
   Fix: none yet (signoff/pending, drawn_core).
