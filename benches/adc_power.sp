* adc_power: total power over one conversion, logic on kit cells

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
.param period = 333.333n
.param vcm_in = 0.6
.param vin = 0.1
.param tstop = {26.6*period}
.param settled_at = {16*period}

vinp inp_src 0 {vcm_in+vin/2}
vinn inn_src 0 {vcm_in-vin/2}

vvdd vdd_src 0 {vdd}

.include converter.inc
.include sequencer_cells.inc

* The kit-cell sequencer switches a hundred cells on each clock edge, and
* ngspice stopped there on the supply node at the converter benches' looser
* tolerance.
.option reltol=1e-4

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------
* The second conversion, cycle 0 to cycle 11, is a whole 4 us period of
* steady operation after the first has settled the bias and the CMFB.
.save i(vvdd) i(vvref) v(vdd_src) v(vref_src) v(code) v(inp_src) v(inn_src)

.meas tran window_s param='12*period'
.meas tran charge_vdd integ i(vvdd) from={14*period} to={26*period}
.meas tran charge_vref integ i(vvref) from={14*period} to={26*period}
.meas tran supply_v find v(vdd_src) at={20*period}
.meas tran reference_v find v(vref_src) at={20*period}

* Codes against the input, so that the power is that of a converting circuit
.meas tran vin_1p find v(inp_src) at={4*period}
.meas tran vin_1n find v(inn_src) at={4*period}
.meas tran vin_1 param='vin_1p-vin_1n'
.meas tran vin_2p find v(inp_src) at={16*period}
.meas tran vin_2n find v(inn_src) at={16*period}
.meas tran vin_2 param='vin_2p-vin_2n'
.meas tran code_1 find v(code) at={13.5*period}
.meas tran code_2 find v(code) at={25.5*period}
.end
