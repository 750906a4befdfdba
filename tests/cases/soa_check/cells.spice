* ---------------------------------------------------------------------------
* cells.spice  small cells for the soa_check cases
* ---------------------------------------------------------------------------
* The source of M1 is an inner node, held above the body by VMID.
.subckt wrap gate drain body
xm1 drain gate inner body sg13_lv_nmos w=1u l=0.13u
vmid inner body pwl(0 0 1n 0.3 2n 0.1 3n 1.0 4n -0.2 5n 0)
.ends

* The same switch as a boosted cell and as a plain one
.subckt boot a b g vss
xms b g a vss sg13_lv_nmos w=1u l=0.13u
xwg g vss cparasitic c=2f
.ends
.subckt plain a b g vss
xms b g a vss sg13_lv_nmos w=1u l=0.13u
.ends
