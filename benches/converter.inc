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
* Every bench starts from an operating point in which the nodes below are
* held, so the bias, VCM, VX and the OTA are at their working levels from the
* start. Under uic they cannot be: the kit's MOS gates sit behind an internal
* gate node and each cap_cmim behind an internal node, both of which start
* at zero, so an .ic on the outer node is pulled down at once.
.nodeset v(xadc.xbias.vn)=0.33 v(q)=0 v(qb)={vdd}

* The array as the track phase leaves it: X and every resting X plate on VX,
* Cint's other plates at the input common mode, Coff's at the OTA gates, and
* the chains precharged. The drivers hold the track, reset and precharge
* switches open until the first P1 after the reset, so these nodes have no
* DC path then, and each unit starting elsewhere would pour charge into VX.
.ic v(xadc.xcore.xp)={vref/3} v(xadc.xcore.xn)={vref/3}
+ v(xadc.xcore.xnet.bp)={vcm_in} v(xadc.xcore.xnet.bn)={vcm_in}
+ v(xadc.xcore.zp)={vdd/2} v(xadc.xcore.zn)={vdd/2}
+ v(xadc.xcore.xnet.r1)=0 v(xadc.xcore.xnet.r2)={vref} v(xadc.xcore.xnet.r3)={vref} v(xadc.xcore.xnet.r4)=0
+ v(xadc.xcore.xnet.y2)={vref/3} v(xadc.xcore.xnet.y4)={vref/3}

* The outputs at VCM and the CMFB control node, which has no DC path, near
* the sink bias that the refresh gives it. That bias is 0.16 to 0.29 V from
* ff_hot to ss_cold, and the estimate follows it with the supply to within
* about 10 mV at the three corners; the CMFB takes out the rest.
.ic v(xadc.outp)={vdd/2} v(xadc.outn)={vdd/2} v(xadc.xcore.vc)={0.22+0.5*(1.2-vdd)}

* Start errors
* The core current (the drop across RS), VCM and VX at the first sample,
* against the same phase of a late conversion (settled_at), long after any
* start error has died away. The core current at time zero is held to the
* same bound, which an operating point that failed and fell back to a
* transient start would miss.
.save v(xadc.xbias.nr) v(xadc.vcm) v(xadc.vx)
.meas tran zero_core find v(xadc.xbias.nr) at=0
.meas tran first_core find v(xadc.xbias.nr) at={4*period}
.meas tran late_core find v(xadc.xbias.nr) at={settled_at}
.meas tran first_vcm find v(xadc.vcm) at={4*period}
.meas tran late_vcm find v(xadc.vcm) at={settled_at}
.meas tran first_vx find v(xadc.vx) at={4*period}
.meas tran late_vx find v(xadc.vx) at={settled_at}
.meas tran start_bias_pct param='100*max(abs(first_core/late_core - 1), abs(zero_core/late_core - 1))'
.meas tran start_vcm_mv param='1000*abs(first_vcm - late_vcm)'
.meas tran start_vx_mv param='1000*abs(first_vx - late_vx)'

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Every converter bench runs with this one largest step. A Newton attempt
* that spans a whole clock edge can run away in the kit's PSP103, which has
* no voltage limiting, to NaN, and ngspice-45 then retries from that NaN until
* the step reaches its floor ('timestep too small', doc/failures.rst 1.6).
.tran 0.25n {tstop} 0 0.5n
