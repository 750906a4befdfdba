* ---------------------------------------------------------------------------
* header.spice  stand-in device models for the soa_check cases
* ---------------------------------------------------------------------------
.subckt sg13_lv_nmos d g s b w=1u l=0.13u
rds d s 1g
rgb g b 1g
.ends
.subckt sg13_lv_pmos d g s b w=1u l=0.13u
rds d s 1g
rgb g b 1g
.ends
.subckt cparasitic plus minus c=1f
c1 plus minus {c}
.ends
.option method=gear
.param vdd=1.2
