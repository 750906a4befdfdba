.. ---------------------------------------------------------------------------
.. design_review.rst  review findings, fixes and the runs that cover them
.. ---------------------------------------------------------------------------

==============================
orochargesar design review
==============================

1 Findings on the plan
======================

The plan was reviewed before design work by readers who had only the
specification and the plan. Their findings, and the cases found in a second
reading of the plan, are kept below with the fix taken and the test or run
that covers each. A run named here is the one recorded in section 3; "pending"
means the covering part is not built yet and stands in signoff/pending.

The following table lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Positive packets carried the sharing node's parasitic into X and
       negative ones did not; +0.55 V converted 2 LSB low at tt and ff_hot.
     - serious
     - X plates rest while sharing and move to X only to deliver; reference
       plates are driven from VREF or VSS at delivery. Both nodes of a chain
       carry one bootstrapped reference switch (0.5 um, swref) and one side
       of the sharing gate.
     - static_codes (adc_static); packets bench at tt and ff_hot (section 3);
       model_agreement pending
   * - 2
     - The OTA offset entered every delivery, so the bit-0 decision saw about
       4.5 Vos and adc_offset, reading bit 7 only, reported 3.3 mV for a true
       5.8 mV.
     - serious
     - Autozeroed integrator with Coff per side and an NMOS-input OTA;
       adc_offset reports the offset at the last decision (bit-7 threshold
       less the integrator's drift to the last decision) and checks that a
       repeated trial decides the same.
     - offset_sigma (adc_offset, 30 fixed-seed samples); a recorded
       adc_static run on one fixed-seed sample is pending
   * - 3
     - X after the flip fell to -0.11 V at 1.08 V, and off switches at X
       leaked; long-channel low-threshold switches on C1 and C3 leaked 3.7 LSB.
     - serious
     - X reset to VX = VREF/3, X plates rest on VX (section 2, case 1); every
       device whose drain or source reaches X, Coff's gate plate, a chain
       node or a delivering plate has L = 0.13 um.
     - adc_static prints the X range (x_low_v, x_high_v) at every corner;
       tests/cases/held_nodes runs scripts/held_nodes.tcl on sar_net in
       make test; the crossings run with mismatch is pending
   * - 4
     - The SNDR budget was miscomputed; the real margin was 0.4 dB.
     - moderate
     - C_u = 300 fF, corrected budget, gain error moved to the static budget.
     - sndr pending (model not built)
   * - 5
     - Settling was planned to exactly 120 ns on schematic loads, with the
       slew charge undercounted.
     - serious
     - Designed to 100 ns at ss_cold with cap wcs; gm >= 110 uS and 8 uA slew
       per side.
     - integrator_settling (int_step) at every corner; on the extracted core
       pending
   * - 6
     - The CI CPU budget was unmeasured and could reach 34 minutes.
     - serious
     - One 4 us conversion timed at tt and ss_cold; the threshold searches
       cut each trial after the bit-7 decision.
     - README CI table (measured rate); whole .ci/run time recorded there
   * - 7
     - Capturing Q on the rising edge raced the comparator firing on it.
     - moderate
     - sar_ctrl captures Q on the falling edge; the comparator fires on P1.
     - adc_static at ff_hot; logic_bench pending
   * - 8
     - adc_supply at Vin = 0 sat on the 127/128 edge, and two arbitrary ripple
       phases could both miss the decisions.
     - moderate
     - Input at the centre of code 128 as the sample sees it; ripple edges
       after the comparator edges of cycles 9 and 10 and before P2E falls
       ending cycle 1, both polarities; residue shift printed beside the code
       shift.
     - supply_ripple and supply_ripple_mismatch (adc_supply)
   * - 9
     - adc_dynamic's power left the logic out.
     - moderate
     - adc_power runs sar_ctrl as its synthesised kit cells on transistors.
     - power (adc_power)
   * - 10
     - Sharing-switch charge lengthened both packets of a step, about 0.26 LSB
       a late bit.
     - moderate
     - Sharing switches are transmission gates with half-size dummies on both
       sides; a bootstrapped sharing switch was tried and drew charge from the
       chain (doc/failures.rst 1.9).
     - packets bench (section 3)

The following table lists the cases of the second reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold with 0.65 V input common mode, X plates moving from VSS to X
       at each delivery would pull X's common mode to 0.01 V and the OTA gates
       to 0.39 V.
     - serious
     - All X plates rest on VX, so a delivery moves X's common mode toward VX
       instead of toward VSS.
     - static_codes_cm_high (adc_static at ss_cold, 0.65 V input common
       mode); X range printed by adc_static
   * - 2
     - bias_start measured to 90% of the final current of the ramped run, so a
       core stuck near zero current passed.
     - serious
     - The working current comes from a second copy forced on at the same
       corner; the figure fails when the ramped copy never reaches 90% of it.
     - bias_startup (bias_start)
   * - 3
     - adc_supply could place its ripple edges where only bit 0 can flip.
     - moderate
     - Three edge phases in both polarities, worst reported (finding 8).
     - supply_ripple (adc_supply)
   * - 4
     - SNDR from one fixed-seed capacitor draw can pass on a lucky draw.
     - moderate
     - The model must average the error power over many fixed-seed draws (for
       example 200) before computing sndr_db.
     - sndr pending; the rule is written in its pending row

The design departs from the plan in the ways listed in section 2, so the
built plan (doc/architecture.rst) was reviewed again by one reader who had
only the specification and that plan. The following table lists what that
reading found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold with 0.65 V input common mode the OTA gates sit near
       0.43 V after the flip, which the plan's headroom budget (gates at
       VDD/2) does not cover; the tail might leave saturation.
     - serious (as reported)
     - None to the circuit: the OTA was designed for it. Its tail keeps
       0.111 V of Vds against 0.095 V of Vdsat with 0.43 V gates at ss_cold
       and carries 16.9 uA (scratch run of the OTA block). Referring the CMFB
       to the input common mode during track is kept as the alternative.
     - static_codes_cm_high and integrator_settling_cm_high (ss_cold,
       0.65 V)
   * - 2
     - The hold term track AND sample of the track switches lasted until
       track fell on the logic edge, so autozero, X reset and input switches
       could all open together, and the input switch could open before X
       reset.
     - moderate
     - sar_ctrl gives keep, a falling-edge level that ends at the falling
       edge of cycle 1; the hold term is track AND keep, so P2E, P2E + 0.2 ns
       and P2 alone end the track.
     - adc_static, adc_dynamic (sampling at every corner); no separate test
       of the edge order
   * - 3
     - Stability is shown at a feedback factor near 0.5 only; autozero runs
       near 1 through the transmission gate and P1 of a conversion near 0.7.
     - moderate
     - Not yet: the converter runs at every corner, which a ringing autozero
       would upset, but no phase margin is shown there.
     - pending (ota_loop_configurations)
   * - 4
     - The noise budget leaves out the noise stored when the autozero opens,
       about 0.4 mV rms input-referred; expected SNDR falls by about 0.3 dB.
     - minor
     - To be taken into the model's noise parameters.
     - pending (model)

The same reading noted that C3 and the negative chain's gate still leak at
ff_hot (the packets bench agrees, section 3), that P2L and the delayed P2E
come from the drivers, and that the bootstrapped gates reach about 2.0 V at
ff_hot, where a cascode keeps each discharge device below VDD. The pending
list holds the first of these.

The first transistor cut was reviewed again, with int_step, ota_loop and
bias_start run at ss_cold and ff_hot, and the change to the plan that
followed was read by one fresh reader (C1 to C4). The following table lists
those findings with the fix taken and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Devices past 1.6 V: the boost's discharge cascode at 2.07 V VDB,
       swref's gate at 1.77 V, the comparator's drain nodes at 1.74 V and
       kit driver cells at 1.61 V VDS at ff_hot.
     - serious
     - Discharge cascode in an isolated p-well tied to its source; the
       bottom plate held while the gate rises; drivers with every phase next
       to the output and DELIVER combined before P2E; comparator precharge
       straight from VDD (doc/failures.rst 2.20, 2.25 to 2.28). The kit's
       SOA lines count rejected Newton iterates too (2.31), so the check
       takes the six terminal pairs of every device at accepted time points.
     - soa_violations (adc_soa with scripts/soa_check.tcl, every corner,
       inputs at both ends of their range); comparator_soa
   * - R2
     - The power-up .ic did nothing under uic; VCM 0.1 V low at ss_cold.
     - serious
     - Operating-point start with only the nodes without a DC path held;
       no supply ramp; VCM divider of 75 kohm a half (1.13).
     - start_bias, start_vcm, start_vx (adc_static, every corner); the start
       errors printed by every converter bench
   * - R3
     - int_step measured against the end of its own phase and never checked
       the step.
     - serious
     - The clock is held so the phase runs on; the band is taken around the
       held value; the packet is checked against VREF/2 (2.15).
     - integrator_settling, integrator_settling_cm_high, integrator_packet,
       integrator_swing
   * - R4
     - Comparator kickback of 1.9 to 5 mV during the decision.
     - serious
     - Static preamplifier ahead of the StrongARM latch (2.21); a 1 mV limit
       derived from the offset and static budgets.
     - comparator_kickback (comparator bench on the integrator, every
       corner)
   * - R5
     - CMFB refresh moved the output common mode 94 mV at the start of P2.
     - moderate
     - None to the refresh capacitors: the jump came from the unsettled
       start. From the settled state the excursion is about 25 to 37 mV,
       and smaller refresh capacitors only slowed the recovery.
     - cm_excursion_mv printed by int_step; integrator_swing
   * - R6
     - bias_start checked only the first rise of the current.
     - moderate
     - Final current against the forced copy and the start-up injector's
       final current as figures.
     - bias_final_current, bias_startup_off
   * - R7
     - ota_gain and ota_loop took an ideal IB, their own VCM and switch
       drive beyond the rails.
     - moderate
     - Both take IB, VCM and VX from the bias cell and drive their switches
       from the rails; ota_loop breaks the common-mode loop between the
       OTA's two CMFB control pins, so it runs on the extracted OTA.
     - ota_dc_gain, ota_stability, cmfb_stability, ota_stability_p1,
       ota_stability_autozero
   * - R8
     - ngspice stopped 5 of 62 runs with 'timestep too small'.
     - serious
     - One run line for every converter bench: 0.5 ns largest step with
       chgtol = 1e-15 (1.6, 1.15).
     - make robustness (stop count in the README); the stop count of the
       whole sign-off run in the README
   * - R9
     - A sign-off cost 666 CPU-minutes, 93 minutes of wall time.
     - serious
     - adc_offset's search bracketed from the sample's own conversion (33.5
       periods, was 59.5), adc_supply without a search (85.6 periods, was
       143.5); sample counts and corners unchanged.
     - the README's CPU table from the last whole run
   * - C1
     - The plan still said the X plates rest on VSS.
     - serious (text)
     - The plan says VX.
     - static_codes_cm_high, integrator_settling_cm_high
   * - C2
     - The CPU budget could not be met at the first cut's rate.
     - serious
     - Shorter searches (R9); the offset's samples at ss_cold and ff_hot run
       outside CI.
     - the README's CPU table; make offset-corners
   * - C3
     - A boost capped below VDD has no source.
     - serious
     - Not taken: VGS stays VDD, and VGB above 1.6 V is accepted only on a
       bootstrapped gate while its channel is on.
     - soa_violations (the check applies that exception only while the
       channel is on)
   * - C4
     - The autozero switches were missing from the switch rule; a 200 kohm
       gate leaves about 8 degrees of margin.
     - moderate
     - The autozero switch is a bootstrapped 1/0.13 um NMOS boosted from the
       OTA output (1.7 kohm at ss_cold).
     - ota_stability_autozero (ota_loop, autozero configuration, every
       corner)

The plan as changed for the bootstrapped switches, the driver cells and the
OTA compensation was read once more by one fresh reader, who worked its cases
with estimated parasitics (C5 to C11). The following table lists those
findings with the fix taken or the reason for none, and the test or run that
covers each. Figures named there are from the runs of 25 Dec 2026 on the
extracted OTA and the schematic of the other cells, one bench at one corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C5
     - With a 0.65 V input common mode at ss_cold the NMOS tail keeps 68 to
       117 mV, the tail current falls to about 4 uA a side and settling
       moves to about 111 ns.
     - medium
     - None taken: the case is simulated on transistors at 0.65 V, where
       int_step settles in 83.2 ns at ss_cold (ota_loop and int_step runs of
       the booster capacitor change).
     - integrator_settling_cm_high, static_codes_cm_high
   * - C6
     - The feedback factor is 0.80 in P1 and 1.0 in autozero, so margins fall
       below the delivery phase's; the booster loops have no row.
     - medium
     - 150 fF differential load and 200 fF on each booster output
       (doc/failures.rst 2.16, 2.32). A booster loop row is not built.
     - ota_stability_p1 (71.4 deg), ota_stability_autozero (68.8 deg),
       cmfb_stability; booster loops in signoff/pending (booster_loops)
   * - C7
     - C3 can leak through its reference switch at ff_hot with a 0.55 V input
       common mode; the estimate is 0.43 LSB for a 0.13 um switch and
       3.5 LSB for 0.5 um.
     - medium
     - Not taken yet: the reference switch of C3 is the 0.5 um swref. The
       static codes at ff_hot with a 0.6 V common mode are within 0.74 LSB
       (run F in the README), and the 0.55 V case is not run.
     - static_codes at ff_hot; the 0.55 V case in signoff/pending
       (c3_leakage_cm_low)
   * - C8
     - About 1,600 us of converter time per sign-off takes 99 minutes or
       more on 8 cores against the 30-minute aim.
     - medium
     - Partly taken: the offset search starts from the sample's own
       conversion and cuts each trial at bit 7, and the sequencer runs in
       d_cosim. The 0.5 ns largest step stays, because it is the only setting
       that removed the ngspice stops (doc/failures.rst 1.6).
     - README section 4 (CPU table of the last whole run); ci_time in
       signoff/pending
   * - C9
     - One ripple phase hits the same clock edges in every conversion, and
       the shift against the ideal code would fail on offset alone.
     - medium
     - None needed: adc_supply runs three ripple phases one clock period
       apart with both polarities, and takes the shift against a clean
       conversion of the same sample.
     - supply_ripple, supply_ripple_mismatch
   * - C10
     - Every converter run starts with the CMFB node held at its settled
       value, so no run shows the common-mode loop leaving a rail from a
       supply ramp.
     - medium
     - Not taken yet.
     - cmfb_startup in signoff/pending
   * - C11
     - The plan gives no itemized error, headroom or settling budget; the
       recomputed noise and mismatch total is 0.70 mV against 1.33 mV.
     - low
     - The budget goes into the datasheet with the model that reads its
       terms from the block benches.
     - model and sndr in signoff/pending

A packet that crosses mid-supply was found after the first cut and is listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss_cold +0.2357 V takes both outputs across mid-supply, where the
       0.3 um CMFB gates have no overdrive; settling took 156 ns.
     - serious
     - 2/0.13 um CMFB gates: 87.7 ns on the extracted OTA.
     - integrator_settling_mid (int_step at +0.2357 V, every corner)

2 Changes to the plan
=====================

The design departs from the plan where the plan left a hazard or a choice.

* X plates of C1 to C4 rest on VX, not VSS (second reading, case 1).
* sar_ctrl gives levels for both edges: track, conv, pre and share change
  after the rising edge and are gated with P1; sample, keep, hold and deliver
  change after the falling edge and are gated with P2. The sampling edges
  (autozero, X reset, input) are phase edges; the end of the flip and of the
  precharge fall on logic edges, where no charge is being held.
* The comparator fires on P1, not on CLK, so Q cannot change before P2 of the
  previous cycle has ended.
* Delivery switches follow P2E, and the reference plates a late-rising P2, so
  each X plate joins X before its reference plate moves and leaves X before
  the reference switch releases its charge.
* Sharing switches are transmission gates with dummies, not bootstrapped
  switches (doc/failures.rst 1.9).
* The reference and precharge switches of the chains are a 0.5 um copy of
  the bootstrapped switch (swref), as the 2 um switch released a different
  charge on each chain at every delivery (doc/failures.rst 1.11).

3 Recorded runs
===============

The packets bench (capacitor network and switches alone, X held at VX by a
bench source that stands in for the OTA's virtual ground) gave the step
errors below, in LSB, each packet's integrator step against VREF/2^j. All
runs are ``signoff sim signoff/orochargesar.toml packets`` on the schematic,
with the sharing gates of NMOS 0.3 um and PMOS 0.6 um and the T-switch on C1.
The first two rows had 2 um reference switches; the last two have the
0.5 um swref cell now in the design (doc/failures.rst 1.11). The errors grow
with j because each share still loses a little charge; the part that depends
on temperature is leakage, the rest charge injection.

.. list-table::
   :header-rows: 1

   * - Packet
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt, 2 um
     - 0.133
     - 0.204
     - 0.240
     - 0.257
     - 0.267
     - 0.272
     - 0.276
   * - ff_hot, 2 um
     - 0.060
     - 0.151
     - 0.228
     - 0.311
     - 0.404
     - 0.493
     - 0.563
   * - tt, swref
     - 0.027
     - 0.055
     - 0.071
     - 0.079
     - 0.083
     - 0.085
     - 0.087
   * - ff_hot, swref
     - -0.014
     - 0.025
     - 0.061
     - 0.093
     - 0.122
     - 0.148
     - 0.167

With 2 um reference switches the seven errors added up to 1.65 LSB at tt near
full scale, where every decision has the same sign, and adc_dynamic missed
conversion_typical with 1.71 LSB; a replay of the SAR search with these
errors gave the same codes. The sum of the swref errors is 0.49 LSB at tt
and 0.60 LSB at ff_hot.

adc_static prints the range of X+ over the eight conversions (finding 3).
With the swref cells it gave, on the schematic, 0.006 to 0.348 V at tt,
-0.032 to 0.362 V at ss_cold, -0.065 to 0.376 V at ss_cold with 0.65 V input
common mode, and 0.041 to 0.360 V at ff_hot (the ff_hot run is the copy with
a 5 ns largest step, as the bench's own run stops there; doc/failures.rst
1.6). X thus goes 65 mV below VSS at ss_cold; the current of the junctions
it forward-biases was not simulated on its own, and the codes of that run
(static_codes_cm_high, 1.17 LSB) include its effect.

Earlier cuts gave, at ff_hot, up to 6.3 LSB with bootstrapped sharing
switches, 1.0 LSB with 1 um sharing gates and 0.86 LSB before the T-switch
(doc/failures.rst 1.9 and 1.10).
