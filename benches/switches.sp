* switches: switch cells and their drivers at the ends of the input range
* ---------------------------------------------------------------------------
* switches.sp  on-resistance, tracking and safe operating area
* ---------------------------------------------------------------------------

.param period = 333.333n

* The kit's MOS models report each terminal pair beyond 1.6 V only when
* SWSOA is set after the libraries, and they report it at every evaluation,
* rejected Newton iterates included. The post step counts those lines.
.param SWSOA  = 1

* ---------------------------------------------------------------------------
* Supplies, clock and reset
* ---------------------------------------------------------------------------
vvdd   vdd_src 0 pwl(0 0 50n {vdd})
rvdd   vdd_src vdd 0.5
vvss   vss 0 0
vvref  vref_src 0 {vref}
rvref  vref_src vref 20

vclk   clk_src 0 pulse(0 {vdd} {period+0.37n} 1n 1n {period/2-1n} {period})
rclk   clk_src clk 100
vrst   rst_src 0 pwl(0 {vdd} 10n {vdd} 11n 0 {1.25*period} 0 {1.25*period+1n} {vdd})

xclkgen vdd vss clk p1 p1b p2 p2b p2e clkgen
xbias  vdd vss vref ib vcm vx bias
.ic v(xbias.vn)=0.35 v(vcm)={vdd/2} v(vx)={vref/3}

* ---------------------------------------------------------------------------
* Sequencer and decisions
* ---------------------------------------------------------------------------
* Q alternates every cycle, 20 ns after the rising edge, from kit gates as
* the comparator's latch gives it.
vqs    q_src 0 pulse(0 {vdd} {period+20.37n} 100p 100p {period-100p} {2*period})
xqi    qb q_src vdd vss sg13g2_inv_1
xqo    q qb vdd vss sg13g2_inv_1
.include sequencer_icarus.inc

* ---------------------------------------------------------------------------
* Input through 1 kohm, both ends of its range
* ---------------------------------------------------------------------------
* The first conversion samples INP at the top of its range and INN at the
* bottom, and the second swaps them. Every input and flip switch thus also
* closes onto a bottom plate left at the other end.
.param vtop = 0.95
.param vbot = 0.25
vinp   inp_src 0 pwl(0 {vtop} {4.5*period} {vtop} {4.5*period+1n} {vbot})
vinn   inn_src 0 pwl(0 {vbot} {4.5*period} {vbot} {4.5*period+1n} {vtop})
rinp   inp_src inp 1k
rinn   inn_src inn 1k

* ---------------------------------------------------------------------------
* OTA in place
* ---------------------------------------------------------------------------
* The OTA outputs are sources behind 20 kohm (about 1/(beta gm)) and 300 fF.
* They rest at VDD/2 through the track and stand at the ends of the output
* swing, VDD/2 +- 0.3 V, through each conversion, OP high in the first. X+
* and X- are held at VX as the OTA's virtual ground holds them, and each OTA
* gate is 150 fF.
.param swing  = 0.3
.param tflip  = {4*period+5n}
.param ttrack = {13*period+5n}
.param tflip2 = {16*period+5n}
vop    op_src 0 pwl(0 {vdd/2} {tflip} {vdd/2} {tflip+20n} {vdd/2+swing}
+      {ttrack} {vdd/2+swing} {ttrack+20n} {vdd/2} {tflip2} {vdd/2}
+      {tflip2+20n} {vdd/2-swing})
von    on_src 0 pwl(0 {vdd/2} {tflip} {vdd/2} {tflip+20n} {vdd/2-swing}
+      {ttrack} {vdd/2-swing} {ttrack+20n} {vdd/2} {tflip2} {vdd/2}
+      {tflip2+20n} {vdd/2+swing})
rop    op_src op 20k
ron    on_src on 20k
xcop   op vss cap_cmim w=14.09u l=14.09u
xcon   on vss cap_cmim w=14.09u l=14.09u
vxp    xp 0 {vref/3}
vxn    xn 0 {vref/3}
xczp   zp vss cap_cmim w=10u l=10u
xczn   zn vss cap_cmim w=10u l=10u

* ---------------------------------------------------------------------------
* Switch network and its drivers
* ---------------------------------------------------------------------------
.include ../spice/sar_net.spice
xdrv   vdd vss p1 p1b p2 p2e track sample keep conv hold pre share deliver q qb
+      in inb fl flb xr xrb az azb pr prb sh shb rf rfb rs rsb st stb cr crb drivers
xnet   vdd vss vref inp inn vx op on xp xn zp zn
+      in inb fl flb xr xrb az azb pr prb sh shb rf rfb rs rsb st stb cr crb sar_net

* ---------------------------------------------------------------------------
* On-resistance copies
* ---------------------------------------------------------------------------
* A flip switch and an autozero switch, driven by a drivers cell of their
* own, carry a test current in place of their load. A source sets the driven
* side through 100 ohm, and a second source drives the far side through a
* test resistor, first below and then above the driven side. The
* on-resistance is the change of the voltage across the switch over the
* change of the current through the resistor. The flip copy's driven side
* follows OP, and the autozero copy's stands at VDD/2.
xdrvm  vdd vss p1 p1b p2 p2e track sample keep conv hold pre share deliver q qb
+      inm inbm flm flbm xrm xrbm azm azbm prm prbm shm shbm rfm rfbm rsm rsbm stm stbm crm crbm drivers

.param rtest = 5k
.param dtest = 0.15
.param tf1   = {7*period}
.param tf2   = {19*period}
.param taz   = {14*period}

vfd    fd_src 0 pwl(0 {vdd/2+swing} {tflip2} {vdd/2+swing} {tflip2+20n} {vdd/2-swing})
rfd    fd_src fd 100
vft    ft 0 pwl(0 {vdd/2+swing}
+      {tf1} {vdd/2+swing} {tf1+5n} {vdd/2+swing-dtest}
+      {tf1+period} {vdd/2+swing-dtest} {tf1+period+5n} {vdd/2+swing+dtest}
+      {tf1+2*period} {vdd/2+swing+dtest} {tf1+2*period+5n} {vdd/2+swing}
+      {tflip2} {vdd/2+swing} {tflip2+20n} {vdd/2-swing}
+      {tf2} {vdd/2-swing} {tf2+5n} {vdd/2-swing-dtest}
+      {tf2+period} {vdd/2-swing-dtest} {tf2+period+5n} {vdd/2-swing+dtest}
+      {tf2+2*period} {vdd/2-swing+dtest} {tf2+2*period+5n} {vdd/2-swing})
rft    ft fb {rtest}
xflm   fd fb flm flbm vdd vss swboot
xcfm1  xm fb cap_cmim w=14.09u l=14.09u
xcfm2  xm fb cap_cmim w=14.09u l=14.09u
vxm    xm 0 {vref/3}

vad    ad_src 0 {vdd/2}
rad    ad_src ad 100
vat    at 0 pwl(0 {vdd/2}
+      {taz} {vdd/2} {taz+5n} {vdd/2-dtest}
+      {taz+0.5*period} {vdd/2-dtest} {taz+0.5*period+5n} {vdd/2+dtest}
+      {taz+period} {vdd/2+dtest} {taz+period+5n} {vdd/2})
rat    at ag {2*rtest}
xazm   ag ad azm azbm vdd vss swgate
xcam1  xm ag cap_cmim w=14.09u l=14.09u
xcam2  ag vss cap_cmim w=10u l=10u

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.save v(inp_src) v(inn_src) v(vref) v(xnet.bp) v(xnet.bn) v(xnet.r2) v(xnet.r3) v(xnet.r4)
+     v(fd) v(fb) v(ft) v(ad) v(ag) v(at)
.tran 0.25n {26*period} 0 10n uic

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
* Flip switch, each end of the swing
.meas tran fl1_bl find v(fb) at={tf1+period-10n}
.meas tran fl1_dl find v(fd) at={tf1+period-10n}
.meas tran fl1_tl find v(ft) at={tf1+period-10n}
.meas tran fl1_bh find v(fb) at={tf1+2*period-10n}
.meas tran fl1_dh find v(fd) at={tf1+2*period-10n}
.meas tran fl1_th find v(ft) at={tf1+2*period-10n}
.meas tran fl2_bl find v(fb) at={tf2+period-10n}
.meas tran fl2_dl find v(fd) at={tf2+period-10n}
.meas tran fl2_tl find v(ft) at={tf2+period-10n}
.meas tran fl2_bh find v(fb) at={tf2+2*period-10n}
.meas tran fl2_dh find v(fd) at={tf2+2*period-10n}
.meas tran fl2_th find v(ft) at={tf2+2*period-10n}
.meas tran flip_top_ohm    param='(fl1_bh-fl1_dh-fl1_bl+fl1_dl)*rtest/(fl1_th-fl1_bh-fl1_tl+fl1_bl)'
.meas tran flip_bottom_ohm param='(fl2_bh-fl2_dh-fl2_bl+fl2_dl)*rtest/(fl2_th-fl2_bh-fl2_tl+fl2_bl)'
.meas tran flip_ron_ohm    param='max(flip_top_ohm, flip_bottom_ohm)'

* Autozero switch at VDD/2, in the second track
.meas tran az_gl find v(ag) at={taz+0.5*period-10n}
.meas tran az_dl find v(ad) at={taz+0.5*period-10n}
.meas tran az_tl find v(at) at={taz+0.5*period-10n}
.meas tran az_gh find v(ag) at={taz+period-10n}
.meas tran az_dh find v(ad) at={taz+period-10n}
.meas tran az_th find v(at) at={taz+period-10n}
.meas tran az_ron_ohm param='(az_gh-az_dh-az_gl+az_dl)*2*rtest/(az_th-az_gh-az_tl+az_gl)'

* Tracking, as X opens (0.5 ns before P2 falls at the end of cycle 1)
.meas tran trk_bp1 find v(xnet.bp) at={4*period-1n}
.meas tran trk_bn1 find v(xnet.bn) at={4*period-1n}
.meas tran trk_bp2 find v(xnet.bp) at={16*period-1n}
.meas tran trk_bn2 find v(xnet.bn) at={16*period-1n}
.meas tran track_error_mv param='1e3*max(max(abs(trk_bp1-vtop), abs(trk_bn1-vbot)), max(abs(trk_bp2-vbot), abs(trk_bn2-vtop)))'

* Reference plates at the end of their phases: precharge (cycle 2) and the
* first delivery (P2 of cycle 3)
.meas tran ref_r3 find v(xnet.r3) at={5*period-1n}
.meas tran ref_r2 find v(xnet.r2) at={6*period-1n}
.meas tran ref_r4 find v(xnet.r4) at={6*period-1n}
.meas tran ref_error_mv param='1e3*max(max(abs(ref_r3-vref), abs(ref_r2-vref)), abs(ref_r4))'
.end
