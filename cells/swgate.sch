v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swgate  Bootstrapped autozero switch, boost from B, Vgs = VDD} 0 -200 0 0 0.5 0.5 {}
T {Written by scripts/schematic.tcl from swgate.tcl; edit that table, not this file.} 0 -150 0 0 0.25 0.25 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=A}
C {iopin.sym} 0 -30 0 0 {name=p2 lab=B}
C {ipin.sym} 0 0 0 0 {name=p3 lab=ON}
C {ipin.sym} 0 30 0 0 {name=p4 lab=ONB}
C {iopin.sym} 0 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 90 0 0 {name=p6 lab=VSS}
C {sym/nmos_lv.sym} 400 0 0 0 {name=MS w=1u l=0.13u ng=1 model=sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420.0 -30.0 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 380.0 0.0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 420.0 30.0 0 0 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 420.0 0.0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {switch, 1.9 kohm at ss_cold and VDD/2: the pole with 0.45 pF sits near five times the OTA's unity gain} 320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 0 0 0 {name=CB model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 920.0 -30.0 0 0 {name=l5 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 920.0 30.0 0 0 {name=l6 sig_type=std_logic lab=BOT}
T {100 fF, ten times the gate load so Vgs stays above 0.9 VDD} 840 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1440 0 0 0 {name=M1 w=1u l=0.13u ng=1 model=sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1460.0 -30.0 0 0 {name=l7 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1420.0 0.0 0 0 {name=l8 sig_type=std_logic lab=ONBD}
C {lab_pin.sym} 1460.0 30.0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460.0 0.0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {grounds the bottom plate while off, and holds it while the gate rises to VDD} 1360 60 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1960 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1980.0 30.0 0 0 {name=l11 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1940.0 0.0 0 0 {name=l12 sig_type=std_logic lab=G}
C {lab_pin.sym} 1980.0 -30.0 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980.0 0.0 0 0 {name=l14 sig_type=std_logic lab=TOP}
T {recharges the top plate to VDD while off; well on TOP, the higher node} 1880 60 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 2480 0 0 0 {name=MDP1 w=0.3u l=0.5u ng=1 model=sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2500.0 30.0 0 0 {name=l15 sig_type=std_logic lab=ONBN}
C {lab_pin.sym} 2460.0 0.0 0 0 {name=l16 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 2500.0 -30.0 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500.0 0.0 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {slow inverter} 2400 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 3000 0 0 0 {name=MDN1 w=0.3u l=0.5u ng=1 model=sg13_lv_nmos as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3020.0 -30.0 0 0 {name=l19 sig_type=std_logic lab=ONBN}
C {lab_pin.sym} 2980.0 0.0 0 0 {name=l20 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 3020.0 30.0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 0.0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {slow inverter} 2920 60 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 400 260 0 0 {name=MDP2 w=0.3u l=0.5u ng=1 model=sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420.0 290.0 0 0 {name=l23 sig_type=std_logic lab=ONBD}
C {lab_pin.sym} 380.0 260.0 0 0 {name=l24 sig_type=std_logic lab=ONBN}
C {lab_pin.sym} 420.0 230.0 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420.0 260.0 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {slow inverter} 320 320 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 920 260 0 0 {name=MDN2 w=0.3u l=0.5u ng=1 model=sg13_lv_nmos as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 940.0 230.0 0 0 {name=l27 sig_type=std_logic lab=ONBD}
C {lab_pin.sym} 900.0 260.0 0 0 {name=l28 sig_type=std_logic lab=ONBN}
C {lab_pin.sym} 940.0 290.0 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940.0 260.0 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {slow inverter} 840 320 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1440 260 0 0 {name=MCD w=1u l=1u ng=1 model=sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1460.0 230.0 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420.0 260.0 0 0 {name=l32 sig_type=std_logic lab=ONBD}
C {lab_pin.sym} 1460.0 290.0 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460.0 260.0 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {gate capacitor, about 12 fF: ONBD lags ONB by 0.4 ns at ff_hot and 0.6 ns at ss_cold} 1360 320 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1960 260 0 0 {name=M3 w=1u l=0.13u ng=1 model=sg13_lv_pmos as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1980.0 290.0 0 0 {name=l35 sig_type=std_logic lab=G}
C {lab_pin.sym} 1940.0 260.0 0 0 {name=l36 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 1980.0 230.0 0 0 {name=l37 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1980.0 260.0 0 0 {name=l38 sig_type=std_logic lab=TOP}
T {lifts the switch gate to TOP; well on TOP} 1880 320 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 2480 260 0 0 {name=M4 w=0.3u l=0.5u ng=1 model=sg13_lv_nmos as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2500.0 230.0 0 0 {name=l39 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 2460.0 260.0 0 0 {name=l40 sig_type=std_logic lab=G}
C {lab_pin.sym} 2500.0 290.0 0 0 {name=l41 sig_type=std_logic lab=B}
C {lab_pin.sym} 2500.0 260.0 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {lets the bottom plate follow the driven side; weak, so it draws little while M1 still holds} 2400 320 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 3000 260 0 0 {name=M5 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020.0 230.0 0 0 {name=l43 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 2980.0 260.0 0 0 {name=l44 sig_type=std_logic lab=ON}
C {lab_pin.sym} 3020.0 290.0 0 0 {name=l45 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 3020.0 260.0 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {starts M3 at the rising edge} 2920 320 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 400 520 0 0 {name=M6 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420.0 490.0 0 0 {name=l47 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 380.0 520.0 0 0 {name=l48 sig_type=std_logic lab=G}
C {lab_pin.sym} 420.0 550.0 0 0 {name=l49 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {keeps M3 on once the gate is boosted} 320 580 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 920 520 0 0 {name=M7 w=1u l=0.13u ng=1 model=sg13_lv_pmos as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 940.0 550.0 0 0 {name=l51 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 900.0 520.0 0 0 {name=l52 sig_type=std_logic lab=ON}
C {lab_pin.sym} 940.0 490.0 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940.0 520.0 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {turns M3 off at the falling edge before the gate discharge drags the bottom plate down} 840 580 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1440 520 0 0 {name=M8 w=1u l=0.13u ng=1 model=sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1460.0 490.0 0 0 {name=l55 sig_type=std_logic lab=G}
C {lab_pin.sym} 1420.0 520.0 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460.0 550.0 0 0 {name=l57 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1460.0 520.0 0 0 {name=l58 sig_type=std_logic lab=MID}
T {cascode, holds MID near VDD - Vth so neither device sees more than 1.4 V} 1360 580 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1960 520 0 0 {name=DI8 model=isolbox l=4u w=4u spiceprefix=X}
C {lab_pin.sym} 1960.0 460.0 0 0 {name=l59 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1960.0 520.0 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960.0 580.0 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {isolated p-well of M8, ring on VDD} 1880 580 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 2480 520 0 0 {name=M9 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2500.0 490.0 0 0 {name=l62 sig_type=std_logic lab=MID}
C {lab_pin.sym} 2460.0 520.0 0 0 {name=l63 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 2500.0 550.0 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500.0 520.0 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {pulls the gate to VSS when off} 2400 580 0 0 0.2 0.2 {}
