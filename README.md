# orochargesar

orochargesar is an 8-bit, 250 kS/s differential successive-approximation ADC
for IHP SG13G2 at 1.2 V. It is the RSSI and envelope converter of a sub-GHz
radio SoC. In place of a binary-weighted array it uses the switched-capacitor
integrator SAR: two chains of two 300 fF unit capacitors halve a reference
charge at each bit cycle, and a fully differential autozeroed integrator adds
or subtracts that packet from the sampled input. The reference sees only four
unit capacitors.

```
 INP/INN ─▶ bootstrapped switches ─▶ Cint+/Cint- ─┐
                                                  ▼
 VREF ─▶ C1/C2 (+) C3/C4 (-) sharing ─▶ X+/X- ─▶ Coff ─▶ folded-cascode OTA ─▶ OUTP/OUTN ─▶ StrongARM ─▶ Q
               ▲                                            ▲ SC CMFB ◀─ VCM           │
               │ drivers ◀─ clkgen ◀─ CLK                   │ bias: constant gm, VCM, VX│
               └──────────── sar_ctrl (SystemVerilog: levels, DONE, D[7:0]) ◀──────────┘
```


## 1 Results

The table below gives every row of the specification and every row of the
project's own, as measured by run M: the whole `.ci/run` on a clean clone
of commit fcca20c with an empty HOME, 27 Dec 2026. Every figure of run M
equals that of run L (commit 9e9a757, the same decks, on a slower machine)
and of the earlier runs I and K where they measured it. The two SOA rows
come from run soa_N (below), as run M's SOA bench ran without its
sequencer. The OTA is extracted from its drawn layout (C only);
every other cell is simulated from its schematic with junction areas and
estimated wire loads. The worst corner or sample is named, and "pending"
rows stand in signoff/pending with their reason. Every figure holds for
VREF driven through 20 ohm with no decoupling, as the benches drive it; a
reference source of kilohms without decoupling fails the static_codes row.

| Row | Limit | Worst value | Corner | Status |
|-----|-------|-------------|--------|--------|
| static_codes | <= 1.5 LSB | 0.74 LSB (0.31 at tt, 0.31 at ss_cold) | ff_hot | met |
| static_codes_cm_high (own row) | <= 1.5 LSB | 0.31 LSB | ss_cold, 0.65 V input common mode | met |
| conversion_typical | <= 1.5 LSB | 0.42 LSB | tt | met |
| supply_ripple | <= 1 LSB | 1 LSB (0 at tt and ss_cold) | ff_hot | met |
| supply_ripple_mismatch | <= 1 LSB | 1 LSB on sample 6, 0 on the other nine | tt | met |
| power | <= 480 uW | 154.5 uW (VDD 150.7 uW with the logic, VREF 3.8 uW) | tt | met |
| power_codes (own row) | <= 1.5 LSB | 0.17 LSB (codes 149 and 149 for 0.1 V) | tt | met |
| offset_sigma | <= 6 mV | 2.40 mV on 30 samples | tt | met |
| ota_dc_gain | >= 60 dB | 75.1 dB | ff_hot | met |
| integrator_settling | <= 120 ns | 78.3 ns | ss_cold | met |
| integrator_settling_cm_high (own row) | <= 120 ns | 80.0 ns | ss_cold, 0.65 V | met |
| integrator_settling_mid (own row) | <= 120 ns | 87.7 ns | ss_cold, +0.2357 V | met |
| ota_stability | >= 60 deg | 80.6 deg | ff_hot | met |
| ota_stability_p1 (own row) | >= 60 deg | 71.4 deg | ff_hot | met |
| ota_stability_autozero (own row) | >= 60 deg | 68.8 deg | ff_hot | met |
| cmfb_stability | >= 45 deg | 83.6 deg | ss_cold | met |
| bias_startup | <= 20 us | 7.57 us | ss_cold | met |
| bias_final_current (own row) | <= 1 % | 0 % | all three | met |
| bias_startup_off (own row) | <= 5 nA | 0.0007 nA | ff_hot | met |
| start_bias, start_vcm, start_vx (own rows) | <= 1 %, 1 mV, 1 mV | 0.0004 %, 0.12 mV, 0.20 mV | ff_hot, ss_cold, ss_cold | met |
| soa_violations (own row) | 0 | 0 (largest pair 1.536 V) | all three (ff_hot) | met |
| soa_codes (own row) | <= 1.5 LSB | 0 LSB (codes 255 and 0 for +0.6 and -0.6 V) | all three | met |
| integrator_packet (own row) | <= 0.25 LSB | 0.085 LSB | ff_hot | met |
| integrator_swing (own row) | >= 0 mV | 10.2 mV | ff_hot | met |
| comparator_kickback (own row) | <= 1 mV | 0.157 mV | ff_hot | met |
| comparator_soa, comparator_decisions (own rows) | 0 | 0 | all three | met |
| comparator_delay (own row) | <= 155 ns | 2.33 ns | ss_cold | met |
| comparator_power (own row) | <= 20 uW | 12.3 uW | tt | met |
| sndr, sndr_stretch | >= 46 dB, >= 48 dB | - | - | pending: model not built |
| model_agreement | <= 1 LSB | - | - | pending: model not built |
| ota_psr_stretch | >= 55 dB | - | - | not built (stretch) |
| logic_bench, logic_reset | 0 | - | - | pending: not built |
| logic_route, logic_slack_slow, logic_slack_fast | 0, >= 0 ns | - | - | pending: flow not built |

Run M ended SIGNOFF FAIL for signoff/orochargesar.toml and SIGNOFF PASS
for signoff/ota.toml, and `make test` printed "95 passed, 1 failed". Its
one failure beyond signoff/pending was soa_violations: the clone lay in a
folder with a capital, ngspice looked for the sequencer's image under the
lower-case path, and adc_soa ran without a sequencer at tt and ff_hot
(codes 0 and 0) and waited for it at ss_cold until signoff's 45-minute
limit (doc/failures.rst 1.20). scripts/soa_check.tcl now copies the image
into its run folder, and the new row soa_codes fails a converter that
does not convert. Run soa_N (27 Dec, adc_soa at the three corners from a
copy of the present tree in a folder with capitals, the other decks as in
run M) gave codes 255 and 0 at every corner and no violation. No ngspice
run of run M stopped by itself, none of the 30 adc_offset samples among
them. Run L had ended SIGNOFF OPEN, every failure in signoff/pending,
with "96 passed, 0 failed". The power row of earlier runs (190.9 uW in
run F) came from a sequencer wired in the wrong port order that did not
convert (doc/failures.rst 1.19).

No row is signed off: only a run that ends SIGNOFF PASS is, and this one
cannot until the model, the logic flow and the drawn core exist.

## 2 Commands

| Command     | What it does                                                        |
|-------------|---------------------------------------------------------------------|
| `make demo` | converts three inputs at tt on transistors and prints codes against ideal |
| `make test` | builds everything, runs the project's tests, then `signoff run` on every configuration in signoff/ |
| `make layout-rules` | measures LU.b and wide-metal spacing on the drawn OTA (layout/README.md section 3) |

`make demo` gave codes 63, 130 and 224 for -0.30, +0.01 and +0.45 V
(ideal 63.50, 129.63 and 223.50, worst error 0.50 LSB) on 27 Dec 2026, on
a clean clone of commit 9ecffd5 (OTA extracted, the other cells from their
schematics), in 8.7 minutes of one core.

`make test` ends with a line `N passed, N failed`. A configuration counts as
passed when signoff ends SIGNOFF PASS or SIGNOFF OPEN.

## 3 Tools

The project needs `signoff`, the sign-off command installed on the build
machine. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure stands in signoff/pending. Besides it,
the build uses ngspice 45 with XSPICE d_cosim and Icarus Verilog 13
(`ivlng`), xschem, Yosys with read_slang, Magic, Netgen and KLayout with the
kit's set-up, tclsh 8.6, a Python with the klayout module (`PYTHON_EXE`,
python3 by default) and the IHP SG13G2 PDK under `PDK_ROOT`. `.ci/run`
installs tcl and make from Debian where they are missing and fails when any
other tool is absent.

## 4 Simulation time and CI budget

Every converter bench runs with one setting, a 0.5 ns largest step
(doc/failures.rst 1.6); in runs I, K, L and M ngspice stopped no run by
itself. The table below gives the wall time of each bench in run M, eight
runs at a time on the eight cores, each run from its deck's start to its
log's end, with nothing else running on the machine, and for adc_soa the
three runs of run soa_N, which ran side by side with nothing else.

| Bench | Runs | Wall time | Longest run |
|-------|------|-----------|-------------|
| adc_supply | 13 (3 corners, 10 tt samples) | 346 min | 29.9 min |
| adc_offset | 30 (tt samples) | 315 min | 12.9 min |
| adc_static | 3 (3 corners) | 92 min | 31.6 min |
| adc_power | 1 (tt, sar_ctrl as synthesised kit cells) | 38 min | 38.0 min |
| adc_dynamic | 1 (tt) | 31 min | 31.2 min |
| adc_static_cm | 2 (ss_cold, 0.65 V input common mode, two halves) | 27 min | 13.4 min |
| comparator | 3 (3 corners) | 26 min | 8.7 min |
| adc_soa | 3 (3 corners, run soa_N) | 18 min | 6.2 min |
| int_step | 7 (3 corners and 4 own conditions) | 11 min | 1.7 min |
| ota_gain, ota_loop, bias_start | 9 | 5 min | 1.2 min |
| all | 72 | about 908 min | - |

The whole `.ci/run` of run M took 9,019 s (150 minutes), 45 of them spent
by adc_soa at ss_cold waiting for a sequencer that never started
(doc/failures.rst 1.20). Every other run had ended 116 minutes after the
spec check began, and 908 minutes of runs on eight cores cannot end before
114, so a whole run of the present tree on that machine would take about
117 minutes, just inside CI's 120. It was not repeated after the fix of
adc_soa, which run soa_N and tests/run.tcl cover. Run L, with the same
decks, took 191 minutes and 1,484 minutes of runs: a converter period
took about 27 s of one core there, against about 17 s in run M, so whether
CI ends in time depends on the machine it gets. The circuit costs what it
did in run F: a 16-period copy of adc_static at tt from run F's commit and
one from the present commit took 21,637 and 21,617 accepted time points.
The mismatch samples of adc_supply and adc_offset, which the specification
fixes at 10 and 30, take about two thirds of the time. Against CI's
120-minute limit and its 30-minute aim the budget stays open
(signoff/pending, ci_time).

Faster settings were tried and dropped (doc/failures.rst 1.15 and 1.18):
trapezoidal integration (run G, six runs stopped by ngspice), the KLU
solver (run H, whose operating point at ff_hot started the reference from
zero current), chgtol = 1e-14 and a 1 ns largest step, which took 22 %
and 9 % off a 16-period adc_static copy and were not run further for the
stops that both settings risk, and a 2 ns largest step between the clock
edges with breakpoints ahead of each edge, which took 19 % of the Newton
iterations out of a 6-period copy but stopped one of the first six
adc_offset samples. After run L three more were tried and dropped: a PMOS
that holds the isolated well of the bootstrapped switches' cascode at VDD,
with a 1 ns largest step and chgtol = 1e-14 (all eight robustness runs at
tt and ss_cold stopped), a step guard that keeps the step near 0.3 ns
around each clock edge and allows 5 ns between (no fewer Newton
iterations), and chgtol = 1e-14 alone (two of the first ten offset samples
stopped). The converter decks simulate as in runs L and M.

## 5 Records outside CI

These runs are too long for CI and are make targets. Their results below are
from 25 Dec 2026, on the schematic of every cell except the OTA, which is
extracted from its drawn layout.

### 5.1 Robustness

`make robustness` converts 32 static inputs, -0.58 + 1.16 frac(0.5 +
0.618034 n) V for n = 1 to 32, in four sets of eight (sets 1 and 3 in rising
order, 2 and 4 in falling order) at tt, ss_cold and ff_hot. The table gives
the run of 26 Dec 2026 on commit 8517408, with the OTA extracted and every
other cell simulated from its schematic. That commit used the KLU solver
and trapezoidal integration, both dropped afterwards (doc/failures.rst
1.18); the run was not repeated with the present settings.

| Figure | Value |
|--------|-------|
| Runs stopped by ngspice | 0 of 12 |
| Conversions | 96 |
| Worst code error | 0.77 LSB (ff_hot, set 1) |
| Worst error at ss_cold | 0.76 LSB (set 3) |
| Worst error at tt | 0.66 LSB (set 3) |
| CPU time | about 17 minutes a run, six runs at a time |

The run of 25 Dec, before the sharing drive change (doc/failures.rst 1.16),
had also stopped none of its 12 runs and reached 1.19 LSB.

### 5.2 Crossings

`make crossings` runs each block's bench at the crossings of the
specification's ranges: ss at 1.08 V and 85 C (ss_hot_low), ss at 1.32 V and
-40 C (ss_cold_high), ss at 1.08 V and -40 C with the passives at their fast
corner (ss_cold_passives_bcs), ff at 1.32 V and 85 C with the passives slow
(ff_hot_passives_wcs), and ff at 1.08 V and 85 C with a 0.65 V input common
mode (ff_hot_low). The table gives the worst value of each row over those
five cases, from the run of 25 Dec 2026 before the sharing drive change.

| Row | Limit | Worst value | Case |
|-----|-------|-------------|------|
| ota_dc_gain | >= 60 dB | 62.3 dB | ff_hot_low |
| integrator_settling | <= 120 ns | 69.3 ns | ss_hot_low |
| integrator_settling_cm_high | <= 120 ns | 70.3 ns | ss_hot_low, 0.65 V |
| integrator_packet | <= 0.25 LSB | 0.10 LSB | ff_hot_low, 0.65 V |
| integrator_swing | >= 0 mV | -13.2 mV (missed) | ff_hot_low, 0.65 V |
| ota_stability | >= 60 deg | 82.0 deg | ff_hot_passives_wcs |
| ota_stability_p1 | >= 60 deg | 72.8 deg | ff_hot_low |
| ota_stability_autozero | >= 60 deg | 68.5 deg | ff_hot_low |
| cmfb_stability | >= 45 deg | 83.8 deg | ss_hot_low |
| bias_startup | <= 20 us | 8.18 us | ss_hot_low |
| bias_final_current | <= 1 % | 0 % | all five |
| soa_violations | 0 | 0 | all five |
| comparator_kickback | <= 1 mV | 0.105 mV | ff_hot_passives_wcs (three cases) |
| comparator_decisions | 0 | 0 | three cases |
| comparator_delay | <= 155 ns | 2.26 ns | ss_cold_passives_bcs (three cases) |
| comparator_power | <= 20 uW | 18.2 uW | ss_cold_high (three cases) |

After the change of the CMFB gates (doc/failures.rst 2.34), int_step at
+0.2357 V, whose first packet takes both outputs across mid-supply, was run
at the five crossings on 26 Dec, on the extracted OTA and the schematic of
the other cells (integrator_settling_mid): 54.0 to 72.6 ns, the longest at
ss_hot_low. The rows of the table above were not rerun.

The integrator's swing misses at ff_hot_low with a 0.65 V input common mode,
and ngspice stops the comparator bench at ss_hot_low and at ff_hot_low (the
runaway of doc/failures.rst 1.6, also with every clock edge moved by 0.25 ns
and with a 0.5 ns largest step), so the comparator rows cover three of the
five cases. Both stand in signoff/pending. The switches bench keeps the flip
switch between 406 and 1,120 ohm and the autozero switch between 941 and
1,833 ohm over the four range crossings.

### 5.3 Mismatch records

`make static-sample` (adc_static on two fixed-seed mismatch samples) and
`make offset-corners` (adc_offset's 30 samples at ss_cold and ff_hot) were
not run for this circuit; both stand in signoff/pending.

## 6 Layout

The cells are drawn in Magic by layout/sar_core.tcl and the files it sources
(layout/README.md). The OTA is 8,021 um2, passes the kit's DRC and LVS in
signoff/ota.toml, and its C-only extraction replaces its schematic in every
converter bench. scripts/layout_rules.py measures LU.b and the wide-metal
spacing on it: no violation, with the farthest N+ point 14.05 um from a
substrate tie.

The capacitor array (13,220 um2, ten units in a common-centroid arrangement
inside a ring of 18 dummies) and the six switch cells are drawn as cells of
their own. Each passed DRC and LVS in a run of signoff with a configuration
outside the project (26 Dec 2026), the three bootstrapped switch cells only
against copies of their netlists without the kit's isolbox, which signoff's
schematic reader refuses. The core cell sar_core (438.6 by 344.7 um,
layout/README.md section 6) places and wires them. It passed the kit's DRC
in such a run, and LVS only against the same kind of copy. Its C-only
extraction, put in place of the core's schematic in a copy of adc_static,
converted 4.74 LSB off at tt (26 Dec, cause not found), so no configuration
in signoff/ checks the drawn cells yet and the converter benches still
simulate the core's schematic with the extracted OTA (signoff/pending,
drawn_core).

![Core layout](doc/core_layout.png)

![OTA layout](doc/ota_layout.png)

## 7 Layout of the sources

| Folder    | Contents                                                              |
|-----------|-----------------------------------------------------------------------|
| cells/    | xschem leaf cells, each written from its device table cells/NAME.tcl by scripts/schematic.tcl |
| spice/    | sar_net, sar_core and sar_adc, hand-written SPICE above the leaves    |
| rtl/      | sar_ctrl, the sequencer and code register                             |
| benches/  | ngspice testbenches, their include files and the search sequencer    |
| layout/   | the Magic script of the drawn cells and the picture script            |
| records/  | the configuration of the runs outside CI (crossings, mismatch sample)  |
| scripts/  | schematic writer, synthesis, netlist converter and measurement scripts |
| signoff/  | the configurations, the locked limits and the pending list            |
| tests/    | known-answer tests of the measurement scripts                          |
| doc/      | design review record, design failures and the layout picture          |
