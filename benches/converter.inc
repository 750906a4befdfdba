* ---------------------------------------------------------------------------
* converter.inc  supplies, clock, power-up state and run of sar_adc
* ---------------------------------------------------------------------------
* A bench sets period, tstop and settled_at, drives inp_src, inn_src and
* vdd_src, and includes one of the sequencer files. Cycle 0 of the first
* conversion starts at 2 periods; conversion k samples at (4 + 12 k) periods
* and holds its code from (13 + 12 k) periods.
.include ../spice/sar_adc.spice

* Supplies and reference through their board impedances
* The bench drives vdd_src at its working level from the start.
rvdd   vdd_src vdd 0.5
vvss   vss 0 0
vvref  vref_src 0 {vref}
rvref  vref_src vref 20

* Clock and reset
* rst_n starts high so that its falling edge resets the sequencer
* asynchronously before the first clock edge. The clock edges start 0.37 ns
* after whole periods, clear of the corners of the input sources.
vclk   clk_src 0 pulse(0 {vdd} {period+0.37n} 1n 1n {period/2-1n} {period})
rclk   clk_src clk 100
vrst   rst_src 0 pwl(0 {vdd} 10n {vdd} 11n 0 {1.25*period} 0 {1.25*period+1n} {vdd})

* Input through 1 kohm a side
rinp   inp_src inp 1k
rinn   inn_src inn 1k

* Converter
xadc   vdd vss vref inp inn clk track sample keep conv hold pre share deliver q qb sar_adc

* ---------------------------------------------------------------------------
* Power-up state
* ---------------------------------------------------------------------------
* The bias core and the VCM and VX dividers start at their working levels,
* which their own start-up (bias_start) and RC settling would reach only
* after several conversions. Under uic a kit cap_cmim starts from the
* voltage at its internal node 1, behind its 55 mohm, so that is where the
* decoupling charge is set; an .ic on the outer node alone is pulled to zero.
.ic v(xadc.xbias.vn)=0.35
+ v(xadc.vcm)={vdd/2} v(xadc.xbias.xccm1.1)={vdd/2} v(xadc.xbias.xccm2.1)={vdd/2}
+ v(xadc.vx)={vref/3} v(xadc.xbias.xcx1.1)={vref/3} v(xadc.xbias.xcx2.1)={vref/3}
+ v(xadc.xbias.xcx3.1)={vref/3} v(xadc.xbias.xcx4.1)={vref/3}

* The array as the track phase leaves it: X and every resting X plate on VX,
* Cint's other plates at the input common mode, Coff's at the OTA gates, and
* the chains precharged. Each unit starting empty would pour about 0.3 pC
* into VX and hold it 3 mV off at the first sample.
.ic v(xadc.xcore.xp)={vref/3} v(xadc.xcore.xn)={vref/3}
+ v(xadc.xcore.xnet.bp)={vcm_in} v(xadc.xcore.xnet.bn)={vcm_in}
+ v(xadc.xcore.zp)={vdd/2} v(xadc.xcore.zn)={vdd/2}
+ v(xadc.xcore.xnet.r1)=0 v(xadc.xcore.xnet.r2)={vref} v(xadc.xcore.xnet.r3)={vref} v(xadc.xcore.xnet.r4)=0
+ v(xadc.xcore.xnet.y2)={vref/3} v(xadc.xcore.xnet.y4)={vref/3}
+ v(xadc.xcore.xnet.xcaps.xcip1.1)={vref/3} v(xadc.xcore.xnet.xcaps.xcip2.1)={vref/3}
+ v(xadc.xcore.xnet.xcaps.xcin1.1)={vref/3} v(xadc.xcore.xnet.xcaps.xcin2.1)={vref/3}
+ v(xadc.xcore.xnet.xcaps.xcop.1)={vdd/2} v(xadc.xcore.xnet.xcaps.xcon.1)={vdd/2}
+ v(xadc.xcore.xnet.xcaps.xc1.1)={vref/3} v(xadc.xcore.xnet.xcaps.xc2.1)={vref/3}
+ v(xadc.xcore.xnet.xcaps.xc3.1)={vref/3} v(xadc.xcore.xnet.xcaps.xc4.1)={vref/3}

* Start errors
* The core current (the drop across RS), VCM and VX at the first sample,
* against the same phase of a late conversion (settled_at), long after any
* start error has died away.
.save v(xadc.xbias.nr) v(xadc.vcm) v(xadc.vx)
.meas tran first_core find v(xadc.xbias.nr) at={4*period}
.meas tran late_core find v(xadc.xbias.nr) at={settled_at}
.meas tran first_vcm find v(xadc.vcm) at={4*period}
.meas tran late_vcm find v(xadc.vcm) at={settled_at}
.meas tran first_vx find v(xadc.vx) at={4*period}
.meas tran late_vx find v(xadc.vx) at={settled_at}
.meas tran start_bias_pct param='100*abs(first_core/late_core - 1)'
.meas tran start_vcm_mv param='1000*abs(first_vcm - late_vcm)'
.meas tran start_vx_mv param='1000*abs(first_vx - late_vx)'

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Every converter bench runs with this one largest step. A Newton attempt
* that spans a whole clock edge can run away in the kit's PSP103, which has
* no voltage limiting, to NaN, and ngspice-45 then retries from that NaN until
* the step reaches its floor ('timestep too small', doc/failures.rst 1.6).
.tran 0.25n {tstop} 0 0.5n uic
