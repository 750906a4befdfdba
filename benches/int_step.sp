* int_step: settling of the first integrator packet
* ---------------------------------------------------------------------------
* int_step.sp  first packet against a long-held copy of its phase
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* At +0.55 V the first packet (cycle 3, P2) steps the differential output
* from +0.55 V to +0.25 V, the largest first step near full scale.
.param period = 333.333n
.param vcm_in = 0.6
.param vin = 0.55
.param tstop = 2.35u
.param settled_at = {7*period}

vvdd vdd_src 0 {vdd}
vinp inp_src 0 {vcm_in+vin/2}
vinn inn_src 0 {vcm_in-vin/2}

.include converter.inc
.include sequencer_icarus.inc

* ---------------------------------------------------------------------------
* Held phase
* ---------------------------------------------------------------------------
* The clock is held low from 5.85 periods, while CLK is already low, so the
* P2 of cycle 3 lasts to the end of the run. Up to 6 periods the converter
* cannot tell this run from one with a running clock, and the output at the
* end of the long phase is the value that its own step must reach.
vhold  hold_gate 0 pwl(0 0 {5.85*period} 0 {5.85*period+1n} 1)
shold  clk 0 hold_gate 0 clock_stop
.model clock_stop sw vt=0.5 vh=0.1 ron=1 roff=1e12

.save v(xadc.outp) v(xadc.outn) v(xadc.p2e) v(xadc.vcm) v(xadc.vx) v(vdd_src) v(vref_src)

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------
* The step starts as P2E rises in cycle 3, after 5.5 periods, and the phase
* of a running clock would end at 6 periods. Settling is the last time in
* that phase the output leaves a band of 0.1% of the ideal 0.3 V step around
* the held value. The packet is C_u VREF/2 into Cint = 2 C_u per side, so the
* differential step must be VREF/2. An LSB at the output is VREF/128.
.control
run
meas tran vdd_now find v(vdd_src) at=1.8333u
meas tran vref_now find v(vref_src) at=1.8333u
let middle = vdd_now/2

let od = v(xadc.outp) - v(xadc.outn)
let oc = (v(xadc.outp) + v(xadc.outn))/2
meas tran step_start when v(xadc.p2e)=0.5 rise=1 td=1.8333u
meas tran step_initial find od at=1.8333u
meas tran held_value find od at=2.3333u
meas tran held_early find od at=2.2333u
meas tran step_end find od at=1.9999u

* Step size against the capacitors
let step_v = step_initial - held_value
let step_error_lsb = abs(step_v - vref_now/2)/(vref_now/128)

* Settling inside the running-clock phase
* Past 6 periods the error is forced to zero, so an output still outside the
* band when the phase would end counts as settling at that end. A packet of
* the wrong size fails the settling figure as well.
let band = 0.001*vref_now/2
let inside = time le 1.9999e-6
let error = abs(od - held_value)*inside
meas tran step_last when error=$&band cross=last
let settle_ns = 1e9*(step_last - step_start)
if step_error_lsb > 0.25
  let settle_ns = 1e6
end
let end_error_mv = 1e3*(step_end - held_value)
let held_drift_uv = 1e6*(held_value - held_early)

* Output range and common mode in the phase
meas tran outp_min_v min v(xadc.outp) from=1.8333u to=1.9999u
meas tran outp_max_v max v(xadc.outp) from=1.8333u to=1.9999u
meas tran outn_min_v min v(xadc.outn) from=1.8333u to=1.9999u
meas tran outn_max_v max v(xadc.outn) from=1.8333u to=1.9999u
meas tran cm_start find oc at=1.8333u
meas tran cm_end find oc at=1.9999u
meas tran cm_high max oc from=1.8333u to=1.9999u
meas tran cm_low min oc from=1.8333u to=1.9999u
let rise = abs(cm_high - cm_start)
let fall = abs(cm_low - cm_start)
let cm_excursion_mv = 1e3*(rise + fall + abs(rise - fall))/2
let cm_error_mv = 1e3*(cm_end - middle)

* Swing of the settled levels
* Each output must sit within 0.3 V of mid-supply before and after the step.
meas tran outp_before find v(xadc.outp) at=1.8333u
meas tran outn_before find v(xadc.outn) at=1.8333u
meas tran outp_after find v(xadc.outp) at=1.9999u
meas tran outn_after find v(xadc.outn) at=1.9999u
let worst = 0
foreach level outp_before outn_before outp_after outn_after
  let distance = abs($level - middle)
  if distance > worst
    let worst = distance
  end
end
let swing_margin_mv = 1e3*(0.3 - worst)

* Start state
meas tran vcm_start find v(xadc.vcm) at=1.8333u
meas tran vx_start find v(xadc.vx) at=1.8333u
let vcm_error_mv = 1e3*(vcm_start - middle)
let vx_error_mv = 1e3*(vx_start - vref_now/3)

echo "settle_ns = $&settle_ns"
echo "step_v = $&step_v"
echo "step_error_lsb = $&step_error_lsb"
echo "end_error_mv = $&end_error_mv"
echo "held_drift_uv = $&held_drift_uv"
echo "outp_min_v = $&outp_min_v"
echo "outp_max_v = $&outp_max_v"
echo "outn_min_v = $&outn_min_v"
echo "outn_max_v = $&outn_max_v"
echo "swing_margin_mv = $&swing_margin_mv"
echo "cm_excursion_mv = $&cm_excursion_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "vcm_error_mv = $&vcm_error_mv"
echo "vx_error_mv = $&vx_error_mv"

* The netlist's .tran would run a second time in batch mode, where the
* sequencer cannot start again.
quit
.endc
.end
