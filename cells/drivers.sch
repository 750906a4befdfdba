v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drivers  Switch gates from phases, sequencer levels and Q} 0 -200 0 0 0.5 0.5 {}
T {Written by scripts/schematic.tcl from drivers.tcl; edit that table, not this file.} 0 -150 0 0 0.25 0.25 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -30 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p3 lab=P1}
C {ipin.sym} 0 30 0 0 {name=p4 lab=P1B}
C {ipin.sym} 0 60 0 0 {name=p5 lab=P2}
C {ipin.sym} 0 90 0 0 {name=p6 lab=P2E}
C {ipin.sym} 0 120 0 0 {name=p7 lab=TRACK}
C {ipin.sym} 0 150 0 0 {name=p8 lab=SAMPLE}
C {ipin.sym} 0 180 0 0 {name=p9 lab=KEEP}
C {ipin.sym} 0 210 0 0 {name=p10 lab=CONV}
C {ipin.sym} 0 240 0 0 {name=p11 lab=HOLD}
C {ipin.sym} 0 270 0 0 {name=p12 lab=PRE}
C {ipin.sym} 0 300 0 0 {name=p13 lab=SHARE}
C {ipin.sym} 0 330 0 0 {name=p14 lab=DELIVER}
C {ipin.sym} 0 360 0 0 {name=p15 lab=Q}
C {ipin.sym} 0 390 0 0 {name=p16 lab=QB}
C {opin.sym} 0 420 0 0 {name=p17 lab=IN}
C {opin.sym} 0 450 0 0 {name=p18 lab=INB}
C {opin.sym} 0 480 0 0 {name=p19 lab=FL}
C {opin.sym} 0 510 0 0 {name=p20 lab=FLB}
C {opin.sym} 0 540 0 0 {name=p21 lab=XR}
C {opin.sym} 0 570 0 0 {name=p22 lab=XRB}
C {opin.sym} 0 600 0 0 {name=p23 lab=AZ}
C {opin.sym} 0 630 0 0 {name=p24 lab=AZB}
C {opin.sym} 0 660 0 0 {name=p25 lab=PR}
C {opin.sym} 0 690 0 0 {name=p26 lab=PRB}
C {opin.sym} 0 720 0 0 {name=p27 lab=SH}
C {opin.sym} 0 750 0 0 {name=p28 lab=SHB}
C {opin.sym} 0 780 0 0 {name=p29 lab=RF}
C {opin.sym} 0 810 0 0 {name=p30 lab=RFB}
C {opin.sym} 0 840 0 0 {name=p31 lab=RS}
C {opin.sym} 0 870 0 0 {name=p32 lab=RSB}
C {opin.sym} 0 900 0 0 {name=p33 lab=ST}
C {opin.sym} 0 930 0 0 {name=p34 lab=STB}
C {opin.sym} 0 960 0 0 {name=p35 lab=CR}
C {opin.sym} 0 990 0 0 {name=p36 lab=CRB}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RH model=rppd w=0.5u l=60u b=2 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 400.0 -30.0 0 0 {name=l1 sig_type=std_logic lab=P1}
C {lab_pin.sym} 400.0 30.0 0 0 {name=l2 sig_type=std_logic lab=P1RC}
T {105 kohm with 120 fF: 6.4 ns to mid-supply at ff_hot, bcs, twice the non-overlap} 320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 0 0 0 {name=CH model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 920.0 -30.0 0 0 {name=l3 sig_type=std_logic lab=P1RC}
C {lab_pin.sym} 920.0 30.0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {120 fF} 840 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1440 0 0 0 {name=xUHD VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1400.0 0.0 0 0 {name=l5 sig_type=std_logic lab=P1RC}
C {lab_pin.sym} 1480.0 0.0 0 0 {name=l6 sig_type=std_logic lab=P1DLY}
T {squares the RC edge} 1360 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1960 0 0 0 {name=xUH VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1900.0 -20.0 0 0 {name=l7 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900.0 20.0 0 0 {name=l8 sig_type=std_logic lab=P1DLY}
C {lab_pin.sym} 2020.0 0.0 0 0 {name=l9 sig_type=std_logic lab=P1H}
T {rises with P1, falls 6 ns after it} 1880 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 2480 0 0 0 {name=xUTS VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2400.0 -40.0 0 0 {name=l10 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 2400.0 0.0 0 0 {name=l11 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 2400.0 40.0 0 0 {name=l12 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 2560.0 0.0 0 0 {name=l13 sig_type=std_logic lab=TRACKB}
T {track level, gap-free until P2 rises in cycle 1} 2400 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 0 0 0 {name=xUTSI VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2960.0 0.0 0 0 {name=l14 sig_type=std_logic lab=TRACKB}
C {lab_pin.sym} 3040.0 0.0 0 0 {name=l15 sig_type=std_logic lab=TRACKING}
T {four driver inputs} 2920 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 400 260 0 0 {name=xUCH VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 320.0 220.0 0 0 {name=l16 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 320.0 260.0 0 0 {name=l17 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 320.0 300.0 0 0 {name=l18 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 480.0 260.0 0 0 {name=l19 sig_type=std_logic lab=CONVB}
T {conversion level, gap-free} 320 320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 920 260 0 0 {name=xUCHI VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 880.0 260.0 0 0 {name=l20 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 960.0 260.0 0 0 {name=l21 sig_type=std_logic lab=CONVERTING}
T {one driver input} 840 320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 1440 260 0 0 {name=xUIN VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1360.0 180.0 0 0 {name=l22 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1360.0 220.0 0 0 {name=l23 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 1360.0 260.0 0 0 {name=l24 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1360.0 300.0 0 0 {name=l25 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 1360.0 340.0 0 0 {name=l26 sig_type=std_logic lab=TRACKING}
C {lab_pin.sym} 1520.0 260.0 0 0 {name=l27 sig_type=std_logic lab=INB}
T {two bootstrap inputs, 5 fF} 1360 320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1960 260 0 0 {name=xUINI VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1920.0 260.0 0 0 {name=l28 sig_type=std_logic lab=INB}
C {lab_pin.sym} 2000.0 260.0 0 0 {name=l29 sig_type=std_logic lab=IN}
T {two bootstrap inputs, 5 fF} 1880 320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 2480 260 0 0 {name=xUFL VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2400.0 180.0 0 0 {name=l30 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2400.0 220.0 0 0 {name=l31 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 2400.0 260.0 0 0 {name=l32 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2400.0 300.0 0 0 {name=l33 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2400.0 340.0 0 0 {name=l34 sig_type=std_logic lab=CONVERTING}
C {lab_pin.sym} 2560.0 260.0 0 0 {name=l35 sig_type=std_logic lab=FLB}
T {two bootstrap inputs} 2400 320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 260 0 0 {name=xUFLI VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2960.0 260.0 0 0 {name=l36 sig_type=std_logic lab=FLB}
C {lab_pin.sym} 3040.0 260.0 0 0 {name=l37 sig_type=std_logic lab=FL}
T {two bootstrap inputs} 2920 320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 400 520 0 0 {name=xUAZ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 320.0 440.0 0 0 {name=l38 sig_type=std_logic lab=P1}
C {lab_pin.sym} 320.0 480.0 0 0 {name=l39 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 320.0 520.0 0 0 {name=l40 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 320.0 560.0 0 0 {name=l41 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 320.0 600.0 0 0 {name=l42 sig_type=std_logic lab=TRACKING}
C {lab_pin.sym} 480.0 520.0 0 0 {name=l43 sig_type=std_logic lab=AZB}
T {two bootstrap inputs} 320 580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 920 520 0 0 {name=xUAZI VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 880.0 520.0 0 0 {name=l44 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 960.0 520.0 0 0 {name=l45 sig_type=std_logic lab=AZ}
T {two bootstrap inputs} 840 580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1440 520 0 0 {name=xUXD1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1400.0 520.0 0 0 {name=l46 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1480.0 520.0 0 0 {name=l47 sig_type=std_logic lab=P2EL1}
T {first of four} 1360 580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1960 520 0 0 {name=xUXD2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1920.0 520.0 0 0 {name=l48 sig_type=std_logic lab=P2EL1}
C {lab_pin.sym} 2000.0 520.0 0 0 {name=l49 sig_type=std_logic lab=P2EL2}
T {second} 1880 580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2480 520 0 0 {name=xUXD3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2440.0 520.0 0 0 {name=l50 sig_type=std_logic lab=P2EL2}
C {lab_pin.sym} 2520.0 520.0 0 0 {name=l51 sig_type=std_logic lab=P2EL3}
T {third} 2400 580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 3000 520 0 0 {name=xUXD4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2960.0 520.0 0 0 {name=l52 sig_type=std_logic lab=P2EL3}
C {lab_pin.sym} 3040.0 520.0 0 0 {name=l53 sig_type=std_logic lab=P2ED}
T {fourth, X reset then opens 60 ps after autozero and 0.3 ns ahead of P2 at ff_hot} 2920 580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 400 780 0 0 {name=xUXR VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 320.0 700.0 0 0 {name=l54 sig_type=std_logic lab=P1}
C {lab_pin.sym} 320.0 740.0 0 0 {name=l55 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 320.0 780.0 0 0 {name=l56 sig_type=std_logic lab=P2ED}
C {lab_pin.sym} 320.0 820.0 0 0 {name=l57 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 320.0 860.0 0 0 {name=l58 sig_type=std_logic lab=TRACKING}
C {lab_pin.sym} 480.0 780.0 0 0 {name=l59 sig_type=std_logic lab=XRB}
T {two reset switches with dummies} 320 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 920 780 0 0 {name=xUXRI VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 880.0 780.0 0 0 {name=l60 sig_type=std_logic lab=XRB}
C {lab_pin.sym} 960.0 780.0 0 0 {name=l61 sig_type=std_logic lab=XR}
T {two reset switches} 840 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1440 780 0 0 {name=xUPRL VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1380.0 760.0 0 0 {name=l62 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 1380.0 800.0 0 0 {name=l63 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1500.0 780.0 0 0 {name=l64 sig_type=std_logic lab=PRLEVEL}
T {falling-edge levels of cycles 11 to 2} 1360 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1960 780 0 0 {name=xUPRN VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1880.0 740.0 0 0 {name=l65 sig_type=std_logic lab=PRLEVEL}
C {lab_pin.sym} 1880.0 780.0 0 0 {name=l66 sig_type=std_logic lab=P1H}
C {lab_pin.sym} 1880.0 820.0 0 0 {name=l67 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2040.0 780.0 0 0 {name=l68 sig_type=std_logic lab=PRENB}
T {precharge enable, inverted} 1880 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2480 780 0 0 {name=xUPRI VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2440.0 780.0 0 0 {name=l69 sig_type=std_logic lab=PRENB}
C {lab_pin.sym} 2520.0 780.0 0 0 {name=l70 sig_type=std_logic lab=PREN}
T {precharge enable} 2400 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 3000 780 0 0 {name=xUPR VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2960.0 780.0 0 0 {name=l71 sig_type=std_logic lab=PREN}
C {lab_pin.sym} 3040.0 780.0 0 0 {name=l72 sig_type=std_logic lab=PR}
T {precharge switches of both chains} 2920 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1040 0 0 {name=xUPRB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360.0 1040.0 0 0 {name=l73 sig_type=std_logic lab=PREN}
C {lab_pin.sym} 440.0 1040.0 0 0 {name=l74 sig_type=std_logic lab=PRB}
T {their complements and dummies} 320 1100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 920 1040 0 0 {name=xUSH VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 860.0 1020.0 0 0 {name=l75 sig_type=std_logic lab=P1}
C {lab_pin.sym} 860.0 1060.0 0 0 {name=l76 sig_type=std_logic lab=SHARE}
C {lab_pin.sym} 980.0 1040.0 0 0 {name=l77 sig_type=std_logic lab=SH}
T {two sharing gates} 840 1100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 1040 0 0 {name=xUSHB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1400.0 1040.0 0 0 {name=l78 sig_type=std_logic lab=SH}
C {lab_pin.sym} 1480.0 1040.0 0 0 {name=l79 sig_type=std_logic lab=SHB}
T {two sharing gates, one stage behind SH} 1360 1100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1960 1040 0 0 {name=xURD1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1920.0 1040.0 0 0 {name=l80 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2000.0 1040.0 0 0 {name=l81 sig_type=std_logic lab=P2D1}
T {first of two for the late rise} 1880 1100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2480 1040 0 0 {name=xURD2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2440.0 1040.0 0 0 {name=l82 sig_type=std_logic lab=P2D1}
C {lab_pin.sym} 2520.0 1040.0 0 0 {name=l83 sig_type=std_logic lab=P2D}
T {0.15 ns late rise at ff_hot} 2400 1100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3000 1040 0 0 {name=xURL VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2940.0 1020.0 0 0 {name=l84 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 2940.0 1060.0 0 0 {name=l85 sig_type=std_logic lab=P2}
C {lab_pin.sym} 3060.0 1040.0 0 0 {name=l86 sig_type=std_logic lab=P2L}
T {rises late, falls with P2 after the X plates opened on P2E} 2920 1100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 400 1300 0 0 {name=xURF VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 320.0 1260.0 0 0 {name=l87 sig_type=std_logic lab=P2L}
C {lab_pin.sym} 320.0 1300.0 0 0 {name=l88 sig_type=std_logic lab=DELIVER}
C {lab_pin.sym} 320.0 1340.0 0 0 {name=l89 sig_type=std_logic lab=PREN}
C {lab_pin.sym} 480.0 1300.0 0 0 {name=l90 sig_type=std_logic lab=RFB}
T {reference drive of C2 and C4 plates} 320 1360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 920 1300 0 0 {name=xURFI VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 880.0 1300.0 0 0 {name=l91 sig_type=std_logic lab=RFB}
C {lab_pin.sym} 960.0 1300.0 0 0 {name=l92 sig_type=std_logic lab=RF}
T {reference drive of C2 and C4 plates} 840 1360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1440 1300 0 0 {name=xURS VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1380.0 1280.0 0 0 {name=l93 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1380.0 1320.0 0 0 {name=l94 sig_type=std_logic lab=DELIVER}
C {lab_pin.sym} 1500.0 1300.0 0 0 {name=l95 sig_type=std_logic lab=RS}
T {rest switches, on in P1 and outside deliveries} 1360 1360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1960 1300 0 0 {name=xURSI VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1920.0 1300.0 0 0 {name=l96 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2000.0 1300.0 0 0 {name=l97 sig_type=std_logic lab=RSB}
T {rest dummies} 1880 1360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2480 1300 0 0 {name=xUDQ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2420.0 1280.0 0 0 {name=l98 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420.0 1320.0 0 0 {name=l99 sig_type=std_logic lab=DELIVER}
C {lab_pin.sym} 2540.0 1300.0 0 0 {name=l100 sig_type=std_logic lab=DQ}
T {delivery straight} 2400 1360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3000 1300 0 0 {name=xUDQB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2940.0 1280.0 0 0 {name=l101 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2940.0 1320.0 0 0 {name=l102 sig_type=std_logic lab=DELIVER}
C {lab_pin.sym} 3060.0 1300.0 0 0 {name=l103 sig_type=std_logic lab=DQB}
T {delivery crossed} 2920 1360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 400 1560 0 0 {name=xUST VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340.0 1540.0 0 0 {name=l104 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 340.0 1580.0 0 0 {name=l105 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 460.0 1560.0 0 0 {name=l106 sig_type=std_logic lab=ST}
T {C2 to X+ and C4 to X- when Q} 320 1620 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 920 1560 0 0 {name=xUSTB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 860.0 1540.0 0 0 {name=l107 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 860.0 1580.0 0 0 {name=l108 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 980.0 1560.0 0 0 {name=l109 sig_type=std_logic lab=STB}
T {their dummies} 840 1620 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1440 1560 0 0 {name=xUCR VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1380.0 1540.0 0 0 {name=l110 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1380.0 1580.0 0 0 {name=l111 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 1500.0 1560.0 0 0 {name=l112 sig_type=std_logic lab=CR}
T {C2 to X- and C4 to X+ when QB} 1360 1620 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1960 1560 0 0 {name=xUCRB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1900.0 1540.0 0 0 {name=l113 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1900.0 1580.0 0 0 {name=l114 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 2020.0 1560.0 0 0 {name=l115 sig_type=std_logic lab=CRB}
T {their dummies} 1880 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2480 1560 0 0 {name=WIN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2480.0 1530.0 0 0 {name=l116 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2480.0 1590.0 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {gate line across the core} 2400 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1560 0 0 {name=WINB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000.0 1530.0 0 0 {name=l118 sig_type=std_logic lab=INB}
C {lab_pin.sym} 3000.0 1590.0 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {gate line across the core} 2920 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1820 0 0 {name=WFL model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400.0 1790.0 0 0 {name=l120 sig_type=std_logic lab=FL}
C {lab_pin.sym} 400.0 1850.0 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {gate line across the core} 320 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 1820 0 0 {name=WFLB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 920.0 1790.0 0 0 {name=l122 sig_type=std_logic lab=FLB}
C {lab_pin.sym} 920.0 1850.0 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {gate line across the core} 840 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 1820 0 0 {name=WXR model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1440.0 1790.0 0 0 {name=l124 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1440.0 1850.0 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {gate line across the core} 1360 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1960 1820 0 0 {name=WXRB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1960.0 1790.0 0 0 {name=l126 sig_type=std_logic lab=XRB}
C {lab_pin.sym} 1960.0 1850.0 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {gate line across the core} 1880 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2480 1820 0 0 {name=WAZ model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2480.0 1790.0 0 0 {name=l128 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 2480.0 1850.0 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {gate line across the core} 2400 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1820 0 0 {name=WAZB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000.0 1790.0 0 0 {name=l130 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 3000.0 1850.0 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {gate line across the core} 2920 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2080 0 0 {name=WPR model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400.0 2050.0 0 0 {name=l132 sig_type=std_logic lab=PR}
C {lab_pin.sym} 400.0 2110.0 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {gate line across the core} 320 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 2080 0 0 {name=WPRB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 920.0 2050.0 0 0 {name=l134 sig_type=std_logic lab=PRB}
C {lab_pin.sym} 920.0 2110.0 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {gate line across the core} 840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 2080 0 0 {name=WSH model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1440.0 2050.0 0 0 {name=l136 sig_type=std_logic lab=SH}
C {lab_pin.sym} 1440.0 2110.0 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {gate line across the core} 1360 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1960 2080 0 0 {name=WSHB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1960.0 2050.0 0 0 {name=l138 sig_type=std_logic lab=SHB}
C {lab_pin.sym} 1960.0 2110.0 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {gate line across the core} 1880 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2480 2080 0 0 {name=WRF model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2480.0 2050.0 0 0 {name=l140 sig_type=std_logic lab=RF}
C {lab_pin.sym} 2480.0 2110.0 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {gate line across the core} 2400 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 2080 0 0 {name=WRFB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000.0 2050.0 0 0 {name=l142 sig_type=std_logic lab=RFB}
C {lab_pin.sym} 3000.0 2110.0 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {gate line across the core} 2920 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2340 0 0 {name=WRS model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400.0 2310.0 0 0 {name=l144 sig_type=std_logic lab=RS}
C {lab_pin.sym} 400.0 2370.0 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {gate line across the core} 320 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 2340 0 0 {name=WRSB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 920.0 2310.0 0 0 {name=l146 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 920.0 2370.0 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {gate line across the core} 840 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 2340 0 0 {name=WST model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1440.0 2310.0 0 0 {name=l148 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1440.0 2370.0 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {gate line across the core} 1360 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1960 2340 0 0 {name=WSTB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1960.0 2310.0 0 0 {name=l150 sig_type=std_logic lab=STB}
C {lab_pin.sym} 1960.0 2370.0 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {gate line across the core} 1880 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2480 2340 0 0 {name=WCR model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2480.0 2310.0 0 0 {name=l152 sig_type=std_logic lab=CR}
C {lab_pin.sym} 2480.0 2370.0 0 0 {name=l153 sig_type=std_logic lab=VSS}
T {gate line across the core} 2400 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 2340 0 0 {name=WCRB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000.0 2310.0 0 0 {name=l154 sig_type=std_logic lab=CRB}
C {lab_pin.sym} 3000.0 2370.0 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {gate line across the core} 2920 2400 0 0 0.2 0.2 {}
