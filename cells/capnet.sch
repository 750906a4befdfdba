v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capnet  Cint, Coff and sharing-chain units, cap_cmim} 0 -200 0 0 0.5 0.5 {}
T {Written by scripts/schematic.tcl from capnet.tcl; edit that table, not this file.} 0 -150 0 0 0.25 0.25 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=XP}
C {iopin.sym} 0 -30 0 0 {name=p2 lab=XN}
C {iopin.sym} 0 0 0 0 {name=p3 lab=BP}
C {iopin.sym} 0 30 0 0 {name=p4 lab=BN}
C {iopin.sym} 0 60 0 0 {name=p5 lab=ZP}
C {iopin.sym} 0 90 0 0 {name=p6 lab=ZN}
C {iopin.sym} 0 120 0 0 {name=p7 lab=R1}
C {iopin.sym} 0 150 0 0 {name=p8 lab=R2}
C {iopin.sym} 0 180 0 0 {name=p9 lab=R3}
C {iopin.sym} 0 210 0 0 {name=p10 lab=R4}
C {iopin.sym} 0 240 0 0 {name=p11 lab=Y2}
C {iopin.sym} 0 270 0 0 {name=p12 lab=Y4}
C {iopin.sym} 0 300 0 0 {name=p13 lab=VX}
C {iopin.sym} 0 330 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CIP1 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 400.0 -30.0 0 0 {name=l1 sig_type=std_logic lab=XP}
C {lab_pin.sym} 400.0 30.0 0 0 {name=l2 sig_type=std_logic lab=BP}
T {Cint+ half, 300 fF unit: kT/C and 0.07% matching at 199 um2} 320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 0 0 0 {name=CIP2 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 920.0 -30.0 0 0 {name=l3 sig_type=std_logic lab=XP}
C {lab_pin.sym} 920.0 30.0 0 0 {name=l4 sig_type=std_logic lab=BP}
T {Cint+ half, same unit so Cint/Cu ratio is exact} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CIN1 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 1440.0 -30.0 0 0 {name=l5 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1440.0 30.0 0 0 {name=l6 sig_type=std_logic lab=BN}
T {Cint- half} 1360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1960 0 0 0 {name=CIN2 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 1960.0 -30.0 0 0 {name=l7 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1960.0 30.0 0 0 {name=l8 sig_type=std_logic lab=BN}
T {Cint- half} 1880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2480 0 0 0 {name=COP model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 2480.0 -30.0 0 0 {name=l9 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 2480.0 30.0 0 0 {name=l10 sig_type=std_logic lab=XP}
T {Coff+, one unit: beta 0.8 against the OTA gate} 2400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=CON model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 3000.0 -30.0 0 0 {name=l11 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 3000.0 30.0 0 0 {name=l12 sig_type=std_logic lab=XN}
T {Coff-, one unit} 2920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 260 0 0 {name=C1 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 400.0 230.0 0 0 {name=l13 sig_type=std_logic lab=VX}
C {lab_pin.sym} 400.0 290.0 0 0 {name=l14 sig_type=std_logic lab=R1}
T {C1, X plate rests on VX} 320 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 260 0 0 {name=C2 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 920.0 230.0 0 0 {name=l15 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 920.0 290.0 0 0 {name=l16 sig_type=std_logic lab=R2}
T {C2, delivers the positive packet} 840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 260 0 0 {name=C3 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 1440.0 230.0 0 0 {name=l17 sig_type=std_logic lab=VX}
C {lab_pin.sym} 1440.0 290.0 0 0 {name=l18 sig_type=std_logic lab=R3}
T {C3, X plate rests on VX} 1360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1960 260 0 0 {name=C4 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 1960.0 230.0 0 0 {name=l19 sig_type=std_logic lab=Y4}
C {lab_pin.sym} 1960.0 290.0 0 0 {name=l20 sig_type=std_logic lab=R4}
T {C4, delivers the negative packet} 1880 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2480 260 0 0 {name=CD1 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 2480.0 230.0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480.0 290.0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 2400 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 260 0 0 {name=CD2 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 3000.0 230.0 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3000.0 290.0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 2920 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 520 0 0 {name=CD3 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 400.0 490.0 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400.0 550.0 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 520 0 0 {name=CD4 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 920.0 490.0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 550.0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 520 0 0 {name=CD5 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 1440.0 490.0 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440.0 550.0 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 1360 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1960 520 0 0 {name=CD6 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 1960.0 490.0 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960.0 550.0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 1880 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2480 520 0 0 {name=CD7 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 2480.0 490.0 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480.0 550.0 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 2400 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 520 0 0 {name=CD8 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 3000.0 490.0 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3000.0 550.0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 2920 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 780 0 0 {name=CD9 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 400.0 750.0 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400.0 810.0 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 320 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 780 0 0 {name=CD10 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 920.0 750.0 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 810.0 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 780 0 0 {name=CD11 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 1440.0 750.0 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440.0 810.0 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 1360 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1960 780 0 0 {name=CD12 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 1960.0 750.0 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960.0 810.0 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 1880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2480 780 0 0 {name=CD13 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 2480.0 750.0 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480.0 810.0 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 2400 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 780 0 0 {name=CD14 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 3000.0 750.0 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3000.0 810.0 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 2920 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1040 0 0 {name=CD15 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 400.0 1010.0 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400.0 1070.0 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 320 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 1040 0 0 {name=CD16 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 920.0 1010.0 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 1070.0 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 840 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1040 0 0 {name=CD17 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 1440.0 1010.0 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440.0 1070.0 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 1360 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1960 1040 0 0 {name=CD18 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 1960.0 1010.0 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960.0 1070.0 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {dummy, the array unit so its edges match} 1880 1100 0 0 0.2 0.2 {}
