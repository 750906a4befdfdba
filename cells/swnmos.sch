v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swnmos  NMOS switch with half-size dummies} 0 -200 0 0 0.5 0.5 {}
T {Written by scripts/schematic.tcl from swnmos.tcl; edit that table, not this file.} 0 -150 0 0 0.25 0.25 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=A}
C {iopin.sym} 0 -30 0 0 {name=p2 lab=B}
C {ipin.sym} 0 0 0 0 {name=p3 lab=ON}
C {ipin.sym} 0 30 0 0 {name=p4 lab=ONB}
C {iopin.sym} 0 60 0 0 {name=p5 lab=VSS}
C {sym/nmos_lv.sym} 400 0 0 0 {name=MN w=1u l=0.13u ng=1 model=sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420.0 -30.0 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 380.0 0.0 0 0 {name=l2 sig_type=std_logic lab=ON}
C {lab_pin.sym} 420.0 30.0 0 0 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 420.0 0.0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {switch, 1 kohm at ss_cold: tau 0.3 ns on 300 fF; short L keeps leakage off held nodes} 320 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 920 0 0 0 {name=MDA w=0.5u l=0.13u ng=1 model=sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 940.0 -30.0 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 900.0 0.0 0 0 {name=l6 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 940.0 30.0 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 940.0 0.0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {half-size dummy, takes back the A half of the channel charge} 840 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1440 0 0 0 {name=MDB w=0.5u l=0.13u ng=1 model=sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1460.0 -30.0 0 0 {name=l9 sig_type=std_logic lab=B}
C {lab_pin.sym} 1420.0 0.0 0 0 {name=l10 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1460.0 30.0 0 0 {name=l11 sig_type=std_logic lab=B}
C {lab_pin.sym} 1460.0 0.0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {half-size dummy, takes back the B half} 1360 60 0 0 0.2 0.2 {}
