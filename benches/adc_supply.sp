* adc_supply: code shift at mid-scale under supply ripple

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* The input sits at the centre of code 128 of an ideal converter. A sample's
* own offset moves it off that centre, which can only make a two-code shift
* easier. Conversion 0 is the reference; conversions 1 to 6 repeat it, each
* under one ripple case.
.param period = 333.333n
.param vcm_in = 0.6
.param vin = {1.2/512}
.param tstop = {85.6*period}
.param settled_at = {76*period}

vinp inp_src 0 {vcm_in+vin/2}
vinn inn_src 0 {vcm_in-vin/2}

* Ripple, 50 mV p-p at 1 MHz with 1 ns edges
* A conversion lasts four ripple periods, so each case keeps its phase. The
* edges land just after the comparator edge of cycle 9 (case 1, 2), of
* cycle 10 (3, 4), and just before P2E falls at the end of cycle 1 (5, 6),
* rising then falling. P1 follows CLK by 5 to 8 ns from ff_hot to ss_cold.
* Case k holds from the start of cycle 11 of conversion k - 1 to the start
* of cycle 11 of conversion k.
.param after_p1 = {8n + (1.2 - vdd)*10n}
vvdd   vdd_base 0 {vdd}
brip   vdd_src vdd_base v = 0.025*(v(case1)*v(edge9) - v(case2)*v(edge9) + v(case3)*v(edge10)
+      - v(case4)*v(edge10) + v(case5)*v(edge1) - v(case6)*v(edge1))
vedge9  edge9 0 pulse(-1 1 {3*period - 333.333n + after_p1} 1n 1n 499n 1u)
vedge10 edge10 0 pulse(-1 1 {after_p1} 1n 1n 499n 1u)
vedge1  edge1 0 pulse(-1 1 {period - 0.5n} 1n 1n 499n 1u)
vcase1  case1 0 pwl(0 0 {13*period+10n} 0 {13*period+11n} 1 {25*period+10n} 1 {25*period+11n} 0)
vcase2  case2 0 pwl(0 0 {25*period+10n} 0 {25*period+11n} 1 {37*period+10n} 1 {37*period+11n} 0)
vcase3  case3 0 pwl(0 0 {37*period+10n} 0 {37*period+11n} 1 {49*period+10n} 1 {49*period+11n} 0)
vcase4  case4 0 pwl(0 0 {49*period+10n} 0 {49*period+11n} 1 {61*period+10n} 1 {61*period+11n} 0)
vcase5  case5 0 pwl(0 0 {61*period+10n} 0 {61*period+11n} 1 {73*period+10n} 1 {73*period+11n} 0)
vcase6  case6 0 pwl(0 0 {73*period+10n} 0 {73*period+11n} 1 {85*period+10n} 1 {85*period+11n} 0)

.include converter.inc
.include sequencer_icarus.inc

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
.save v(code) v(xadc.outp) v(xadc.outn) v(vdd)

.meas tran code_ref find v(code) at={13.5*period}
.meas tran code_case1 find v(code) at={25.5*period}
.meas tran code_case2 find v(code) at={37.5*period}
.meas tran code_case3 find v(code) at={49.5*period}
.meas tran code_case4 find v(code) at={61.5*period}
.meas tran code_case5 find v(code) at={73.5*period}
.meas tran code_case6 find v(code) at={85.5*period}

* Residue before the bit-0 decision, cycle 10
.meas tran residue_ref_p find v(xadc.outp) at={12*period+2n}
.meas tran residue_ref_n find v(xadc.outn) at={12*period+2n}
.meas tran residue_ref param='residue_ref_p-residue_ref_n'
.meas tran residue_case1_p find v(xadc.outp) at={24*period+2n}
.meas tran residue_case1_n find v(xadc.outn) at={24*period+2n}
.meas tran residue_case1 param='residue_case1_p-residue_case1_n'
.meas tran residue_case2_p find v(xadc.outp) at={36*period+2n}
.meas tran residue_case2_n find v(xadc.outn) at={36*period+2n}
.meas tran residue_case2 param='residue_case2_p-residue_case2_n'
.meas tran residue_case3_p find v(xadc.outp) at={48*period+2n}
.meas tran residue_case3_n find v(xadc.outn) at={48*period+2n}
.meas tran residue_case3 param='residue_case3_p-residue_case3_n'
.meas tran residue_case4_p find v(xadc.outp) at={60*period+2n}
.meas tran residue_case4_n find v(xadc.outn) at={60*period+2n}
.meas tran residue_case4 param='residue_case4_p-residue_case4_n'
.meas tran residue_case5_p find v(xadc.outp) at={72*period+2n}
.meas tran residue_case5_n find v(xadc.outn) at={72*period+2n}
.meas tran residue_case5 param='residue_case5_p-residue_case5_n'
.meas tran residue_case6_p find v(xadc.outp) at={84*period+2n}
.meas tran residue_case6_n find v(xadc.outn) at={84*period+2n}
.meas tran residue_case6 param='residue_case6_p-residue_case6_n'

.meas tran code_shift_lsb param='max(max(max(abs(code_case1-code_ref), abs(code_case2-code_ref)),
+ max(abs(code_case3-code_ref), abs(code_case4-code_ref))), max(abs(code_case5-code_ref), abs(code_case6-code_ref)))'
.meas tran residue_shift_mv param='1000*max(max(max(abs(residue_case1-residue_ref), abs(residue_case2-residue_ref)),
+ max(abs(residue_case3-residue_ref), abs(residue_case4-residue_ref))), max(abs(residue_case5-residue_ref), abs(residue_case6-residue_ref)))'
.end
