* adc_static: eight static differential inputs across +-0.55 V

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
.param period = 333.333n
.param vcm_in = 0.6
.param vin1 = -0.55       vin2 = -0.392857   vin3 = -0.235714   vin4 = -0.078571
.param vin5 = 0.078571    vin6 = 0.235714    vin7 = 0.392857    vin8 = 0.55

.include eight_inputs.inc
.include eight_codes.inc
.end
