bias_start: bias reference start-up from a 10 us VDD ramp
* ---------------------------------------------------------------------------
* bias_start.sp  bias start-up time and working point
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vramp  ramp_source  0  pwl(0 0 10u {vdd})
rramp  ramp_source  vdd_ramp  10
vwork  work_source  0  {vdd}
rwork  work_source  vdd_work  10
vrefa  refa_source  0  {vref}
rrefa  refa_source  vref_ramp  100
vrefb  refb_source  0  {vref}
rrefb  refb_source  vref_work  100

* ---------------------------------------------------------------------------
* Ramped reference
* ---------------------------------------------------------------------------
x1     vdd_ramp 0 vref_ramp ib_ramp vcm_ramp vx_ramp  bias
vsense1  ib_ramp  load_ramp  0
xload1   load_ramp load_ramp 0 0  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------------------
* Reference forced into its working state
* ---------------------------------------------------------------------------
* X2 runs from a steady VDD with its core forced on by .ic, and its current is
* the target for X1. Taking the target from X1's own end would pass a core
* stuck near zero current.
x2     vdd_work 0 vref_work ib_work vcm_work vx_work  bias
vsense2  ib_work  load_work  0
xload2   load_work load_work 0 0  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ic v(x2.vn)=0.35

.save i(vsense1) i(vsense2) i(vwork) i(vrefb) v(work_source) v(refb_source)
.save v(vcm_work) v(vx_work) v(x1.st)
.save @n.x1.xms1.nsg13_lv_nmos[ids] @n.x1.xms2.nsg13_lv_pmos[ids]

.control
set num_threads=1
tran 20n 40u

* Working point
meas tran ib_work     avg i(vsense2)     from=35u to=40u
meas tran vcm         avg v(vcm_work)    from=35u to=40u
meas tran vx          avg v(vx_work)     from=35u to=40u
let supply_power = -v(work_source)*(i(vwork)+i(vsense2))
let vref_power   = -v(refb_source)*i(vrefb)
meas tran supply_w    avg supply_power   from=35u to=40u
meas tran vref_w      avg vref_power     from=35u to=40u
let ib_ua     = ib_work*1e6
let supply_uw = supply_w*1e6
let vref_uw   = vref_w*1e6

* Start-up
* A start time of 1 s is left standing when the crossing is never found, and
* a working current under 1 uA is a dead core, so either fails the row.
let target   = 0.9*ib_work
let start_at = 1
meas tran start_at when i(vsense1)=$&target rise=1
let start_us = start_at*1e6
if ib_work < 1e-6
  let start_us = 1e6
end

* Final state of the ramped copy
* The ramped copy must end where the forced one sits, with its start-up
* branch off. MS1 injects into the core while ST is high, and MS2 is the weak
* pull-up on ST, which keeps drawing a few nanoamperes.
meas tran ib_ramp     avg i(vsense1)     from=35u to=40u
meas tran st_level    avg v(x1.st)       from=35u to=40u
meas tran inject_a    avg @n.x1.xms1.nsg13_lv_nmos[ids] from=35u to=40u
meas tran pullup_a    avg @n.x1.xms2.nsg13_lv_pmos[ids] from=35u to=40u
let final_ratio = ib_ramp/ib_work
let startup_na  = 1e9*abs(inject_a)
let pullup_na   = 1e9*abs(pullup_a)
if ib_work < 1e-6
  let final_ratio = 0
end
let final_error_pct = 100*abs(final_ratio - 1)

echo "start_us = $&start_us"
echo "final_ratio = $&final_ratio"
echo "final_error_pct = $&final_error_pct"
echo "startup_na = $&startup_na"
echo "pullup_na = $&pullup_na"
echo "st_v = $&st_level"
echo "ib_ua = $&ib_ua"
echo "vcm = $&vcm"
echo "vx = $&vx"
echo "supply_uw = $&supply_uw"
echo "vref_uw = $&vref_uw"
.endc
.end
