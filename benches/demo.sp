* demo: three conversions at typical, codes against ideal

.param period = 333.333n
.param vcm_in = 0.6
.param vin1 = -0.3   vin2 = 0.01   vin3 = 0.45
.param tstop = {37.6*period}
.param settled_at = {28*period}

vvdd vdd_src 0 {vdd}
vinp inp_src 0 pwl(0 {vcm_in+vin1/2}
+ {4.5*period} {vcm_in+vin1/2} {4.5*period+1n} {vcm_in+vin2/2}
+ {16.5*period} {vcm_in+vin2/2} {16.5*period+1n} {vcm_in+vin3/2})
vinn inn_src 0 pwl(0 {vcm_in-vin1/2}
+ {4.5*period} {vcm_in-vin1/2} {4.5*period+1n} {vcm_in-vin2/2}
+ {16.5*period} {vcm_in-vin2/2} {16.5*period+1n} {vcm_in-vin3/2})

.include converter.inc
.include sequencer_icarus.inc

.save v(code) v(inp_src) v(inn_src)

.meas tran vin_1p find v(inp_src) at={4*period}
.meas tran vin_1n find v(inn_src) at={4*period}
.meas tran vin_1 param='vin_1p-vin_1n'
.meas tran vin_2p find v(inp_src) at={16*period}
.meas tran vin_2n find v(inn_src) at={16*period}
.meas tran vin_2 param='vin_2p-vin_2n'
.meas tran vin_3p find v(inp_src) at={28*period}
.meas tran vin_3n find v(inn_src) at={28*period}
.meas tran vin_3 param='vin_3p-vin_3n'
.meas tran code_1 find v(code) at={13.5*period}
.meas tran code_2 find v(code) at={25.5*period}
.meas tran code_3 find v(code) at={37.5*period}
.end
