v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swshare  Transmission gate with half-size dummies} 0 -200 0 0 0.5 0.5 {}
T {Written by scripts/schematic.tcl from swshare.tcl; edit that table, not this file.} 0 -150 0 0 0.25 0.25 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=A}
C {iopin.sym} 0 -30 0 0 {name=p2 lab=B}
C {ipin.sym} 0 0 0 0 {name=p3 lab=ON}
C {ipin.sym} 0 30 0 0 {name=p4 lab=ONB}
C {iopin.sym} 0 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 90 0 0 {name=p6 lab=VSS}
C {sym/nmos_lv.sym} 400 0 0 0 {name=MN w=0.6u l=0.13u ng=1 model=sg13_lv_nmos as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 420.0 -30.0 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 380.0 0.0 0 0 {name=l2 sig_type=std_logic lab=ON}
C {lab_pin.sym} 420.0 30.0 0 0 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 420.0 0.0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {conducts from VSS to 0.45 V; 0.6 um finishes the shares at ss_cold} 320 60 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 920 0 0 0 {name=MP w=1.2u l=0.13u ng=1 model=sg13_lv_pmos as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 940.0 30.0 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 900.0 0.0 0 0 {name=l6 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 940.0 -30.0 0 0 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 940.0 0.0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {conducts from 0.3 V to VREF; twice W so its channel charge cancels the NMOS's} 840 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1440 0 0 0 {name=MNA w=0.3u l=0.13u ng=1 model=sg13_lv_nmos as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1460.0 -30.0 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 1420.0 0.0 0 0 {name=l10 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1460.0 30.0 0 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 1460.0 0.0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {half-size dummy, takes back the NMOS charge on A} 1360 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1960 0 0 0 {name=MNB w=0.3u l=0.13u ng=1 model=sg13_lv_nmos as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1980.0 -30.0 0 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 1940.0 0.0 0 0 {name=l14 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1980.0 30.0 0 0 {name=l15 sig_type=std_logic lab=B}
C {lab_pin.sym} 1980.0 0.0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {half-size dummy, on B} 1880 60 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 2480 0 0 0 {name=MPA w=0.6u l=0.13u ng=1 model=sg13_lv_pmos as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2500.0 30.0 0 0 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 2460.0 0.0 0 0 {name=l18 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2500.0 -30.0 0 0 {name=l19 sig_type=std_logic lab=A}
C {lab_pin.sym} 2500.0 0.0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {half-size dummy, takes back the PMOS charge on A} 2400 60 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 3000 0 0 0 {name=MPB w=0.6u l=0.13u ng=1 model=sg13_lv_pmos as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3020.0 30.0 0 0 {name=l21 sig_type=std_logic lab=B}
C {lab_pin.sym} 2980.0 0.0 0 0 {name=l22 sig_type=std_logic lab=ON}
C {lab_pin.sym} 3020.0 -30.0 0 0 {name=l23 sig_type=std_logic lab=B}
C {lab_pin.sym} 3020.0 0.0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {half-size dummy, on B} 2920 60 0 0 0.2 0.2 {}
