* adc_robust: 32 static inputs over full scale, in rising and falling order

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* -0.58 + 1.16 frac(0.5 + n 0.618034) V for n = 1 to 32, in four sets of
* eight: sets 1 and 3 rise, sets 2 and 4 fall.
.param period = 333.333n
.param vcm_in = 0.6
.param set = 1
.param vin1 = {set == 1 ? -0.44308 : set == 2 ?  0.48303 : set == 3 ? -0.57237 :  0.52299}
.param vin2 = {set == 1 ? -0.33848 : set == 2 ?  0.31379 : set == 3 ? -0.46777 :  0.35374}
.param vin3 = {set == 1 ? -0.16924 : set == 2 ?  0.20919 : set == 3 ? -0.29853 :  0.18450}
.param vin4 = {set == 1 ? -0.06464 : set == 2 ?  0.03995 : set == 3 ? -0.19393 :  0.07991}
.param vin5 = {set == 1 ?  0.10460 : set == 2 ? -0.12929 : set == 3 ? -0.02469 : -0.08934}
.param vin6 = {set == 1 ?  0.27384 : set == 2 ? -0.23389 : set == 3 ?  0.14455 : -0.25858}
.param vin7 = {set == 1 ?  0.37844 : set == 2 ? -0.40313 : set == 3 ?  0.24915 : -0.36318}
.param vin8 = {set == 1 ?  0.54768 : set == 2 ? -0.50773 : set == 3 ?  0.41839 : -0.53242}

.include eight_inputs.inc
.include eight_codes.inc
.end
