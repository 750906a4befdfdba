* adc_soa: device voltages with the input at both ends of its range

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Conversion 1 takes +0.6 V at 0.65 V common mode (INP 0.95 V), conversion 2
* -0.6 V at 0.55 V (INP 0.25 V, INN 0.85 V), so each input and each switch
* sees the top and the bottom of its range.
.param period     = 333.333n
.param vcm_in     = 0.65
.param tstop      = {26.2*period}
.param settled_at = {16*period}

vinp inp_src 0 pwl(0 0.95 {4.5*period} 0.95 {4.5*period+1n} 0.25)
vinn inn_src 0 pwl(0 0.35 {4.5*period} 0.35 {4.5*period+1n} 0.85)
vvdd vdd_src 0 {vdd}

.include converter.inc
.include sequencer_icarus.inc

* Probe of the check
* The probe device passes 1.6 V on its drain for 2 ns. scripts/soa_check.tcl
* fails the run when it does not see that, and leaves the probe out of the
* count.
vsoaprobe soaprobe 0 pwl(0 0 5n 0 6n 1.7 8n 1.7 9n 0)
xsoaprobe soaprobe 0 0 0 sg13_lv_nmos w=0.15u l=0.13u

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
.save v(code)
.meas tran code_top    find v(code) at={14*period}
.meas tran code_bottom find v(code) at={26*period}

* The voltages count only from a converter that converts: +0.6 V is full
* scale (ideal 256, held at 255) and -0.6 V the bottom (ideal 0).
.meas tran code_error_lsb param='max(255 - code_top, code_bottom)'
.end
