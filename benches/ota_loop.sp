* ota_loop: differential and common-mode loop gains of the OTA
* ---------------------------------------------------------------------------
* ota_loop.sp  loop gains in autozero, P1 and the integrating phase
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vss   vss  0 0
vref  vref 0 {vref}

xbias vdd vss vref ibias vcm vx bias
vib   ibias ib dc 0
xwvcm vcm vss cparasitic c=20f
xwvx  vx  vss cparasitic c=20f
xwib  ib  vss cparasitic c=10f

* ---------------------------------------------------------------------------
* Phases and switch gates, set per configuration
* ---------------------------------------------------------------------------
vp1   p1  0 0
vp1b  p1b 0 {vdd}
vp2   p2  0 {vdd}
vp2b  p2b 0 0
vaz   az  0 0
vazb  azb 0 {vdd}
vxr   xr  0 0
vxrb  xrb 0 {vdd}
vst   st  0 {vdd}
vstb  stb 0 0
vrs   rs  0 0
vrsb  rsb 0 {vdd}
vcr   cr  0 0
vcrb  crb 0 {vdd}

x1 vdd vss gp gn op on vcm ib p1 p1b p2 p2b vcs vcg ota

* ---------------------------------------------------------------------------
* CMFB loop break between the sense and gate pins
* ---------------------------------------------------------------------------
* The series source joins VCS and VCG at DC, so the control node is one node
* as in the core.
vcmi vcg vcs dc 0 ac 0
icmi 0   vcg dc 0 ac 0

* ---------------------------------------------------------------------------
* Output probes, one per side
* ---------------------------------------------------------------------------
vpp opx op dc 0 ac 0
vpn onx on dc 0 ac 0
ipp 0 opx dc 0 ac 0
ipn 0 onx dc 0 ac 0

* ---------------------------------------------------------------------------
* Capacitor network and switches of the core
* ---------------------------------------------------------------------------
* X+ reaches the OTA through Coff+ at GN, whose own-side output is OP.
xcaps xp xn bp bn gn gp r1 r2 r3 r4 y2 y4 vx vss capnet
* Wire loads of the array, as spice/sar_net.spice gives them
xwxp   xp   vss cparasitic c=12f
xwxn   xn   vss cparasitic c=12f
xwbp   bp   vss cparasitic c=8f
xwbn   bn   vss cparasitic c=8f
xwzp   gn   vss cparasitic c=4f
xwzn   gp   vss cparasitic c=4f
xwr1   r1   vss cparasitic c=5f
xwr2   r2   vss cparasitic c=5f
xwr3   r3   vss cparasitic c=5f
xwr4   r4   vss cparasitic c=5f
xwy2   y2   vss cparasitic c=6f
xwy4   y4   vss cparasitic c=6f

xrstp xp vx xr xrb vss swnmos
xrstn xn vx xr xrb vss swnmos
vazsp gn azp dc 0
vazsn gp azn dc 0
xazp  azp opx az azb vdd vss swgate
xazn  azn onx az azb vdd vss swgate

* Boost charge of the autozero switches
* An on switch keeps its boost capacitor on no DC path, so in autozero each
* is held at 0.8 VDD through 10 Mohm, which acts below 200 kHz, far under
* the loop crossovers. A transient leaves 0.81 VDD on it at ff_hot and 0.87
* VDD at ss_cold by the end of autozero, so the switch reads at or above its
* working resistance. Outside autozero the switch recharges the capacitor to
* VDD itself and the hold is opened.
vbhp  bhp xazp.bot dc {0.8*vdd}
vbhn  bhn xazn.bot dc {0.8*vdd}
rbhp  bhp xazp.top 1e12
rbhn  bhn xazn.top 1e12
xrest2 y2 vx rs rsb vss swnmos
xrest4 y4 vx rs rsb vss swnmos
xst2  y2 xp st stb vss swnmos
xst4  y4 xn st stb vss swnmos
xcr2  y2 xn cr crb vss swnmos
xcr4  y4 xp cr crb vss swnmos

* Stand-ins for the bootstrapped switches
* A bootstrapped switch has no operating point of its own (its boost
* capacitor floats), so the flip and input switches are 400 ohm resistors,
* their on-resistance at ss_cold, switched between configurations by value.
* The reference switches of C2 and C4 are kit rppd resistors of about
* 1.6 kohm, near the on-resistance of swref.
rflp  bp  opx 400
rfln  bn  onx 400
rinp  bp  inp 1e12
rinn  bn  inn 1e12
vinp  inps 0 0.6
vinn  inns 0 0.6
rsrcp inps inp 1k
rsrcn inns inn 1k
xrrp  r2 vref vss rppd w=1u l=6u b=0 m=1
xrrn  r4 vss  vss rppd w=1u l=6u b=0 m=1

* Comparator inputs and wiring
xccp  opx vss cap_cmim w=3.6u l=3.6u m=1
xccn  onx vss cap_cmim w=3.6u l=3.6u m=1
xwop  opx vss cparasitic c=20f
xwon  onx vss cparasitic c=20f

* Autozero switch stand-ins for the resistance sweep, open unless swept
razp  azp opx 1e12
razn  azn onx 1e12

* ---------------------------------------------------------------------------
* DC definition, bench only
* ---------------------------------------------------------------------------
* Outside autozero the gates and X float. 1 Gohm paths, acting below 1 kHz
* and far under the loop crossovers near 10 MHz, put each gate at its own
* output plus vshift (VDD minus the input common mode, as after the flip)
* and X at VX. The chain nodes that hold charge get the same paths. The
* CMFB control node is held where the switched capacitors would leave it,
* found below from two DC sweeps.
vshp gpr on dc 0
vshn gnr op dc 0
rgp  gpr gp 1e9
rgn  gnr gn 1e9
rxp  xp  vx 1e9
rxn  xn  vx 1e9
rr1  r1  vx 1e9
rr3  r3  vx 1e9
vcf  vcf 0 dc 0.3
rcf  vcf vcg 1e9

* Every operating point starts with the outputs at mid-supply. The drawn OTA
* also has a DC state with the PMOS boosters at VSS and both outputs near
* VDD, which ngspice reached from scratch in one extracted P1 case with a
* bootstrapped autozero switch in place.
.nodeset v(op)={vdd/2} v(on)={vdd/2}

.control
set noaskquit
set pm_p2_worst = 180
set pm_p1_worst = 180
set pm_az_worst = 180
set pm_cm_worst = 180
set rounds = 0
set failed = 0
set switch_kohm = 0
set az_control1 = 0
set az_control2 = 0

* ---------------------------------------------------------------------------
* Configurations
* ---------------------------------------------------------------------------
* 1, 2  autozero in P1 and in P2: each gate on its own output through the
*       autozero switch, X on VX, Cint on the input
* 3, 4  P1 of a conversion at 0.55 V and 0.65 V input common mode: Cint
*       flipped onto the output, C2 and C4 resting on VX
* 5, 6  integrating phase at 0.55 V and 0.65 V: C2 and C4 delivered into X
foreach case 1 2 3 4 5 6

  * Case settings
  op
  let vddnow = v(vdd)
  set vdds = "$&vddnow"
  destroy all
  if $case <= 2
    set kind = 0
    set name = autozero
    set vincms = 0.6
  else
    if $case <= 4
      set kind = 1
      set name = p1
    else
      set kind = 2
      set name = p2
    end
    if $case = 3 | $case = 5
      set vincms = 0.55
    else
      set vincms = 0.65
    end
  end
  if $case = 2 | $case >= 5
    set phase = 2
  else
    set phase = 1
  end

  * Clocks
  if $phase = 2
    alter vp1 dc = 0
    alter vp1b dc = $vdds
    alter vp2 dc = $vdds
    alter vp2b dc = 0
  else
    alter vp1 dc = $vdds
    alter vp1b dc = 0
    alter vp2 dc = 0
    alter vp2b dc = $vdds
  end

  * Switches
  if $kind = 0
    alter vaz dc = $vdds
    alter vazb dc = 0
    alter vxr dc = $vdds
    alter vxrb dc = 0
    alter rflp = 1e12
    alter rfln = 1e12
    alter rinp = 400
    alter rinn = 400
    alter rbhp = 10e6
    alter rbhn = 10e6
    set shifts = 0
  else
    alter vaz dc = 0
    alter vazb dc = $vdds
    alter vxr dc = 0
    alter vxrb dc = $vdds
    alter rflp = 400
    alter rfln = 400
    alter rinp = 1e12
    alter rinn = 1e12
    alter rbhp = 1e12
    alter rbhn = 1e12
    let shift = $vdds/2 - $vincms
    set shifts = "$&shift"
  end
  if $kind = 2
    alter vst dc = $vdds
    alter vstb dc = 0
    alter vrs dc = 0
    alter vrsb dc = $vdds
  else
    alter vst dc = 0
    alter vstb dc = $vdds
    alter vrs dc = $vdds
    alter vrsb dc = 0
  end
  alter vinp dc = $vincms
  alter vinn dc = $vincms
  alter vshp dc = $shifts
  alter vshn dc = $shifts

  * CMFB control node where the switched capacitors would leave it, with
  * out_cm - VC = VCM - vbn, from a coarse then a fine sweep around vbn
  op
  let bottom = v(x1.vbn) - 0.12
  let top = v(x1.vbn) + 0.12
  set lo = "$&bottom"
  set hi = "$&top"
  destroy all
  dc vcf $lo $hi 1m
  let err = (v(op) + v(on))/2 - v(vcg) - v(vcm) + v(x1.vbn)
  let vcsol = -1
  meas dc vcsol when err=0 cross=1
  let lo2 = vcsol - 0.002
  let hi2 = vcsol + 0.002
  set lo = "$&lo2"
  set hi = "$&hi2"
  destroy all
  dc vcf $lo $hi 10u
  let err = (v(op) + v(on))/2 - v(vcg) - v(vcm) + v(x1.vbn)
  let vcsol = -1
  meas dc vcsol when err=0 cross=1
  set mids = "$&vcsol"
  destroy all
  alter vcf dc = $mids
  op
  let ocm = (v(op) + v(on))/2
  let gcm = (v(gp) + v(gn))/2
  let ibnow = 1e6*i(vib)
  set ocms = "$&ocm"
  set gcms = "$&gcm"
  set ibs = "$&ibnow"
  if abs(ocm - v(vcm)) > 0.1 | abs(ibnow) < 1
    set failed = 1
  end
  destroy all

  * Differential loop, voltage then current injection
  alter @vpp[acmag] = 0.5
  alter @vpn[acmag] = -0.5
  ac dec 40 1e4 1e10
  let tv = -(v(op) - v(on))/(v(opx) - v(onx))
  if $kind = 0
    let rsw = real((v(gn) - v(opx))/i(vazsp))
    meas ac rsw_1m find rsw at=1e6
    let kohm = rsw_1m/1000
    set switch_kohm = "$&kohm"
  end
  alter @vpp[acmag] = 0
  alter @vpn[acmag] = 0
  alter @ipp[acmag] = 0.5
  alter @ipn[acmag] = -0.5
  ac dec 40 1e4 1e10
  let f_dm = -1
  let ph_dm = -999
  let iret = i(vpp) - i(vpn)
  let ti = iret/(1 - iret)
  let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac f_dm when tdb=0 fall=1
  meas ac ph_dm find tph when tdb=0 fall=1
  let pm = 180 + ph_dm
  set pmd = "$&pm"
  set fdm = "$&f_dm"
  alter @ipp[acmag] = 0
  alter @ipn[acmag] = 0
  destroy all

  * Common-mode loop, voltage then current injection between VCG and VCS
  alter @vcmi[acmag] = 1
  ac dec 40 1e4 1e10
  let tv = -v(vcs)/v(vcg)
  alter @vcmi[acmag] = 0
  alter @icmi[acmag] = 1
  ac dec 40 1e4 1e10
  let f_cm = -1
  let ph_cm = -999
  let iret = i(vcmi)
  let ti = iret/(1 - iret)
  let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac f_cm when tdb=0 fall=1
  meas ac ph_cm find tph when tdb=0 fall=1
  let pm = 180 + ph_cm
  set pmc = "$&pm"
  set fcm = "$&f_cm"
  alter @icmi[acmag] = 0
  destroy all

  echo "case $name phase=$phase vincm=$vincms out_cm=$ocms gate_cm=$gcms ib_ua=$ibs pm_dm=$pmd f_dm=$fdm pm_cm=$pmc f_cm=$fcm"
  if $pmc < $pm_cm_worst
    set pm_cm_worst = $pmc
  end
  if $kind = 2
    if $pmd < $pm_p2_worst
      set pm_p2_worst = $pmd
    end
  end
  if $kind = 1
    if $pmd < $pm_p1_worst
      set pm_p1_worst = $pmd
    end
  end
  if $kind = 0
    if $pmd < $pm_az_worst
      set pm_az_worst = $pmd
    end
    set az_control$case = $mids
  end
  let n = $rounds + 1
  set rounds = "$&n"
  destroy all
end

* ---------------------------------------------------------------------------
* Autozero switch resistance for 60 degrees
* ---------------------------------------------------------------------------
* The autozero switches are opened and resistors swept in their place in
* both autozero phases, with the control node where the cases above left
* it. The figure is the largest resistance that keeps 60 degrees in both,
* interpolated on a log scale between the last passing and the first failing
* value.
alter vaz dc = 0
alter vazb dc = $vdds
alter vxr dc = $vdds
alter vxrb dc = 0
alter rflp = 1e12
alter rfln = 1e12
alter rinp = 400
alter rinn = 400
alter rbhp = 1e12
alter rbhn = 1e12
alter vst dc = 0
alter vstb dc = $vdds
alter vrs dc = $vdds
alter vrsb dc = 0
alter vinp dc = 0.6
alter vinn dc = 0.6
alter vshp dc = 0
alter vshn dc = 0
set rmax = 1e12
set sweep = 0
foreach mid $az_control1 $az_control2
  let next = $sweep + 1
  set sweep = "$&next"
  if $sweep = 1
    alter vp1 dc = $vdds
    alter vp1b dc = 0
    alter vp2 dc = 0
    alter vp2b dc = $vdds
  else
    alter vp1 dc = 0
    alter vp1b dc = $vdds
    alter vp2 dc = $vdds
    alter vp2b dc = 0
  end
  alter vcf dc = $mid
  set best = 0
  set done = 0
  set pm_last = -999
  set r_last = 0
  foreach rnow 200 500 1e3 2e3 3e3 5e3 7e3 10e3 15e3 20e3 30e3 50e3 100e3
    if $done = 0
      alter razp = $rnow
      alter razn = $rnow
      alter @vpp[acmag] = 0.5
      alter @vpn[acmag] = -0.5
      ac dec 40 1e4 1e10
      let tv = -(v(op) - v(on))/(v(opx) - v(onx))
      alter @vpp[acmag] = 0
      alter @vpn[acmag] = 0
      alter @ipp[acmag] = 0.5
      alter @ipn[acmag] = -0.5
      ac dec 40 1e4 1e10
      let ph_dm = -999
      let iret = i(vpp) - i(vpn)
      let ti = iret/(1 - iret)
      let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
      let tdb = db(t)
      let tph = 180/pi*cph(t)
      meas ac ph_dm find tph when tdb=0 fall=1
      let pm = 180 + ph_dm
      set pms = "$&pm"
      alter @ipp[acmag] = 0
      alter @ipn[acmag] = 0
      destroy all
      echo "sweep autozero phase $sweep r_ohm=$rnow pm_dm=$pms"
      if $pms >= 60
        set best = $rnow
      else
        if $pm_last >= 60
          let a = ln($r_last)
          let b = ln($rnow)
          let r60 = exp(a + (b - a)*($pm_last - 60)/($pm_last - $pms))
          set best = "$&r60"
        end
        set done = 1
      end
      set pm_last = $pms
      set r_last = $rnow
    end
  end
  if $best < $rmax
    set rmax = $best
  end
end
let az_switch_max_kohm = $rmax/1000
alter razp = 1e12
alter razn = 1e12

* A case that did not finish, or found no common-mode balance, fails the figures
if $rounds < 6 | $failed = 1
  set pm_p2_worst = -1
  set pm_p1_worst = -1
  set pm_az_worst = -1
  set pm_cm_worst = -1
  let az_switch_max_kohm = 0
end
echo "phase_margin_deg = $pm_p2_worst"
echo "p1_phase_margin_deg = $pm_p1_worst"
echo "az_phase_margin_deg = $pm_az_worst"
echo "cm_phase_margin_deg = $pm_cm_worst"
echo "az_switch_kohm = $switch_kohm"
echo "az_switch_max_kohm = $&az_switch_max_kohm"
.endc
.end
