* conversion_time: one conversion, timed for the CI budget

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Cycle 0 starts at 2 periods and cycle 11 at 13, so the run from 2 to 14
* periods is exactly one 4 us conversion after the reset.
.param period = 333.333n
.param vcm_in = 0.6
.param vin = 0.2
.param tstop = {14*period}
.param settled_at = {13*period}

vvdd vdd_src 0 {vdd}
vinp inp_src 0 {vcm_in+vin/2}
vinn inn_src 0 {vcm_in-vin/2}

.include converter.inc
.include sequencer_icarus.inc

.option acct
.save v(code)
.meas tran code_1 find v(code) at={14*period}
.end
