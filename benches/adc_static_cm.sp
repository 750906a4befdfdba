* adc_static_cm: the eight static inputs at 0.65 V input common mode

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* X sits lowest under the OTA gates at this common mode. The eight inputs of
* adc_static run as two halves of four back-to-back conversions (half = 1:
* -0.55 to -0.0786 V, half = 2: +0.0786 to +0.55 V), each from the power-up
* state. The row runs both; signoff starts them after the rows of the
* specification, and two runs of half the length end with the short benches.
.param period = 333.333n
.param vcm_in = 0.65
.param half = 1
.param vin1 = {half == 1 ? -0.55     : 0.078571}
.param vin2 = {half == 1 ? -0.392857 : 0.235714}
.param vin3 = {half == 1 ? -0.235714 : 0.392857}
.param vin4 = {half == 1 ? -0.078571 : 0.55}
.param tstop = {49.6*period}
.param settled_at = {40*period}

* Held from the previous sample to the next, as in eight_inputs.inc
vinp inp_src 0 pwl(0 {vcm_in+vin1/2}
+ {4.5*period} {vcm_in+vin1/2} {4.5*period+1n} {vcm_in+vin2/2}
+ {16.5*period} {vcm_in+vin2/2} {16.5*period+1n} {vcm_in+vin3/2}
+ {28.5*period} {vcm_in+vin3/2} {28.5*period+1n} {vcm_in+vin4/2})
vinn inn_src 0 pwl(0 {vcm_in-vin1/2}
+ {4.5*period} {vcm_in-vin1/2} {4.5*period+1n} {vcm_in-vin2/2}
+ {16.5*period} {vcm_in-vin2/2} {16.5*period+1n} {vcm_in-vin3/2}
+ {28.5*period} {vcm_in-vin3/2} {28.5*period+1n} {vcm_in-vin4/2})

vvdd vdd_src 0 {vdd}

.include converter.inc
.include sequencer_icarus.inc

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
.save v(code) v(inp_src) v(inn_src) v(xadc.xcore.xp)

.meas tran vin_1p find v(inp_src) at={4*period}
.meas tran vin_1n find v(inn_src) at={4*period}
.meas tran vin_1 param='vin_1p-vin_1n'
.meas tran vin_2p find v(inp_src) at={16*period}
.meas tran vin_2n find v(inn_src) at={16*period}
.meas tran vin_2 param='vin_2p-vin_2n'
.meas tran vin_3p find v(inp_src) at={28*period}
.meas tran vin_3n find v(inn_src) at={28*period}
.meas tran vin_3 param='vin_3p-vin_3n'
.meas tran vin_4p find v(inp_src) at={40*period}
.meas tran vin_4n find v(inn_src) at={40*period}
.meas tran vin_4 param='vin_4p-vin_4n'
.meas tran code_1 find v(code) at={13.5*period}
.meas tran code_2 find v(code) at={25.5*period}
.meas tran code_3 find v(code) at={37.5*period}
.meas tran code_4 find v(code) at={49.5*period}

* Range of X+ through the conversions, as eight_codes.inc prints it
.meas tran x_low_v min v(xadc.xcore.xp) from={4*period} to={49.5*period}
.meas tran x_high_v max v(xadc.xcore.xp) from={4*period} to={49.5*period}
.end
