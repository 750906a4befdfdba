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

The table below gives every row of the specification as measured now, on
the schematic (no block is drawn yet), with junction areas and estimated wire
loads. The worst corner is named; "pending" rows stand in signoff/pending with
their reason.

Run A is the `signoff run signoff/orochargesar.toml` inside `.ci/run` on a
clean clone of commit b25306a, 25 Dec 2026. Run B is a copy of run A's
adc_power deck with a 5 ns largest step, the setting the bench now has
(doc/failures.rst 1.6), run in ngspice from run A's folder; `signoff sim
signoff/orochargesar.toml adc_power --corner tt` on the committed deck gave
the same 123.657 uW. Run C is
ngspice on a copy of the ff_hot adc_static deck that `signoff sim` wrote for
the same circuit, with a 5 ns largest step, which the bench does not use.

| Row | Limit | Worst value | Corner | Run | Status |
|-----|-------|-------------|--------|-----|--------|
| static_codes | <= 1.5 LSB | 1.31 LSB (tt 0.74) | ss_cold | A | pending: ff_hot not measured, ngspice stops; 0.74 LSB in run C |
| static_codes_cm_high (own row) | <= 1.5 LSB | 1.17 LSB | ss_cold, 0.65 V | A | met |
| conversion_typical | <= 1.5 LSB | 0.90 LSB | tt | A | met |
| supply_ripple | <= 1 LSB | 0 LSB | all three | A | met |
| supply_ripple_mismatch | <= 1 LSB | 1 LSB on 8 of 10 samples | tt | A | pending: samples 5 and 9 stop in ngspice |
| power | <= 480 uW | 123.7 uW | tt | B | stopped in run A; met in run B |
| offset_sigma | <= 6 mV | 2.05 mV on 24 of 30 samples | tt | A | pending: samples 27 and 30 stop, sample 23 repeats a decision differently |
| ota_dc_gain | >= 60 dB | 75.1 dB | ss_cold | A | met |
| integrator_settling | <= 120 ns | 91.7 ns | ss_cold | A | met |
| integrator_settling_cm_high (own row) | <= 120 ns | 94.6 ns | ss_cold, 0.65 V | A | met |
| ota_stability | >= 60 deg | 68.8 deg | ff_hot | A | met |
| cmfb_stability | >= 45 deg | 85.4 deg | ss_cold | A | met |
| bias_startup | <= 20 us | 7.57 us | ss_cold | A | met |
| ota_psr_stretch | >= 55 dB | - | - | - | not built (stretch) |
| sndr | >= 46 dB | - | - | - | pending: model not built |
| sndr_stretch | >= 48 dB | - | - | - | not built (stretch) |
| model_agreement | <= 1 LSB | - | - | - | pending: model not built |
| logic_bench, logic_reset | 0 | - | - | - | pending: not built |
| logic_route, logic_slack_slow, logic_slack_fast | 0, >= 0 ns | - | - | - | pending: flow not built |

Run A ended SIGNOFF FAIL: power, supply_ripple_mismatch and offset_sigma
were not yet on signoff/pending, and ngspice stopped the power run. The
pending list and the adc_power deck were changed after it, from its results,
and run A was not repeated. No row is signed off: only a run that ends
SIGNOFF PASS is, and this one cannot until the model, the logic flow and the
drawn core exist and the ngspice stops are gone.

The worst integral error comes from charge packets that are a little too
large: the packets bench gives 0.03 to 0.09 LSB per packet at tt and up to
0.17 LSB at ff_hot (doc/design_review.rst section 3), and near full scale all
seven add. The offset search sees the same sum: adc_offset's drift to the last
decision is about -1.8 mV on every sample.

## 2 Commands

| Command     | What it does                                                        |
|-------------|---------------------------------------------------------------------|
| `make demo` | converts three inputs at tt on transistors and prints codes against ideal |
| `make test` | builds everything, runs the project's tests, then `signoff run` on every configuration in signoff/ |
| `make layout-rules` | measures LU.b and wide-metal spacing on the drawn OTA (layout/README.md section 3) |

`make demo` gave codes 63, 130 and 223 for -0.30, +0.01 and +0.45 V
(ideal 63.50, 129.63 and 223.50, worst error 0.50 LSB) on 25 Dec 2026, on
the schematic at tt with the circuit of run A.

`make test` ends with a line `N passed, N failed`. A configuration counts as
passed when signoff ends SIGNOFF PASS or SIGNOFF OPEN.

## 3 Tools

The project needs `signoff`, the sign-off command installed on the build
machine. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure stands in signoff/pending. Besides it,
the build uses ngspice 45 with XSPICE d_cosim and Icarus Verilog 13
(`ivlng`), xschem, Yosys with read_slang, tclsh 8.6, a Python with the
klayout module (`PYTHON_EXE`, python3 by default) and the IHP SG13G2 PDK
under `PDK_ROOT`. `.ci/run` installs tcl from Debian where it is missing and
fails when any other tool is absent.

## 4 Simulation time and CI budget

One 4 us conversion of sar_adc, with the sequencer in d_cosim, was timed on one
thread with `signoff sim signoff/orochargesar.toml conversion_time`.

| Corner  | Simulated | CPU time | Rate           | Machine load                         |
|---------|-----------|----------|----------------|--------------------------------------|
| tt      | 4.67 us   | 77.4 s   | 16.6 s per us  | one run, machine otherwise light      |
| ss_cold | 4.67 us   | 91.2 s   | 19.5 s per us  | one run, machine otherwise light      |
| tt      | 4.67 us   | 144.8 s  | 31.0 s per us  | beside six other ngspice runs         |
| ss_cold | 4.67 us   | 141.3 s  | 30.3 s per us  | beside six other ngspice runs         |

The first two rows were measured before the reference switches became the
small swref cell (doc/failures.rst 1.11), the last two after it, on
25 Dec 2026. A run costs nearly twice the CPU time when the eight cores are
all busy, which is how `signoff run` uses them, so the CI table below uses
times measured under that load. The `minutes` limits in
signoff/orochargesar.toml (60 for adc_static, adc_dynamic and adc_power, 45
for adc_offset, 90 for adc_supply) leave at least twice the longest run seen
under load.

The next table turns that rate into the CPU time of one `signoff run`.

| Bench | Runs | CPU time | Longest run |
|-------|------|----------|-------------|
| adc_offset | 30 (tt samples) | 313 min | 12.3 min |
| adc_supply | 13 (3 corners, 10 tt samples) | 268 min | 24.8 min |
| adc_static | 4 (3 corners, ss_cold at 0.65 V) | 44 min | 14.3 min |
| adc_power | 1 (tt) | 26 min | 26.1 min |
| adc_dynamic | 1 (tt) | 14 min | 14.3 min |
| ota_gain, ota_loop, bias_start, int_step | 13 | under 1 min each | - |
| all | 62 | 666 min | - |

These are the ngspice times of run A, with eight runs at a time on the eight
cores. Five runs stopped early (doc/failures.rst 1.6); run to the end they
would add roughly 60 CPU minutes. The spec check of run A took 92.6 minutes
of wall time, nearly all of the 93 minutes of the whole `.ci/run`, so CI
overruns the 30-minute aim on 8 cores by about 63 minutes. Most of it is the mismatch
samples of adc_offset and adc_supply, which the specification fixes at 30
and 10.

## 5 Layout of the sources

| Folder    | Contents                                                              |
|-----------|-----------------------------------------------------------------------|
| cells/    | xschem leaf cells, each written from its device table cells/NAME.tcl by scripts/schematic.tcl |
| spice/    | sar_net, sar_core and sar_adc, hand-written SPICE above the leaves    |
| rtl/      | sar_ctrl, the sequencer and code register                             |
| benches/  | ngspice testbenches, their include files and the search sequencer    |
| scripts/  | schematic writer, synthesis, netlist converter and measurement scripts |
| signoff/  | the configuration, the locked limits and the pending list             |
| tests/    | known-answer tests of the measurement scripts                          |
| doc/      | design review record and design failures                               |
