v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias  Beta-multiplier bias with VCM and VX dividers} 0 -200 0 0 0.5 0.5 {}
T {Written by scripts/schematic.tcl from bias.tcl; edit that table, not this file.} 0 -150 0 0 0.25 0.25 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -30 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p3 lab=VREF}
C {opin.sym} 0 30 0 0 {name=p4 lab=IB}
C {opin.sym} 0 60 0 0 {name=p5 lab=VCM}
C {opin.sym} 0 90 0 0 {name=p6 lab=VX}
C {sym/nmos_lv.sym} 400 0 0 0 {name=MN1 w=4u l=2u ng=1 model=sg13_lv_nmos as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420.0 -30.0 0 0 {name=l1 sig_type=std_logic lab=VN}
C {lab_pin.sym} 380.0 0.0 0 0 {name=l2 sig_type=std_logic lab=VN}
C {lab_pin.sym} 420.0 30.0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420.0 0.0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {diode, gm/Id 14 at 5 uA; long L for low VT} 320 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 920 0 0 0 {name=MN2A w=4u l=2u ng=1 model=sg13_lv_nmos as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 940.0 -30.0 0 0 {name=l5 sig_type=std_logic lab=VD}
C {lab_pin.sym} 900.0 0.0 0 0 {name=l6 sig_type=std_logic lab=VN}
C {lab_pin.sym} 940.0 30.0 0 0 {name=l7 sig_type=std_logic lab=NR}
C {lab_pin.sym} 940.0 0.0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {K unit 1 of 4, same size as MN1 for matching} 840 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1440 0 0 0 {name=MN2B w=4u l=2u ng=1 model=sg13_lv_nmos as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1460.0 -30.0 0 0 {name=l9 sig_type=std_logic lab=VD}
C {lab_pin.sym} 1420.0 0.0 0 0 {name=l10 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1460.0 30.0 0 0 {name=l11 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1460.0 0.0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {K unit 2 of 4} 1360 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1960 0 0 0 {name=MN2C w=4u l=2u ng=1 model=sg13_lv_nmos as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1980.0 -30.0 0 0 {name=l13 sig_type=std_logic lab=VD}
C {lab_pin.sym} 1940.0 0.0 0 0 {name=l14 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1980.0 30.0 0 0 {name=l15 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1980.0 0.0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {K unit 3 of 4} 1880 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 2480 0 0 0 {name=MN2D w=4u l=2u ng=1 model=sg13_lv_nmos as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2500.0 -30.0 0 0 {name=l17 sig_type=std_logic lab=VD}
C {lab_pin.sym} 2460.0 0.0 0 0 {name=l18 sig_type=std_logic lab=VN}
C {lab_pin.sym} 2500.0 30.0 0 0 {name=l19 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2500.0 0.0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {K unit 4 of 4} 2400 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 3000 0 0 0 {name=MC2 w=8u l=1u ng=1 model=sg13_lv_nmos as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 3020.0 -30.0 0 0 {name=l21 sig_type=std_logic lab=VP}
C {lab_pin.sym} 2980.0 0.0 0 0 {name=l22 sig_type=std_logic lab=VC}
C {lab_pin.sym} 3020.0 30.0 0 0 {name=l23 sig_type=std_logic lab=VD}
C {lab_pin.sym} 3020.0 0.0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {cascode, holds MN2 drain near VN because 2 um NMOS gain 7% per 100 mV of Vds} 2920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 260 0 0 {name=RS model=rppd w=1u l=13.1u b=3 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 400.0 230.0 0 0 {name=l25 sig_type=std_logic lab=NR}
C {lab_pin.sym} 400.0 290.0 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {14.5 kohm, sets 5 uA in the core and gm of MN1 near 1/RS} 320 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 260 0 0 {name=RC model=rppd w=0.5u l=10u b=11 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 920.0 230.0 0 0 {name=l27 sig_type=std_logic lab=VC}
C {lab_pin.sym} 920.0 290.0 0 0 {name=l28 sig_type=std_logic lab=VN}
T {66 kohm, its drop sets VC one cascode Vgs above VN} 840 320 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1440 260 0 0 {name=MP1 w=8u l=2u ng=1 model=sg13_lv_pmos as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1460.0 290.0 0 0 {name=l29 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1420.0 260.0 0 0 {name=l30 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1460.0 230.0 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460.0 260.0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {feeds MN1, gm/Id 10 so Vsg stays near 0.5 V} 1360 320 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1960 260 0 0 {name=MP2 w=8u l=2u ng=1 model=sg13_lv_pmos as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1980.0 290.0 0 0 {name=l33 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1940.0 260.0 0 0 {name=l34 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1980.0 230.0 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980.0 260.0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {diode, matched to MP1} 1880 320 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 2480 260 0 0 {name=MPOA w=8u l=2u ng=1 model=sg13_lv_pmos as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2500.0 290.0 0 0 {name=l37 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2460.0 260.0 0 0 {name=l38 sig_type=std_logic lab=VP}
C {lab_pin.sym} 2500.0 230.0 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500.0 260.0 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {IB unit 1 of 2, 5 uA each} 2400 320 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 3000 260 0 0 {name=MPOB w=8u l=2u ng=1 model=sg13_lv_pmos as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 3020.0 290.0 0 0 {name=l41 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2980.0 260.0 0 0 {name=l42 sig_type=std_logic lab=VP}
C {lab_pin.sym} 3020.0 230.0 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020.0 260.0 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {IB unit 2 of 2} 2920 320 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 400 520 0 0 {name=MS2 w=0.15u l=20u ng=1 model=sg13_lv_pmos as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420.0 550.0 0 0 {name=l45 sig_type=std_logic lab=ST}
C {lab_pin.sym} 380.0 520.0 0 0 {name=l46 sig_type=std_logic lab=VC}
C {lab_pin.sym} 420.0 490.0 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {weak pull-up, gate on VC so it nearly turns off once the core runs} 320 580 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 920 520 0 0 {name=MS1 w=1u l=1u ng=1 model=sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 940.0 490.0 0 0 {name=l49 sig_type=std_logic lab=VP}
C {lab_pin.sym} 900.0 520.0 0 0 {name=l50 sig_type=std_logic lab=ST}
C {lab_pin.sym} 940.0 550.0 0 0 {name=l51 sig_type=std_logic lab=VN}
C {lab_pin.sym} 940.0 520.0 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {injects from VP into VN while ST is high} 840 580 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1440 520 0 0 {name=MS3 w=1u l=2u ng=1 model=sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1460.0 490.0 0 0 {name=l53 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1420.0 520.0 0 0 {name=l54 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1460.0 550.0 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460.0 520.0 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {quarter of MN1, holds ST low once the core runs} 1360 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1960 520 0 0 {name=RCM1 model=rppd w=0.5u l=12u b=11 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1960.0 490.0 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960.0 550.0 0 0 {name=l58 sig_type=std_logic lab=VCM}
T {upper half, 75 kohm: 0.23 us with the decoupling, and the CMFB load moves VCM under 2 mV} 1880 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2480 520 0 0 {name=RCM2 model=rppd w=0.5u l=12u b=11 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 2480.0 490.0 0 0 {name=l59 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2480.0 550.0 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {lower half, same unit} 2400 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 520 0 0 {name=CCM1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 3000.0 490.0 0 0 {name=l61 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3000.0 550.0 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {3 pF decoupling against CMFB charge} 2920 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 780 0 0 {name=CCM2 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 400.0 750.0 0 0 {name=l63 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 400.0 810.0 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {3 pF decoupling} 320 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 780 0 0 {name=RX1 model=rppd w=0.5u l=7.3u b=7 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 920.0 750.0 0 0 {name=l65 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 920.0 810.0 0 0 {name=l66 sig_type=std_logic lab=RX}
T {upper third, 33 kohm; 6 uA keeps the source at VX near 22 kohm} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 780 0 0 {name=RX2 model=rppd w=0.5u l=7.3u b=7 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1440.0 750.0 0 0 {name=l67 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1440.0 810.0 0 0 {name=l68 sig_type=std_logic lab=VX}
T {middle third, same unit} 1360 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1960 780 0 0 {name=RX3 model=rppd w=0.5u l=7.3u b=7 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1960.0 750.0 0 0 {name=l69 sig_type=std_logic lab=VX}
C {lab_pin.sym} 1960.0 810.0 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {lower third, same unit} 1880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2480 780 0 0 {name=CX1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 2480.0 750.0 0 0 {name=l71 sig_type=std_logic lab=VX}
C {lab_pin.sym} 2480.0 810.0 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {3 pF of 12 pF, 60 fC packets droop VX by 5 mV} 2400 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 780 0 0 {name=CX2 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 3000.0 750.0 0 0 {name=l73 sig_type=std_logic lab=VX}
C {lab_pin.sym} 3000.0 810.0 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {3 pF} 2920 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1040 0 0 {name=CX3 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 400.0 1010.0 0 0 {name=l75 sig_type=std_logic lab=VX}
C {lab_pin.sym} 400.0 1070.0 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {3 pF} 320 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 1040 0 0 {name=CX4 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 920.0 1010.0 0 0 {name=l77 sig_type=std_logic lab=VX}
C {lab_pin.sym} 920.0 1070.0 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {3 pF} 840 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 1040 0 0 {name=WIB model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1440.0 1010.0 0 0 {name=l79 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1440.0 1070.0 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {IB route to the OTA} 1360 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1960 1040 0 0 {name=WCM model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1960.0 1010.0 0 0 {name=l81 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1960.0 1070.0 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {VCM route to the CMFB} 1880 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2480 1040 0 0 {name=WX model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2480.0 1010.0 0 0 {name=l83 sig_type=std_logic lab=VX}
C {lab_pin.sym} 2480.0 1070.0 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {VX route to the capacitor array switches} 2400 1100 0 0 0.2 0.2 {}
