v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator  Preamplifier, StrongARM latch and NAND SR latch} 0 -200 0 0 0.5 0.5 {}
T {Written by scripts/schematic.tcl from comparator.tcl; edit that table, not this file.} 0 -150 0 0 0.25 0.25 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -30 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 30 0 0 {name=p4 lab=INN}
C {ipin.sym} 0 60 0 0 {name=p5 lab=CLK}
C {opin.sym} 0 90 0 0 {name=p6 lab=Q}
C {opin.sym} 0 120 0 0 {name=p7 lab=QB}
C {sym/nmos_lv.sym} 400 0 0 0 {name=MPA1 w=4u l=2u ng=2 model=sg13_lv_nmos as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 420.0 -30.0 0 0 {name=l1 sig_type=std_logic lab=AN}
C {lab_pin.sym} 380.0 0.0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420.0 30.0 0 0 {name=l3 sig_type=std_logic lab=PT}
C {lab_pin.sym} 420.0 0.0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input pair, 8 um2 for 1.4 mV sigma each, low VTH at 0.54 V} 320 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 920 0 0 0 {name=MPA2 w=4u l=2u ng=2 model=sg13_lv_nmos as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 940.0 -30.0 0 0 {name=l5 sig_type=std_logic lab=AP}
C {lab_pin.sym} 900.0 0.0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 940.0 30.0 0 0 {name=l7 sig_type=std_logic lab=PT}
C {lab_pin.sym} 940.0 0.0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input pair, 8 um2 for 1.4 mV sigma each, low VTH at 0.54 V} 840 60 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1440 0 0 0 {name=MPT w=0.5u l=4u ng=1 model=sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1460.0 -30.0 0 0 {name=l9 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1420.0 0.0 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460.0 30.0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460.0 0.0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {tail in triode from VDD on its gate, 6.6 to 11 uA over corners} 1360 60 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1960 0 0 0 {name=MLD1 w=6u l=1u ng=1 model=sg13_lv_pmos as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1980.0 30.0 0 0 {name=l13 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1940.0 0.0 0 0 {name=l14 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1980.0 -30.0 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980.0 0.0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {diode load, wide for weak inversion, AN at 0.59 V at ss_cold} 1880 60 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 2480 0 0 0 {name=MLD2 w=6u l=1u ng=1 model=sg13_lv_pmos as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 2500.0 30.0 0 0 {name=l17 sig_type=std_logic lab=AP}
C {lab_pin.sym} 2460.0 0.0 0 0 {name=l18 sig_type=std_logic lab=AP}
C {lab_pin.sym} 2500.0 -30.0 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500.0 0.0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {diode load, wide for weak inversion, AP at 0.59 V at ss_cold} 2400 60 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 3000 0 0 0 {name=MLX1 w=4.2u l=1u ng=1 model=sg13_lv_pmos as=1.428p ad=1.428p ps=9.08u pd=9.08u}
C {lab_pin.sym} 3020.0 30.0 0 0 {name=l21 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2980.0 0.0 0 0 {name=l22 sig_type=std_logic lab=AP}
C {lab_pin.sym} 3020.0 -30.0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020.0 0.0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {cross load, 0.7 of the diode, gain 4.3 to 4.7 without hysteresis} 2920 60 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 400 260 0 0 {name=MLX2 w=4.2u l=1u ng=1 model=sg13_lv_pmos as=1.428p ad=1.428p ps=9.08u pd=9.08u}
C {lab_pin.sym} 420.0 290.0 0 0 {name=l25 sig_type=std_logic lab=AP}
C {lab_pin.sym} 380.0 260.0 0 0 {name=l26 sig_type=std_logic lab=AN}
C {lab_pin.sym} 420.0 230.0 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420.0 260.0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {cross load, 0.7 of the diode, gain 4.3 to 4.7 without hysteresis} 320 320 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 920 260 0 0 {name=MINP w=2u l=0.5u ng=1 model=sg13_lv_nmos as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 940.0 230.0 0 0 {name=l29 sig_type=std_logic lab=FN}
C {lab_pin.sym} 900.0 260.0 0 0 {name=l30 sig_type=std_logic lab=AP}
C {lab_pin.sym} 940.0 290.0 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 940.0 260.0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {latch input, its 3.9 mV sigma divided by the preamplifier gain} 840 320 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1440 260 0 0 {name=MINN w=2u l=0.5u ng=1 model=sg13_lv_nmos as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1460.0 230.0 0 0 {name=l33 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1420.0 260.0 0 0 {name=l34 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1460.0 290.0 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1460.0 260.0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {latch input, its 3.9 mV sigma divided by the preamplifier gain} 1360 320 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 1960 260 0 0 {name=MTAIL w=0.5u l=0.5u ng=1 model=sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1980.0 230.0 0 0 {name=l37 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1940.0 260.0 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1980.0 290.0 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980.0 260.0 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {clocked tail, long so the pair integrates before the latch regenerates} 1880 320 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 2480 260 0 0 {name=MLN1 w=1u l=0.25u ng=1 model=sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2500.0 230.0 0 0 {name=l41 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2460.0 260.0 0 0 {name=l42 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2500.0 290.0 0 0 {name=l43 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2500.0 260.0 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {NMOS latch} 2400 320 0 0 0.2 0.2 {}
C {sym/nmos_lv.sym} 3000 260 0 0 {name=MLN2 w=1u l=0.25u ng=1 model=sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3020.0 230.0 0 0 {name=l45 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2980.0 260.0 0 0 {name=l46 sig_type=std_logic lab=SN}
C {lab_pin.sym} 3020.0 290.0 0 0 {name=l47 sig_type=std_logic lab=FP}
C {lab_pin.sym} 3020.0 260.0 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {NMOS latch} 2920 320 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 400 520 0 0 {name=MLP1 w=2u l=0.13u ng=1 model=sg13_lv_pmos as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420.0 550.0 0 0 {name=l49 sig_type=std_logic lab=SN}
C {lab_pin.sym} 380.0 520.0 0 0 {name=l50 sig_type=std_logic lab=SP}
C {lab_pin.sym} 420.0 490.0 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {PMOS latch, strong so SN and SP split near VDD} 320 580 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 920 520 0 0 {name=MLP2 w=2u l=0.13u ng=1 model=sg13_lv_pmos as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 940.0 550.0 0 0 {name=l53 sig_type=std_logic lab=SP}
C {lab_pin.sym} 900.0 520.0 0 0 {name=l54 sig_type=std_logic lab=SN}
C {lab_pin.sym} 940.0 490.0 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940.0 520.0 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {PMOS latch, strong so SN and SP split near VDD} 840 580 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1440 520 0 0 {name=MPSN w=0.5u l=0.13u ng=1 model=sg13_lv_pmos as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1460.0 550.0 0 0 {name=l57 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1420.0 520.0 0 0 {name=l58 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1460.0 490.0 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460.0 520.0 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {output precharge} 1360 580 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 1960 520 0 0 {name=MPSP w=0.5u l=0.13u ng=1 model=sg13_lv_pmos as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1980.0 550.0 0 0 {name=l61 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1940.0 520.0 0 0 {name=l62 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1980.0 490.0 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980.0 520.0 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {output precharge} 1880 580 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 2480 520 0 0 {name=MPFN w=0.5u l=0.13u ng=1 model=sg13_lv_pmos as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2500.0 550.0 0 0 {name=l65 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2460.0 520.0 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2500.0 490.0 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500.0 520.0 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {drain precharge} 2400 580 0 0 0.2 0.2 {}
C {sym/pmos_lv.sym} 3000 520 0 0 {name=MPFP w=0.5u l=0.13u ng=1 model=sg13_lv_pmos as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020.0 550.0 0 0 {name=l69 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2980.0 520.0 0 0 {name=l70 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3020.0 490.0 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020.0 520.0 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {drain precharge} 2920 580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 400 780 0 0 {name=XBN VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 440.0 780.0 0 0 {name=l73 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 360.0 780.0 0 0 {name=l74 sig_type=std_logic lab=SN}
T {isolates SN from the latch state} 320 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 920 780 0 0 {name=XBP VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960.0 780.0 0 0 {name=l75 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 880.0 780.0 0 0 {name=l76 sig_type=std_logic lab=SP}
T {isolates SP from the latch state} 840 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1440 780 0 0 {name=XQ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1500.0 780.0 0 0 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380.0 760.0 0 0 {name=l78 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 1380.0 800.0 0 0 {name=l79 sig_type=std_logic lab=QB}
T {set side, Q rises when INP wins} 1360 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1960 780 0 0 {name=XQB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2020.0 780.0 0 0 {name=l80 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1900.0 760.0 0 0 {name=l81 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 1900.0 800.0 0 0 {name=l82 sig_type=std_logic lab=Q}
T {reset side} 1880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2480 780 0 0 {name=CAN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2480.0 750.0 0 0 {name=l83 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2480.0 810.0 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {preamplifier to latch route} 2400 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 780 0 0 {name=CAP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000.0 750.0 0 0 {name=l85 sig_type=std_logic lab=AP}
C {lab_pin.sym} 3000.0 810.0 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {preamplifier to latch route} 2920 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1040 0 0 {name=CSN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400.0 1010.0 0 0 {name=l87 sig_type=std_logic lab=SN}
C {lab_pin.sym} 400.0 1070.0 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {latch to buffer route} 320 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 1040 0 0 {name=CSP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 920.0 1010.0 0 0 {name=l89 sig_type=std_logic lab=SP}
C {lab_pin.sym} 920.0 1070.0 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {latch to buffer route} 840 1100 0 0 0.2 0.2 {}
