* comparator block bench
* ---------------------------------------------------------------------------
* comparator.sp  decisions, delay, kickback, power and SOA
* ---------------------------------------------------------------------------
.param period = 333.333n
.param vcm_in = 0.6
.param ramp   = 2n
.param shift  = 0

* The held input is a floating charge. At the default reltol it drifted by
* 1.2 mV over the run, at 1e-5 by about 20 uV.
.option reltol=1e-5

* Kit SOA reports, after the model libraries
.param SWSOA=1

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
vdut  dvdd 0 {vdd}
vfree fvdd 0 {vdd}
vdd   vdd_src 0 {vdd}
rvdd  vdd_src vdd 0.5
vref  vref_src 0 {vref}
rvref vref_src vref 20

* ---------------------------------------------------------------------------
* Clock, phases and bias from the converter's own cells
* ---------------------------------------------------------------------------
* shift moves every clock edge, for a rerun after an ngspice stop
vclk  clk_src 0 pulse(0 {vdd} {period+0.37n+shift} 1n 1n {period/2-1n} {period})
rclk  clk_src clk 100
xclk  vdd 0 clk p1 p1b p2 p2b p2e clkgen
xwp1  p1 0 cparasitic c=40f

xbias vdd 0 vref ib vcm vx bias
.nodeset v(xbias.vn)=0.35

* The OTA has a second operating point with its PMOS boosters at VSS and both
* outputs near 1 V, which a fresh operating point can find.
.nodeset v(op)={vdd/2} v(on)={vdd/2}

* ---------------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------------
* xcmp sits on the integrator and gives the kickback. xfree takes the same
* targets from ideal sources through 20 kohm and 0.3 pF, which hold 3 uV
* exactly where the integrator's charge does not.
xcmp  dvdd 0 op on p1 q_xcmp qb_xcmp comparator
xfree fvdd 0 inp inn p1 q_xfree qb_xfree comparator

* Sequencer and driver inputs
xlq1  lq1 q_xcmp vdd 0 sg13g2_inv_1
xlq2  lq2 q_xcmp vdd 0 sg13g2_inv_1
xlb1  lb1 qb_xcmp vdd 0 sg13g2_inv_1
xlb2  lb2 qb_xcmp vdd 0 sg13g2_inv_1
xwq   q_xcmp 0 cparasitic c=10f
xwqb  qb_xcmp 0 cparasitic c=10f
xwlq1 lq1 0 cparasitic c=5f
xwlq2 lq2 0 cparasitic c=5f
xwlb1 lb1 0 cparasitic c=5f
xwlb2 lb2 0 cparasitic c=5f

xfq1  fq1 q_xfree vdd 0 sg13g2_inv_1
xfq2  fq2 q_xfree vdd 0 sg13g2_inv_1
xfb1  fb1 qb_xfree vdd 0 sg13g2_inv_1
xfb2  fb2 qb_xfree vdd 0 sg13g2_inv_1
xwfq  q_xfree 0 cparasitic c=10f
xwfqb qb_xfree 0 cparasitic c=10f
xwfq1 fq1 0 cparasitic c=5f
xwfq2 fq2 0 cparasitic c=5f
xwfb1 fb1 0 cparasitic c=5f
xwfb2 fb2 0 cparasitic c=5f

* ---------------------------------------------------------------------------
* Integrator holding its residue
* ---------------------------------------------------------------------------
xota  vdd 0 gp gn op on vcm ib p1 p1b p2 p2b vc vc ota

xcip1 xp op cap_cmim w=14.1u l=14.1u m=1
xcip2 xp op cap_cmim w=14.1u l=14.1u m=1
xcin1 xn on cap_cmim w=14.1u l=14.1u m=1
xcin2 xn on cap_cmim w=14.1u l=14.1u m=1
xcop  gn xp cap_cmim w=14.1u l=14.1u m=1
xcon  gp xn cap_cmim w=14.1u l=14.1u m=1

xccp  op 0 cap_cmim w=3.6u l=3.6u m=1
xccn  on 0 cap_cmim w=3.6u l=3.6u m=1
xwop  op 0 cparasitic c=35f
xwon  on 0 cparasitic c=35f
xwxp  xp 0 cparasitic c=10f
xwxn  xn 0 cparasitic c=10f
xwgp  gp 0 cparasitic c=3f
xwgn  gn 0 cparasitic c=3f

* ---------------------------------------------------------------------------
* Targets
* ---------------------------------------------------------------------------
* Target k is set 12 ns into the phase 2 before decision k. Every small
* target follows a large one of the other sign, and the signs alternate, so
* Q toggles at every decision. The integrator's list keeps its small targets
* at 0.5 mV or more, above the 0.2 mV that its slow settling tail leaves at
* ss_cold 150 ns after a full-scale step.
.param a0  = -0.6
.param a1  =  1m
.param a2  = -1m
.param a3  =  0.3
.param a4  = -0.1m
.param a5  =  0.1m
.param a6  = -0.3
.param a7  =  3u
.param a8  = -3u
.param a9  =  0.6
.param a10 = -1m
.param a11 =  1m
.param a12 = -0.3
.param a13 =  0.1m
.param a14 = -0.1m
.param a15 =  0.3
.param a16 = -3u
.param a17 =  3u
.param a18 = -0.6
.param a19 =  4.6875m
.param a20 = -4.6875m
.param b4  = -0.5m
.param b5  =  0.5m
.param b7  =  2.34375m
.param b8  = -2.34375m
.param b13 =  0.5m
.param b14 = -0.5m
.param b16 = -2.34375m
.param b17 =  2.34375m

.param s0  = {0.5*period+12n}
.param s1  = {1.5*period+12n}
.param s2  = {2.5*period+12n}
.param s3  = {3.5*period+12n}
.param s4  = {4.5*period+12n}
.param s5  = {5.5*period+12n}
.param s6  = {6.5*period+12n}
.param s7  = {7.5*period+12n}
.param s8  = {8.5*period+12n}
.param s9  = {9.5*period+12n}
.param s10 = {10.5*period+12n}
.param s11 = {11.5*period+12n}
.param s12 = {12.5*period+12n}
.param s13 = {13.5*period+12n}
.param s14 = {14.5*period+12n}
.param s15 = {15.5*period+12n}
.param s16 = {16.5*period+12n}
.param s17 = {17.5*period+12n}
.param s18 = {18.5*period+12n}
.param s19 = {19.5*period+12n}
.param s20 = {20.5*period+12n}

* ---------------------------------------------------------------------------
* Integrator inputs, one delivered unit a side
* ---------------------------------------------------------------------------
* A unit driven by dv moves its own output by -dv/2, so the sources sit at
* vref - a and vref + a for a differential output a.
vdp dp_src 0 pwl(0 {vref}
+ {s0}  {vref}     {s0+ramp}  {vref-a0}   {s1}  {vref-a0}   {s1+ramp}  {vref-a1}
+ {s2}  {vref-a1}  {s2+ramp}  {vref-a2}   {s3}  {vref-a2}   {s3+ramp}  {vref-a3}
+ {s4}  {vref-a3}  {s4+ramp}  {vref-b4}   {s5}  {vref-b4}   {s5+ramp}  {vref-b5}
+ {s6}  {vref-b5}  {s6+ramp}  {vref-a6}   {s7}  {vref-a6}   {s7+ramp}  {vref-b7}
+ {s8}  {vref-b7}  {s8+ramp}  {vref-b8}   {s9}  {vref-b8}   {s9+ramp}  {vref-a9}
+ {s10} {vref-a9}  {s10+ramp} {vref-a10}  {s11} {vref-a10}  {s11+ramp} {vref-a11}
+ {s12} {vref-a11} {s12+ramp} {vref-a12}  {s13} {vref-a12}  {s13+ramp} {vref-b13}
+ {s14} {vref-b13} {s14+ramp} {vref-b14}  {s15} {vref-b14}  {s15+ramp} {vref-a15}
+ {s16} {vref-a15} {s16+ramp} {vref-b16}  {s17} {vref-b16}  {s17+ramp} {vref-b17}
+ {s18} {vref-b17} {s18+ramp} {vref-a18}  {s19} {vref-a18}  {s19+ramp} {vref-a19}
+ {s20} {vref-a19} {s20+ramp} {vref-a20})
vdn dn_src 0 pwl(0 {vref}
+ {s0}  {vref}     {s0+ramp}  {vref+a0}   {s1}  {vref+a0}   {s1+ramp}  {vref+a1}
+ {s2}  {vref+a1}  {s2+ramp}  {vref+a2}   {s3}  {vref+a2}   {s3+ramp}  {vref+a3}
+ {s4}  {vref+a3}  {s4+ramp}  {vref+b4}   {s5}  {vref+b4}   {s5+ramp}  {vref+b5}
+ {s6}  {vref+b5}  {s6+ramp}  {vref+a6}   {s7}  {vref+a6}   {s7+ramp}  {vref+b7}
+ {s8}  {vref+b7}  {s8+ramp}  {vref+b8}   {s9}  {vref+b8}   {s9+ramp}  {vref+a9}
+ {s10} {vref+a9}  {s10+ramp} {vref+a10}  {s11} {vref+a10}  {s11+ramp} {vref+a11}
+ {s12} {vref+a11} {s12+ramp} {vref+a12}  {s13} {vref+a12}  {s13+ramp} {vref+b13}
+ {s14} {vref+b13} {s14+ramp} {vref+b14}  {s15} {vref+b14}  {s15+ramp} {vref+a15}
+ {s16} {vref+a15} {s16+ramp} {vref+b16}  {s17} {vref+b16}  {s17+ramp} {vref+b17}
+ {s18} {vref+b17} {s18+ramp} {vref+a18}  {s19} {vref+a18}  {s19+ramp} {vref+a19}
+ {s20} {vref+a19} {s20+ramp} {vref+a20})

xrdp  dp_src dp 0 rppd w=1u l=6u b=0 m=1
xrdn  dn_src dn 0 rppd w=1u l=6u b=0 m=1
xcdp  xp dp cap_cmim w=14.1u l=14.1u m=1
xcdn  xn dn cap_cmim w=14.1u l=14.1u m=1

* ---------------------------------------------------------------------------
* Free inputs, 20 kohm and 0.3 pF a side
* ---------------------------------------------------------------------------
* The first half sits at 0.54 V common mode, the second at 0.66 V.
.param cm1 = 0.54
.param cm2 = 0.66
vsp srcp 0 pwl(0 {cm1}
+ {s0}  {cm1}       {s0+ramp}  {cm1+a0/2}   {s1}  {cm1+a0/2}   {s1+ramp}  {cm1+a1/2}
+ {s2}  {cm1+a1/2}  {s2+ramp}  {cm1+a2/2}   {s3}  {cm1+a2/2}   {s3+ramp}  {cm1+a3/2}
+ {s4}  {cm1+a3/2}  {s4+ramp}  {cm1+a4/2}   {s5}  {cm1+a4/2}   {s5+ramp}  {cm1+a5/2}
+ {s6}  {cm1+a5/2}  {s6+ramp}  {cm1+a6/2}   {s7}  {cm1+a6/2}   {s7+ramp}  {cm1+a7/2}
+ {s8}  {cm1+a7/2}  {s8+ramp}  {cm1+a8/2}   {s9}  {cm1+a8/2}   {s9+ramp}  {cm1+a9/2}
+ {s10} {cm1+a9/2}  {s10+ramp} {cm2+a10/2}  {s11} {cm2+a10/2}  {s11+ramp} {cm2+a11/2}
+ {s12} {cm2+a11/2} {s12+ramp} {cm2+a12/2}  {s13} {cm2+a12/2}  {s13+ramp} {cm2+a13/2}
+ {s14} {cm2+a13/2} {s14+ramp} {cm2+a14/2}  {s15} {cm2+a14/2}  {s15+ramp} {cm2+a15/2}
+ {s16} {cm2+a15/2} {s16+ramp} {cm2+a16/2}  {s17} {cm2+a16/2}  {s17+ramp} {cm2+a17/2}
+ {s18} {cm2+a17/2} {s18+ramp} {cm2+a18/2}  {s19} {cm2+a18/2}  {s19+ramp} {cm2+a19/2}
+ {s20} {cm2+a19/2} {s20+ramp} {cm2+a20/2})
vsn srcn 0 pwl(0 {cm1}
+ {s0}  {cm1}       {s0+ramp}  {cm1-a0/2}   {s1}  {cm1-a0/2}   {s1+ramp}  {cm1-a1/2}
+ {s2}  {cm1-a1/2}  {s2+ramp}  {cm1-a2/2}   {s3}  {cm1-a2/2}   {s3+ramp}  {cm1-a3/2}
+ {s4}  {cm1-a3/2}  {s4+ramp}  {cm1-a4/2}   {s5}  {cm1-a4/2}   {s5+ramp}  {cm1-a5/2}
+ {s6}  {cm1-a5/2}  {s6+ramp}  {cm1-a6/2}   {s7}  {cm1-a6/2}   {s7+ramp}  {cm1-a7/2}
+ {s8}  {cm1-a7/2}  {s8+ramp}  {cm1-a8/2}   {s9}  {cm1-a8/2}   {s9+ramp}  {cm1-a9/2}
+ {s10} {cm1-a9/2}  {s10+ramp} {cm2-a10/2}  {s11} {cm2-a10/2}  {s11+ramp} {cm2-a11/2}
+ {s12} {cm2-a11/2} {s12+ramp} {cm2-a12/2}  {s13} {cm2-a12/2}  {s13+ramp} {cm2-a13/2}
+ {s14} {cm2-a13/2} {s14+ramp} {cm2-a14/2}  {s15} {cm2-a14/2}  {s15+ramp} {cm2-a15/2}
+ {s16} {cm2-a15/2} {s16+ramp} {cm2-a16/2}  {s17} {cm2-a16/2}  {s17+ramp} {cm2-a17/2}
+ {s18} {cm2-a17/2} {s18+ramp} {cm2-a18/2}  {s19} {cm2-a18/2}  {s19+ramp} {cm2-a19/2}
+ {s20} {cm2-a19/2} {s20+ramp} {cm2-a20/2})

xrp   srcp inp 0 rppd w=1u l=76u b=0
xrn   srcn inn 0 rppd w=1u l=76u b=0
xcp   inp 0 cap_cmim w=14u l=14u
xcn   inn 0 cap_cmim w=14u l=14u

* ---------------------------------------------------------------------------
* DC definition, bench only
* ---------------------------------------------------------------------------
* Each path is a 1 MH inductor, which fixes the operating point and passes
* under 0.1 fA during the run. X rests at VX, both gates at VDD - vcm_in as
* after the flip, and the CMFB control node where the switched capacitors
* leave it, out_cm - vc = VCM - vbn. Gates tied to their own outputs through
* 1 Gohm took about 0.1 fC a period while an output sat 0.3 V away, and moved
* the held input by 1 to 2 mV after every full-scale cycle.
vgate gate 0 {vdd-vcm_in}
lgp   gate gp 1e6
lgn   gate gn 1e6
lxp   xp vx 1e6
lxn   xn vx 1e6
bcm   cmset 0 v=v(xota.vbn)+(v(op)+v(on))/2-v(vcm)
lcm   cmset vc 1e6

* SR latches start with Q low. A nodeset left them metastable at mid-supply.
.ic v(q_xcmp)=0 v(qb_xcmp)={vdd} v(q_xfree)=0 v(qb_xfree)={vdd}

.save v(vdd_src) v(p1) v(op) v(on) v(inp) v(inn)
.save v(q_xcmp) v(qb_xcmp) v(q_xfree) v(qb_xfree) v(xcmp.snb) v(xcmp.spb) v(xfree.snb) v(xfree.spb) i(vdut)

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------
* The decision instant is where the buffered latch output (SNB or SPB) falls
* through mid-supply, and the kick is the input there against the input
* 0.5 ns before P1 rises. The delay runs from P1 to the rising Q or QB of a
* decision that changes the SR latch. Decisions are judged against the input
* that each comparator saw.
.control
set num_threads=1
echo "soa_window start"
tran 0.05n 7.2u

* A stopped run prints no figure, so every row fails
let t_end = time[length(time) - 1]
if t_end lt 7.19e-6
  echo "transient stopped at $&t_end s"
  quit
end
echo "soa_window end"

let half = v(vdd_src)[0]/2
let in_xcmp = v(op) - v(on)
let in_xfree = v(inp) - v(inn)
let snb_xcmp = v(xcmp.snb)
let spb_xcmp = v(xcmp.spb)
let snb_xfree = v(xfree.snb)
let spb_xfree = v(xfree.spb)
let errors = 0
let kick_small_xcmp = 0
let kick_large_xcmp = 0
let kick_small_xfree = 0
let kick_large_xfree = 0
let delay_worst = 0
let delay_3uv_worst = 0

foreach dut xcmp xfree
  let held_before = 0

  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20

    * P1 edge, the input just before it, and the held decision
    let clock_at = ($k + 1)*333.333e-9
    let hold_at = clock_at + 150e-9
    let t_edge = -1
    meas tran t_edge when v(p1)=$&half rise=1 td=$&clock_at > /dev/null
    let before_at = t_edge - 0.5e-9
    let in_before = 0
    let q_hold = -1
    let qb_hold = -1
    meas tran in_before find in_$dut at=$&before_at > /dev/null
    meas tran q_hold find v(q_$dut) at=$&hold_at > /dev/null
    meas tran qb_hold find v(qb_$dut) at=$&hold_at > /dev/null
    let t_decision = -1
    if in_before gt 0
      meas tran t_decision when snb_$dut=$&half fall=1 td=$&before_at > /dev/null
    else
      meas tran t_decision when spb_$dut=$&half fall=1 td=$&before_at > /dev/null
    end

    * Decision against the input that the comparator saw
    let right = 0
    if in_before gt 0
      if q_hold gt 1.8*half & qb_hold lt 0.2*half
        let right = 1
      end
    else
      if qb_hold gt 1.8*half & q_hold lt 0.2*half
        let right = 1
      end
    end
    if t_edge lt clock_at | t_decision lt t_edge | t_decision gt hold_at
      let right = 0
    end
    let held = q_hold gt half

    if right eq 0
      let errors = errors + 1
      echo "$dut cycle $k input $&in_before wrong or late"
    else
      let in_decision = 0
      meas tran in_decision find in_$dut at=$&t_decision > /dev/null
      let kick = abs(in_decision - in_before)
      if abs(in_before) lt 5e-3 & kick gt kick_small_$dut
        let kick_small_$dut = kick
      end
      if abs(in_before) gt 5e-3 & kick gt kick_large_$dut
        let kick_large_$dut = kick
      end

      * Delay where Q or QB rises
      let delay = 0
      if held ne held_before
        let t_output = -1
        if held eq 1
          meas tran t_output when v(q_$dut)=$&half rise=1 td=$&before_at > /dev/null
        else
          meas tran t_output when v(qb_$dut)=$&half rise=1 td=$&before_at > /dev/null
        end
        let delay = t_output - t_edge
        if t_output lt t_decision | t_output gt hold_at
          let errors = errors + 1
          echo "$dut cycle $k output late"
        end
      end
      if abs(in_before) gt 0.7e-3 & abs(in_before) lt 1.5e-3 & delay gt delay_worst
        let delay_worst = delay
      end
      if abs(in_before) lt 10e-6 & delay gt delay_3uv_worst
        let delay_3uv_worst = delay
      end
      echo "$dut cycle $k input $&in_before kick $&kick delay $&delay"
    end
    let held_before = held
  end
end

let kickback_mv = 1e3*kick_small_xcmp
let kickback_large_mv = 1e3*kick_large_xcmp
let delay_ns = 1e9*delay_worst
let delay_3uv_ns = 1e9*delay_3uv_worst
meas tran idd avg i(vdut) from=333.333n to=7.2u > /dev/null
let power_uw = -1e6*2*half*idd
echo "decision_errors = $&errors"
echo "kickback_mv = $&kickback_mv"
echo "kickback_large_mv = $&kickback_large_mv"
echo "delay_ns = $&delay_ns"
echo "delay_3uv_ns = $&delay_3uv_ns"
echo "power_uw = $&power_uw"

* SOA pairs of the comparators' own devices, counted in this run's log
shell grep -q "^soa_window end" run.log || echo "soa_pairs = 1000000"
shell sed -n "/^Initial Transient Solution/,/^soa_window end/p" run.log | grep "exceeded" | grep -e "[.]xcmp[.]" -e "[.]xfree[.]" | sed -e "s/^[^ ]* //" -e "s/: PSP103VA: .* / /" | sort -u | wc -l | sed "s/^/soa_pairs = /"
quit
.endc

.end
