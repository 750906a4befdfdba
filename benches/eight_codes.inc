* ---------------------------------------------------------------------------
* eight_codes.inc  eight back-to-back conversions and their codes
* ---------------------------------------------------------------------------
* A bench drives inp_src and inn_src. Conversion k samples at (4 + 12 k)
* periods and its code is read half a period after it is registered.
.param tstop = {97.6*period}
.param settled_at = {88*period}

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
.meas tran vin_5p find v(inp_src) at={52*period}
.meas tran vin_5n find v(inn_src) at={52*period}
.meas tran vin_5 param='vin_5p-vin_5n'
.meas tran vin_6p find v(inp_src) at={64*period}
.meas tran vin_6n find v(inn_src) at={64*period}
.meas tran vin_6 param='vin_6p-vin_6n'
.meas tran vin_7p find v(inp_src) at={76*period}
.meas tran vin_7n find v(inn_src) at={76*period}
.meas tran vin_7 param='vin_7p-vin_7n'
.meas tran vin_8p find v(inp_src) at={88*period}
.meas tran vin_8n find v(inn_src) at={88*period}
.meas tran vin_8 param='vin_8p-vin_8n'
.meas tran code_1 find v(code) at={13.5*period}
.meas tran code_2 find v(code) at={25.5*period}
.meas tran code_3 find v(code) at={37.5*period}
.meas tran code_4 find v(code) at={49.5*period}
.meas tran code_5 find v(code) at={61.5*period}
.meas tran code_6 find v(code) at={73.5*period}
.meas tran code_7 find v(code) at={85.5*period}
.meas tran code_8 find v(code) at={97.5*period}

* Range of X+ through the conversions; X- stays within microvolts of it
.meas tran x_low_v min v(xadc.xcore.xp) from={4*period} to={97.5*period}
.meas tran x_high_v max v(xadc.xcore.xp) from={4*period} to={97.5*period}
