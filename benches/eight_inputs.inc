* ---------------------------------------------------------------------------
* eight_inputs.inc  eight static inputs, one a conversion
* ---------------------------------------------------------------------------
* A bench sets vin1 to vin8 and vcm_in. Each input is held from the previous
* sample to its own, changing half a period after the previous conversion
* sampled.

vinp inp_src 0 pwl(0 {vcm_in+vin1/2}
+ {4.5*period} {vcm_in+vin1/2} {4.5*period+1n} {vcm_in+vin2/2}
+ {16.5*period} {vcm_in+vin2/2} {16.5*period+1n} {vcm_in+vin3/2}
+ {28.5*period} {vcm_in+vin3/2} {28.5*period+1n} {vcm_in+vin4/2}
+ {40.5*period} {vcm_in+vin4/2} {40.5*period+1n} {vcm_in+vin5/2}
+ {52.5*period} {vcm_in+vin5/2} {52.5*period+1n} {vcm_in+vin6/2}
+ {64.5*period} {vcm_in+vin6/2} {64.5*period+1n} {vcm_in+vin7/2}
+ {76.5*period} {vcm_in+vin7/2} {76.5*period+1n} {vcm_in+vin8/2})
vinn inn_src 0 pwl(0 {vcm_in-vin1/2}
+ {4.5*period} {vcm_in-vin1/2} {4.5*period+1n} {vcm_in-vin2/2}
+ {16.5*period} {vcm_in-vin2/2} {16.5*period+1n} {vcm_in-vin3/2}
+ {28.5*period} {vcm_in-vin3/2} {28.5*period+1n} {vcm_in-vin4/2}
+ {40.5*period} {vcm_in-vin4/2} {40.5*period+1n} {vcm_in-vin5/2}
+ {52.5*period} {vcm_in-vin5/2} {52.5*period+1n} {vcm_in-vin6/2}
+ {64.5*period} {vcm_in-vin6/2} {64.5*period+1n} {vcm_in-vin7/2}
+ {76.5*period} {vcm_in-vin7/2} {76.5*period+1n} {vcm_in-vin8/2})
