* adc_dynamic: eight back-to-back conversions of a sine at 250 kS/s

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* 3/8 of the sample rate puts the eight samples on eight distinct phases.
.param period = 333.333n
.param vcm_in = 0.6
.param amplitude = 0.55
.param fin = {3/(8*12*period)}
.param phase = 17

vinp inp_src 0 sin({vcm_in} {amplitude/2} {fin} 0 0 {phase})
vinn inn_src 0 sin({vcm_in} {-amplitude/2} {fin} 0 0 {phase})

.include eight_codes.inc
.end
