* ota_gain  least incremental DC gain of the integrating OTA over the output swing
* ---------------------------------------------------------------------------
* ota_gain.sp  integrator stepped across +-0.3 V per side
* ---------------------------------------------------------------------------
* Tight tolerances, because 80 dB puts only 20 uV between neighbouring gate
* levels.
.option reltol=1e-5 abstol=1e-14 vntol=1e-9 chgtol=1e-17

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vss   vss  0 0
vref  vref 0 {vref}

xbias vdd vss vref ib vcm vx bias
xwvcm vcm vss cparasitic c=20f
xwvx  vx  vss cparasitic c=20f
xwib  ib  vss cparasitic c=10f

* ---------------------------------------------------------------------------
* Clocks, 3 MHz with 3 ns non-overlap and 1 ns edges, starting in phase 1
* ---------------------------------------------------------------------------
vp1  p1  0 pulse({vdd} 0 164.667n 1n 1n 168.667n 333.333n)
vp1b p1b 0 pulse(0 {vdd} 164.667n 1n 1n 168.667n 333.333n)
vp2  p2  0 pulse(0 {vdd} 168.667n 1n 1n 161.667n 333.333n)
vp2b p2b 0 pulse({vdd} 0 168.667n 1n 1n 161.667n 333.333n)

* Autozero until the middle of phase 2 of period 6, X released 5 ns later.
* The CMFB starts from the operating point and settles during autozero.
vaz  az  0 pwl(0 {vdd} 2.2517u {vdd} 2.2527u 0)
vazb azb 0 pwl(0 0 2.2517u 0 2.2527u {vdd})
vxr  xr  0 pwl(0 {vdd} 2.2567u {vdd} 2.2577u 0)
vxrb xrb 0 pwl(0 0 2.2567u 0 2.2577u {vdd})

x1 vdd vss gp gn op on vcm ib p1 p1b p2 p2b vc vc ota

* ---------------------------------------------------------------------------
* Integrator network and loads
* ---------------------------------------------------------------------------
* Cint sits on the outputs as after the flip, and C2 and C4 stay on X, so
* each packet is a step on their far plates.
xcaps xp xn op on gn gp r1 dp r3 dn xp xn vx vss capnet
* Wire loads of the array, as spice/sar_net.spice gives them
xwxp   xp   vss cparasitic c=12f
xwxn   xn   vss cparasitic c=12f
xwbp   op   vss cparasitic c=8f
xwbn   on   vss cparasitic c=8f
xwzp   gn   vss cparasitic c=4f
xwzn   gp   vss cparasitic c=4f
xwr1   r1   vss cparasitic c=5f
xwr2   dp   vss cparasitic c=5f
xwr3   r3   vss cparasitic c=5f
xwr4   dn   vss cparasitic c=5f
xwy2   xp   vss cparasitic c=6f
xwy4   xn   vss cparasitic c=6f
rr1   r1 vx 1e9
rr3   r3 vx 1e9

xccp  op vss cap_cmim w=3.6u l=3.6u m=1
xccn  on vss cap_cmim w=3.6u l=3.6u m=1
xwop  op vss cparasitic c=20f
xwon  on vss cparasitic c=20f

* ---------------------------------------------------------------------------
* Autozero and X reset switches
* ---------------------------------------------------------------------------
xazp  gn op az azb vdd vss swgate
xazn  gp on az azb vdd vss swgate

* Boost capacitors of the autozero switches
* An on switch leaves its boost capacitor on no DC path, which the operating
* point cannot solve at ss_cold. A 1 Gohm hold at 0.8 VDD gives it one and
* draws about 0.3 nA once the switch is off and recharges the capacitor.
vbhp  bhp xazp.bot dc {0.8*vdd}
vbhn  bhn xazn.bot dc {0.8*vdd}
rbhp  bhp xazp.top 1e9
rbhn  bhn xazn.top 1e9
xrstp xp vx xr xrb vss swnmos
xrstn xn vx xr xrb vss swnmos

* ---------------------------------------------------------------------------
* Charge packets
* ---------------------------------------------------------------------------
* Each delivered unit moves its output by half its bottom-plate step. The
* first step takes OP to VCM - 0.3 V and ON to VCM + 0.3 V, then six steps
* walk OP up and ON down by 0.1 V each, one per period, early in phase 2.
vdp dps 0 pwl(0 {vref}
+ 2.5083u {vref}     2.5103u {vref+0.6}
+ 2.8417u {vref+0.6} 2.8437u {vref+0.4}
+ 3.1750u {vref+0.4} 3.1770u {vref+0.2}
+ 3.5083u {vref+0.2} 3.5103u {vref}
+ 3.8417u {vref}     3.8437u {vref-0.2}
+ 4.1750u {vref-0.2} 4.1770u {vref-0.4}
+ 4.5083u {vref-0.4} 4.5103u {vref-0.6})
vdn dns 0 pwl(0 {vref}
+ 2.5083u {vref}     2.5103u {vref-0.6}
+ 2.8417u {vref-0.6} 2.8437u {vref-0.4}
+ 3.1750u {vref-0.4} 3.1770u {vref-0.2}
+ 3.5083u {vref-0.2} 3.5103u {vref}
+ 3.8417u {vref}     3.8437u {vref+0.2}
+ 4.1750u {vref+0.2} 4.1770u {vref+0.4}
+ 4.5083u {vref+0.4} 4.5103u {vref+0.6})
xrdp dps dp vss rppd w=1u l=6u b=0 m=1
xrdn dns dn vss rppd w=1u l=6u b=0 m=1

.save v(op) v(on) v(gp) v(gn)

.control
set noaskquit
tran 0.1n 4.86u 0 0.5n
let vod = v(op) - v(on)
let vgd = v(gp) - v(gn)

* Levels sampled at the end of phase 1, one period after each step
meas tran vo0 find vod at=2.4933u
meas tran vg0 find vgd at=2.4933u
meas tran vo1 find vod at=2.8267u
meas tran vg1 find vgd at=2.8267u
meas tran vo2 find vod at=3.1600u
meas tran vg2 find vgd at=3.1600u
meas tran vo3 find vod at=3.4933u
meas tran vg3 find vgd at=3.4933u
meas tran vo4 find vod at=3.8267u
meas tran vg4 find vgd at=3.8267u
meas tran vo5 find vod at=4.1600u
meas tran vg5 find vgd at=4.1600u
meas tran vo6 find vod at=4.4933u
meas tran vg6 find vgd at=4.4933u
meas tran vo7 find vod at=4.8267u
meas tran vg7 find vgd at=4.8267u

let vo = vector(7)
let vg = vector(7)
let vo[0] = vo1
let vo[1] = vo2
let vo[2] = vo3
let vo[3] = vo4
let vo[4] = vo5
let vo[5] = vo6
let vo[6] = vo7
let vg[0] = vg1
let vg[1] = vg2
let vg[2] = vg3
let vg[3] = vg4
let vg[4] = vg5
let vg[5] = vg6
let vg[6] = vg7

* Incremental gains between neighbouring levels; a wrong sign fails the figure
let least = 1e12
let k = 0
repeat 6
  let dvo = vo[k+1] - vo[k]
  let dvg = vg[k+1] - vg[k]
  let gain = dvo/dvg
  let gdb = 20*log10(abs(gain))
  let from = vo[k]
  let upto = vo[k+1]
  echo "step from $&from V to $&upto V, gain $&gdb dB"
  if gain < least
    let least = gain
  end
  let k = k + 1
end
if least > 0
  let dc_gain_db = 20*log10(least)
else
  let dc_gain_db = -1
end
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
