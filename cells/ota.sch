v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota  folded-cascode OTA with switched-capacitor CMFB} 0 -200 0 0 0.5 0.5 {}
T {Written by scripts/schematic.tcl from ota.tcl; edit that table, not this file.} 0 -150 0 0 0.25 0.25 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -30 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p3 lab=GP}
C {ipin.sym} 0 30 0 0 {name=p4 lab=GN}
C {opin.sym} 0 60 0 0 {name=p5 lab=OP}
C {opin.sym} 0 90 0 0 {name=p6 lab=ON}
C {ipin.sym} 0 120 0 0 {name=p7 lab=VCM}
C {ipin.sym} 0 150 0 0 {name=p8 lab=IB}
C {ipin.sym} 0 180 0 0 {name=p9 lab=P1}
C {ipin.sym} 0 210 0 0 {name=p10 lab=P1B}
C {ipin.sym} 0 240 0 0 {name=p11 lab=P2}
C {ipin.sym} 0 270 0 0 {name=p12 lab=P2B}
C {opin.sym} 0 300 0 0 {name=p13 lab=VCS}
C {ipin.sym} 0 330 0 0 {name=p14 lab=VCG}
C {sym/nmos_lv.sym} 400 0 0 0 {name=MB0 w=40u l=2u ng=4 model=sg13_lv_nmos as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 420.0 -30.0 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380.0 0.0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420.0 30.0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420.0 0.0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {IB diode, 2.5 uA per 10 um finger like every NMOS mirror} 320 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 920 0 0 0 {name=MB0C w=40u l=1u ng=4 model=sg13_lv_nmos as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 940.0 -30.0 0 0 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 900.0 0.0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 940.0 30.0 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940.0 0.0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {stacked diode, cascode gate for the feeds} 840 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1440 0 0 0 {name=MB1 w=20u l=2u ng=2 model=sg13_lv_nmos as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1460.0 -30.0 0 0 {name=l9 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1420.0 0.0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460.0 30.0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460.0 0.0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {PMOS diode feed, IB/2} 1360 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1960 0 0 0 {name=MB1C w=20u l=1u ng=2 model=sg13_lv_nmos as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1980.0 -30.0 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1940.0 0.0 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1980.0 30.0 0 0 {name=l15 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1980.0 0.0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {feed cascode, holds nb1 at vbn} 1880 60 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 2480 0 0 0 {name=MB2 w=20u l=1u ng=2 model=sg13_lv_pmos as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 2500.0 30.0 0 0 {name=l17 sig_type=std_logic lab=xbp}
C {lab_pin.sym} 2460.0 0.0 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2500.0 -30.0 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500.0 0.0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS diode, density of MP1/MP2} 2400 60 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 3000 0 0 0 {name=MB2C w=20u l=0.5u ng=2 model=sg13_lv_pmos as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 3020.0 30.0 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2980.0 0.0 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3020.0 -30.0 0 0 {name=l23 sig_type=std_logic lab=xbp}
C {lab_pin.sym} 3020.0 0.0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {PMOS diode cascode, same drain voltage as MP1/MP2} 2920 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 400 260 0 0 {name=MB6 w=10u l=2u ng=1 model=sg13_lv_nmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 420.0 230.0 0 0 {name=l25 sig_type=std_logic lab=nb6}
C {lab_pin.sym} 380.0 260.0 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420.0 290.0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420.0 260.0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {PMOS cascode bias feed, IB/4} 320 320 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 920 260 0 0 {name=MB6C w=10u l=1u ng=1 model=sg13_lv_nmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 940.0 230.0 0 0 {name=l29 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 900.0 260.0 0 0 {name=l30 sig_type=std_logic lab=IB}
C {lab_pin.sym} 940.0 290.0 0 0 {name=l31 sig_type=std_logic lab=nb6}
C {lab_pin.sym} 940.0 260.0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {feed cascode} 840 320 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1440 260 0 0 {name=MB7 w=10u l=0.5u ng=1 model=sg13_lv_pmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1460.0 290.0 0 0 {name=l33 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420.0 260.0 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1460.0 230.0 0 0 {name=l35 sig_type=std_logic lab=xcp}
C {lab_pin.sym} 1460.0 260.0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {diode over the triode foot, gives vcp and xcp} 1360 320 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1960 260 0 0 {name=MB8 w=2u l=1u ng=1 model=sg13_lv_pmos as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1980.0 290.0 0 0 {name=l37 sig_type=std_logic lab=xcp}
C {lab_pin.sym} 1940.0 260.0 0 0 {name=l38 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1980.0 230.0 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980.0 260.0 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {triode foot, holds xcp 0.11 to 0.14 V below VDD} 1880 320 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 2480 260 0 0 {name=MB3 w=10u l=1u ng=1 model=sg13_lv_pmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 2500.0 290.0 0 0 {name=l41 sig_type=std_logic lab=vrc}
C {lab_pin.sym} 2460.0 260.0 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2500.0 230.0 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500.0 260.0 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {booster reference feed, IB/4} 2400 320 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 3000 260 0 0 {name=MB4 w=10u l=1u ng=1 model=sg13_lv_nmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 3020.0 230.0 0 0 {name=l45 sig_type=std_logic lab=vrc}
C {lab_pin.sym} 2980.0 260.0 0 0 {name=l46 sig_type=std_logic lab=vrc}
C {lab_pin.sym} 3020.0 290.0 0 0 {name=l47 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 3020.0 260.0 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {diode over the triode foot} 2920 320 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 400 520 0 0 {name=MB5 w=2u l=2u ng=1 model=sg13_lv_nmos as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420.0 490.0 0 0 {name=l49 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 380.0 520.0 0 0 {name=l50 sig_type=std_logic lab=vrc}
C {lab_pin.sym} 420.0 550.0 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {triode foot, sets vrn, the sink drain, 0.10 to 0.14 V} 320 580 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 920 520 0 0 {name=MT w=80u l=2u ng=8 model=sg13_lv_nmos as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {lab_pin.sym} 940.0 490.0 0 0 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 900.0 520.0 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940.0 550.0 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940.0 520.0 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {tail, 2 x IB, 0.11 V drain at ss_cold with 0.43 V gates} 840 580 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1440 520 0 0 {name=M1 w=20u l=1u ng=2 model=sg13_lv_nmos as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1460.0 490.0 0 0 {name=l57 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1420.0 520.0 0 0 {name=l58 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1460.0 550.0 0 0 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460.0 520.0 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {input, 10 um fingers for low VT, gm 230 uS at 10 uA} 1360 580 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1960 520 0 0 {name=M2 w=20u l=1u ng=2 model=sg13_lv_nmos as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1980.0 490.0 0 0 {name=l61 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1940.0 520.0 0 0 {name=l62 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1980.0 550.0 0 0 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1980.0 520.0 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {input, 10 um fingers for low VT, gm 230 uS at 10 uA} 1880 580 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 2480 520 0 0 {name=MP1 w=80u l=1u ng=8 model=sg13_lv_pmos as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {lab_pin.sym} 2500.0 550.0 0 0 {name=l65 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 2460.0 520.0 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2500.0 490.0 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500.0 520.0 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {source, 2 x IB, weak inversion for headroom} 2400 580 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 3000 520 0 0 {name=MP2 w=80u l=1u ng=8 model=sg13_lv_pmos as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {lab_pin.sym} 3020.0 550.0 0 0 {name=l69 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 2980.0 520.0 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3020.0 490.0 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020.0 520.0 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {source, 2 x IB, weak inversion for headroom} 2920 580 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 400 780 0 0 {name=MP3 w=20u l=0.5u ng=2 model=sg13_lv_pmos as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 420.0 810.0 0 0 {name=l73 sig_type=std_logic lab=ON}
C {lab_pin.sym} 380.0 780.0 0 0 {name=l74 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 420.0 750.0 0 0 {name=l75 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 420.0 780.0 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {PMOS cascode, IB, small gate for a fast booster} 320 840 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 920 780 0 0 {name=MP4 w=20u l=0.5u ng=2 model=sg13_lv_pmos as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 940.0 810.0 0 0 {name=l77 sig_type=std_logic lab=OP}
C {lab_pin.sym} 900.0 780.0 0 0 {name=l78 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 940.0 750.0 0 0 {name=l79 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 940.0 780.0 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {PMOS cascode, IB, small gate for a fast booster} 840 840 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1440 780 0 0 {name=MN3 w=20u l=0.5u ng=2 model=sg13_lv_nmos as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1460.0 750.0 0 0 {name=l81 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1420.0 780.0 0 0 {name=l82 sig_type=std_logic lab=gcn}
C {lab_pin.sym} 1460.0 810.0 0 0 {name=l83 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1460.0 780.0 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {NMOS cascode, IB, small gate for a fast booster} 1360 840 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1960 780 0 0 {name=MN4 w=20u l=0.5u ng=2 model=sg13_lv_nmos as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1980.0 750.0 0 0 {name=l85 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1940.0 780.0 0 0 {name=l86 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 1980.0 810.0 0 0 {name=l87 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1980.0 780.0 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {NMOS cascode, IB, small gate for a fast booster} 1880 840 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 2480 780 0 0 {name=MC1 w=40u l=2u ng=4 model=sg13_lv_nmos as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 2500.0 750.0 0 0 {name=l89 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 2460.0 780.0 0 0 {name=l90 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 2500.0 810.0 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500.0 780.0 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {CMFB sink, all of IB, which halves the output common-mode error} 2400 840 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 3000 780 0 0 {name=MC2 w=40u l=2u ng=4 model=sg13_lv_nmos as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 3020.0 750.0 0 0 {name=l93 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 2980.0 780.0 0 0 {name=l94 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 3020.0 810.0 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 780.0 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {CMFB sink, all of IB} 2920 840 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 400 1040 0 0 {name=MAN5 w=20u l=1u ng=2 model=sg13_lv_pmos as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 420.0 1070.0 0 0 {name=l97 sig_type=std_logic lab=tan}
C {lab_pin.sym} 380.0 1040.0 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420.0 1010.0 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420.0 1040.0 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {booster tail, IB/2, puts the booster doublet above the loop crossover} 320 1100 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 920 1040 0 0 {name=MAN1 w=5u l=0.5u ng=1 model=sg13_lv_pmos as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 940.0 1070.0 0 0 {name=l101 sig_type=std_logic lab=gcn}
C {lab_pin.sym} 900.0 1040.0 0 0 {name=l102 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 940.0 1010.0 0 0 {name=l103 sig_type=std_logic lab=tan}
C {lab_pin.sym} 940.0 1040.0 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {booster input, sense} 840 1100 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1440 1040 0 0 {name=MAN2 w=5u l=0.5u ng=1 model=sg13_lv_pmos as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1460.0 1070.0 0 0 {name=l105 sig_type=std_logic lab=dan}
C {lab_pin.sym} 1420.0 1040.0 0 0 {name=l106 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 1460.0 1010.0 0 0 {name=l107 sig_type=std_logic lab=tan}
C {lab_pin.sym} 1460.0 1040.0 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {booster input, reference} 1360 1100 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1960 1040 0 0 {name=MAN3 w=10u l=2u ng=1 model=sg13_lv_nmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1980.0 1010.0 0 0 {name=l109 sig_type=std_logic lab=dan}
C {lab_pin.sym} 1940.0 1040.0 0 0 {name=l110 sig_type=std_logic lab=dan}
C {lab_pin.sym} 1980.0 1070.0 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980.0 1040.0 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {booster mirror} 1880 1100 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 2480 1040 0 0 {name=MAN4 w=10u l=2u ng=1 model=sg13_lv_nmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 2500.0 1010.0 0 0 {name=l113 sig_type=std_logic lab=gcn}
C {lab_pin.sym} 2460.0 1040.0 0 0 {name=l114 sig_type=std_logic lab=dan}
C {lab_pin.sym} 2500.0 1070.0 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500.0 1040.0 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {booster mirror} 2400 1100 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 3000 1040 0 0 {name=MAP5 w=20u l=1u ng=2 model=sg13_lv_pmos as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 3020.0 1070.0 0 0 {name=l117 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2980.0 1040.0 0 0 {name=l118 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3020.0 1010.0 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020.0 1040.0 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {booster tail, IB/2, as MAN5} 2920 1100 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 400 1300 0 0 {name=MAP1 w=5u l=0.5u ng=1 model=sg13_lv_pmos as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 420.0 1330.0 0 0 {name=l121 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 380.0 1300.0 0 0 {name=l122 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 420.0 1270.0 0 0 {name=l123 sig_type=std_logic lab=tap}
C {lab_pin.sym} 420.0 1300.0 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {booster input, sense} 320 1360 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 920 1300 0 0 {name=MAP2 w=5u l=0.5u ng=1 model=sg13_lv_pmos as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 940.0 1330.0 0 0 {name=l125 sig_type=std_logic lab=dap}
C {lab_pin.sym} 900.0 1300.0 0 0 {name=l126 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 940.0 1270.0 0 0 {name=l127 sig_type=std_logic lab=tap}
C {lab_pin.sym} 940.0 1300.0 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {booster input, reference} 840 1360 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1440 1300 0 0 {name=MAP3 w=10u l=2u ng=1 model=sg13_lv_nmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1460.0 1270.0 0 0 {name=l129 sig_type=std_logic lab=dap}
C {lab_pin.sym} 1420.0 1300.0 0 0 {name=l130 sig_type=std_logic lab=dap}
C {lab_pin.sym} 1460.0 1330.0 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460.0 1300.0 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {booster mirror} 1360 1360 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1960 1300 0 0 {name=MAP4 w=10u l=2u ng=1 model=sg13_lv_nmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1980.0 1270.0 0 0 {name=l133 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 1940.0 1300.0 0 0 {name=l134 sig_type=std_logic lab=dap}
C {lab_pin.sym} 1980.0 1330.0 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980.0 1300.0 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {booster mirror} 1880 1360 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 2480 1300 0 0 {name=MFR w=0.3u l=0.5u ng=1 model=sg13_lv_nmos as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2500.0 1270.0 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2460.0 1300.0 0 0 {name=l138 sig_type=std_logic lab=xcp}
C {lab_pin.sym} 2500.0 1330.0 0 0 {name=l139 sig_type=std_logic lab=lsr}
C {lab_pin.sym} 2500.0 1300.0 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {reference level shift, 0.44 to 0.58 V over corners} 2400 1360 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 3000 1300 0 0 {name=MFRI w=10u l=2u ng=1 model=sg13_lv_nmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 3020.0 1270.0 0 0 {name=l141 sig_type=std_logic lab=lsr}
C {lab_pin.sym} 2980.0 1300.0 0 0 {name=l142 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3020.0 1330.0 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 1300.0 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {shift sink, IB/4} 2920 1360 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 400 1560 0 0 {name=MFN w=0.3u l=0.5u ng=1 model=sg13_lv_nmos as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420.0 1530.0 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380.0 1560.0 0 0 {name=l146 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 420.0 1590.0 0 0 {name=l147 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 420.0 1560.0 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {sense level shift, copy of MFR} 320 1620 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 920 1560 0 0 {name=MFNI w=10u l=2u ng=1 model=sg13_lv_nmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 940.0 1530.0 0 0 {name=l149 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 900.0 1560.0 0 0 {name=l150 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940.0 1590.0 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940.0 1560.0 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {shift sink} 840 1620 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1440 1560 0 0 {name=MBN5 w=20u l=1u ng=2 model=sg13_lv_pmos as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1460.0 1590.0 0 0 {name=l153 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 1420.0 1560.0 0 0 {name=l154 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1460.0 1530.0 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460.0 1560.0 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {booster tail, IB/2, as MAN5} 1360 1620 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1960 1560 0 0 {name=MBN1 w=5u l=0.5u ng=1 model=sg13_lv_pmos as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1980.0 1590.0 0 0 {name=l157 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1940.0 1560.0 0 0 {name=l158 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 1980.0 1530.0 0 0 {name=l159 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 1980.0 1560.0 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {booster input, sense} 1880 1620 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 2480 1560 0 0 {name=MBN2 w=5u l=0.5u ng=1 model=sg13_lv_pmos as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 2500.0 1590.0 0 0 {name=l161 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 2460.0 1560.0 0 0 {name=l162 sig_type=std_logic lab=lsr}
C {lab_pin.sym} 2500.0 1530.0 0 0 {name=l163 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 2500.0 1560.0 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {booster input, reference} 2400 1620 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 3000 1560 0 0 {name=MBN3 w=10u l=2u ng=1 model=sg13_lv_nmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 3020.0 1530.0 0 0 {name=l165 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 2980.0 1560.0 0 0 {name=l166 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 3020.0 1590.0 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 1560.0 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {booster mirror} 2920 1620 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 400 1820 0 0 {name=MBN4 w=10u l=2u ng=1 model=sg13_lv_nmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 420.0 1790.0 0 0 {name=l169 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 380.0 1820.0 0 0 {name=l170 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 420.0 1850.0 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420.0 1820.0 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {booster mirror} 320 1880 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 920 1820 0 0 {name=MFP w=0.3u l=0.5u ng=1 model=sg13_lv_nmos as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 940.0 1790.0 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900.0 1820.0 0 0 {name=l174 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 940.0 1850.0 0 0 {name=l175 sig_type=std_logic lab=lsp}
C {lab_pin.sym} 940.0 1820.0 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {sense level shift, copy of MFR} 840 1880 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1440 1820 0 0 {name=MFPI w=10u l=2u ng=1 model=sg13_lv_nmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1460.0 1790.0 0 0 {name=l177 sig_type=std_logic lab=lsp}
C {lab_pin.sym} 1420.0 1820.0 0 0 {name=l178 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460.0 1850.0 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460.0 1820.0 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {shift sink} 1360 1880 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1960 1820 0 0 {name=MBP5 w=20u l=1u ng=2 model=sg13_lv_pmos as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1980.0 1850.0 0 0 {name=l181 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 1940.0 1820.0 0 0 {name=l182 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1980.0 1790.0 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980.0 1820.0 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {booster tail, IB/2, as MAN5} 1880 1880 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 2480 1820 0 0 {name=MBP1 w=5u l=0.5u ng=1 model=sg13_lv_pmos as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 2500.0 1850.0 0 0 {name=l185 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 2460.0 1820.0 0 0 {name=l186 sig_type=std_logic lab=lsp}
C {lab_pin.sym} 2500.0 1790.0 0 0 {name=l187 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 2500.0 1820.0 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {booster input, sense} 2400 1880 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 3000 1820 0 0 {name=MBP2 w=5u l=0.5u ng=1 model=sg13_lv_pmos as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 3020.0 1850.0 0 0 {name=l189 sig_type=std_logic lab=dbp}
C {lab_pin.sym} 2980.0 1820.0 0 0 {name=l190 sig_type=std_logic lab=lsr}
C {lab_pin.sym} 3020.0 1790.0 0 0 {name=l191 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 3020.0 1820.0 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {booster input, reference} 2920 1880 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 400 2080 0 0 {name=MBP3 w=10u l=2u ng=1 model=sg13_lv_nmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 420.0 2050.0 0 0 {name=l193 sig_type=std_logic lab=dbp}
C {lab_pin.sym} 380.0 2080.0 0 0 {name=l194 sig_type=std_logic lab=dbp}
C {lab_pin.sym} 420.0 2110.0 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420.0 2080.0 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {booster mirror} 320 2140 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 920 2080 0 0 {name=MBP4 w=10u l=2u ng=1 model=sg13_lv_nmos as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 940.0 2050.0 0 0 {name=l197 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 900.0 2080.0 0 0 {name=l198 sig_type=std_logic lab=dbp}
C {lab_pin.sym} 940.0 2110.0 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940.0 2080.0 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {booster mirror} 840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 2080 0 0 {name=CBN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1440.0 2050.0 0 0 {name=l201 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1440.0 2110.0 0 0 {name=l202 sig_type=std_logic lab=VDD}
T {200 fF, booster output pole} 1360 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1960 2080 0 0 {name=CBP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1960.0 2050.0 0 0 {name=l203 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1960.0 2110.0 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {200 fF, booster output pole} 1880 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2480 2080 0 0 {name=CC1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2480.0 2050.0 0 0 {name=l205 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2480.0 2110.0 0 0 {name=l206 sig_type=std_logic lab=ON}
T {75 fF, 300 fF of differential load per side with CC2} 2400 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 2080 0 0 {name=CC2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 3000.0 2050.0 0 0 {name=l207 sig_type=std_logic lab=ON}
C {lab_pin.sym} 3000.0 2110.0 0 0 {name=l208 sig_type=std_logic lab=OP}
T {75 fF, bottom plate on the other output} 2920 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2340 0 0 {name=CM1 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 400.0 2310.0 0 0 {name=l209 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 400.0 2370.0 0 0 {name=l210 sig_type=std_logic lab=OP}
T {sense, 50 fF} 320 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 2340 0 0 {name=CM2 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 920.0 2310.0 0 0 {name=l211 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 920.0 2370.0 0 0 {name=l212 sig_type=std_logic lab=ON}
T {sense, 50 fF} 840 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 2340 0 0 {name=CR1 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1440.0 2310.0 0 0 {name=l213 sig_type=std_logic lab=rbp}
C {lab_pin.sym} 1440.0 2370.0 0 0 {name=l214 sig_type=std_logic lab=rtp}
T {refresh, 50 fF} 1360 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1960 2340 0 0 {name=CR2 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1960.0 2310.0 0 0 {name=l215 sig_type=std_logic lab=rbn}
C {lab_pin.sym} 1960.0 2370.0 0 0 {name=l216 sig_type=std_logic lab=rtn}
T {refresh, 50 fF} 1880 2400 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 2480 2340 0 0 {name=MS1N w=2u l=0.13u ng=1 model=sg13_lv_nmos as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2500.0 2310.0 0 0 {name=l217 sig_type=std_logic lab=rtp}
C {lab_pin.sym} 2460.0 2340.0 0 0 {name=l218 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2500.0 2370.0 0 0 {name=l219 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2500.0 2340.0 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {refresh to VCM} 2400 2400 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 3000 2340 0 0 {name=MS1P w=2u l=0.13u ng=1 model=sg13_lv_pmos as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3020.0 2370.0 0 0 {name=l221 sig_type=std_logic lab=rtp}
C {lab_pin.sym} 2980.0 2340.0 0 0 {name=l222 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 3020.0 2310.0 0 0 {name=l223 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3020.0 2340.0 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {refresh to VCM} 2920 2400 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 400 2600 0 0 {name=MS2 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420.0 2570.0 0 0 {name=l225 sig_type=std_logic lab=rbp}
C {lab_pin.sym} 380.0 2600.0 0 0 {name=l226 sig_type=std_logic lab=P1}
C {lab_pin.sym} 420.0 2630.0 0 0 {name=l227 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420.0 2600.0 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {refresh to the nominal sink bias} 320 2660 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 920 2600 0 0 {name=MS3N w=2u l=0.13u ng=1 model=sg13_lv_nmos as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 940.0 2570.0 0 0 {name=l229 sig_type=std_logic lab=rtp}
C {lab_pin.sym} 900.0 2600.0 0 0 {name=l230 sig_type=std_logic lab=P2}
C {lab_pin.sym} 940.0 2630.0 0 0 {name=l231 sig_type=std_logic lab=OP}
C {lab_pin.sym} 940.0 2600.0 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {join the output} 840 2660 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1440 2600 0 0 {name=MS3P w=2u l=0.13u ng=1 model=sg13_lv_pmos as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1460.0 2630.0 0 0 {name=l233 sig_type=std_logic lab=rtp}
C {lab_pin.sym} 1420.0 2600.0 0 0 {name=l234 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1460.0 2570.0 0 0 {name=l235 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1460.0 2600.0 0 0 {name=l236 sig_type=std_logic lab=VDD}
T {join the output} 1360 2660 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1960 2600 0 0 {name=MS4 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1980.0 2570.0 0 0 {name=l237 sig_type=std_logic lab=rbp}
C {lab_pin.sym} 1940.0 2600.0 0 0 {name=l238 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1980.0 2630.0 0 0 {name=l239 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 1980.0 2600.0 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {join the control node} 1880 2660 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 2480 2600 0 0 {name=MS5N w=2u l=0.13u ng=1 model=sg13_lv_nmos as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2500.0 2570.0 0 0 {name=l241 sig_type=std_logic lab=rtn}
C {lab_pin.sym} 2460.0 2600.0 0 0 {name=l242 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2500.0 2630.0 0 0 {name=l243 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2500.0 2600.0 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {refresh to VCM} 2400 2660 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 3000 2600 0 0 {name=MS5P w=2u l=0.13u ng=1 model=sg13_lv_pmos as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3020.0 2630.0 0 0 {name=l245 sig_type=std_logic lab=rtn}
C {lab_pin.sym} 2980.0 2600.0 0 0 {name=l246 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 3020.0 2570.0 0 0 {name=l247 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3020.0 2600.0 0 0 {name=l248 sig_type=std_logic lab=VDD}
T {refresh to VCM} 2920 2660 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 400 2860 0 0 {name=MS6 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420.0 2830.0 0 0 {name=l249 sig_type=std_logic lab=rbn}
C {lab_pin.sym} 380.0 2860.0 0 0 {name=l250 sig_type=std_logic lab=P1}
C {lab_pin.sym} 420.0 2890.0 0 0 {name=l251 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420.0 2860.0 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {refresh to the nominal sink bias} 320 2920 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 920 2860 0 0 {name=MS7N w=2u l=0.13u ng=1 model=sg13_lv_nmos as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 940.0 2830.0 0 0 {name=l253 sig_type=std_logic lab=rtn}
C {lab_pin.sym} 900.0 2860.0 0 0 {name=l254 sig_type=std_logic lab=P2}
C {lab_pin.sym} 940.0 2890.0 0 0 {name=l255 sig_type=std_logic lab=ON}
C {lab_pin.sym} 940.0 2860.0 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {join the output} 840 2920 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1440 2860 0 0 {name=MS7P w=2u l=0.13u ng=1 model=sg13_lv_pmos as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1460.0 2890.0 0 0 {name=l257 sig_type=std_logic lab=rtn}
C {lab_pin.sym} 1420.0 2860.0 0 0 {name=l258 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1460.0 2830.0 0 0 {name=l259 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1460.0 2860.0 0 0 {name=l260 sig_type=std_logic lab=VDD}
T {join the output} 1360 2920 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1960 2860 0 0 {name=MS8 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1980.0 2830.0 0 0 {name=l261 sig_type=std_logic lab=rbn}
C {lab_pin.sym} 1940.0 2860.0 0 0 {name=l262 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1980.0 2890.0 0 0 {name=l263 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 1980.0 2860.0 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {join the control node} 1880 2920 0 0 0.2 0.2 {}
