* adc_static_cm: the eight static inputs at 0.65 V input common mode

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* X sits lowest under the OTA gates at this common mode. A bench of its own,
* rather than adc_static at a second common mode, lets the run start with the
* other long runs.
.param period = 333.333n
.param vcm_in = 0.65
.param vin1 = -0.55       vin2 = -0.392857   vin3 = -0.235714   vin4 = -0.078571
.param vin5 = 0.078571    vin6 = 0.235714    vin7 = 0.392857    vin8 = 0.55

.include eight_inputs.inc
.include eight_codes.inc
.end
