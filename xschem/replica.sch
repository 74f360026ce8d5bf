v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirtrim replica: strings of ladder units, the ladder's aspect, behind one cascode} 0 -160 0 0 0.5 0.5 {}
T {Written by xschem/generate.py. Change the generator, then run make schematics.} 0 -110 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VG}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VC}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MR0u0a w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=R0u0_m1}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
T {2 x 2 units, one unit's aspect} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MR0u0b w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l5 lab=R0u0_m2}
C {lab_pin.sym} 300 200 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 340 230 0 0 {name=l7 lab=R0u0_m1}
C {lab_pin.sym} 340 200 0 0 {name=l8 lab=VSS}
T {next section of the unit} 360 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MR0u0c w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l9 lab=R0u0_m3}
C {lab_pin.sym} 620 200 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 660 230 0 0 {name=l11 lab=R0u0_m2}
C {lab_pin.sym} 660 200 0 0 {name=l12 lab=VSS}
T {next section of the unit} 680 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MR0u0d w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l13 lab=R0n1}
C {lab_pin.sym} 940 200 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 980 230 0 0 {name=l15 lab=R0u0_m3}
C {lab_pin.sym} 980 200 0 0 {name=l16 lab=VSS}
T {next section of the unit} 1000 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MR0u1a w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l17 lab=R0u1_m1}
C {lab_pin.sym} 1260 200 0 0 {name=l18 lab=VG}
C {lab_pin.sym} 1300 230 0 0 {name=l19 lab=R0n1}
C {lab_pin.sym} 1300 200 0 0 {name=l20 lab=VSS}
T {2 x 2 units, one unit's aspect} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MR0u1b w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l21 lab=R0u1_m2}
C {lab_pin.sym} 1580 200 0 0 {name=l22 lab=VG}
C {lab_pin.sym} 1620 230 0 0 {name=l23 lab=R0u1_m1}
C {lab_pin.sym} 1620 200 0 0 {name=l24 lab=VSS}
T {next section of the unit} 1640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MR0u1c w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 0 {name=l25 lab=R0u1_m3}
C {lab_pin.sym} 1900 200 0 0 {name=l26 lab=VG}
C {lab_pin.sym} 1940 230 0 0 {name=l27 lab=R0u1_m2}
C {lab_pin.sym} 1940 200 0 0 {name=l28 lab=VSS}
T {next section of the unit} 1960 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 200 0 0 {name=MR0u1d w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 170 0 0 {name=l29 lab=XR}
C {lab_pin.sym} 2220 200 0 0 {name=l30 lab=VG}
C {lab_pin.sym} 2260 230 0 0 {name=l31 lab=R0u1_m3}
C {lab_pin.sym} 2260 200 0 0 {name=l32 lab=VSS}
T {next section of the unit} 2280 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MR1u0a w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=R1u0_m1}
C {lab_pin.sym} -20 360 0 0 {name=l34 lab=VG}
C {lab_pin.sym} 20 390 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 360 0 0 {name=l36 lab=VSS}
T {2 x 2 units, one unit's aspect} 40 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 360 0 0 {name=MR1u0b w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l37 lab=R1u0_m2}
C {lab_pin.sym} 300 360 0 0 {name=l38 lab=VG}
C {lab_pin.sym} 340 390 0 0 {name=l39 lab=R1u0_m1}
C {lab_pin.sym} 340 360 0 0 {name=l40 lab=VSS}
T {next section of the unit} 360 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 360 0 0 {name=MR1u0c w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 0 {name=l41 lab=R1u0_m3}
C {lab_pin.sym} 620 360 0 0 {name=l42 lab=VG}
C {lab_pin.sym} 660 390 0 0 {name=l43 lab=R1u0_m2}
C {lab_pin.sym} 660 360 0 0 {name=l44 lab=VSS}
T {next section of the unit} 680 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 360 0 0 {name=MR1u0d w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 330 0 0 {name=l45 lab=R1n1}
C {lab_pin.sym} 940 360 0 0 {name=l46 lab=VG}
C {lab_pin.sym} 980 390 0 0 {name=l47 lab=R1u0_m3}
C {lab_pin.sym} 980 360 0 0 {name=l48 lab=VSS}
T {next section of the unit} 1000 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 360 0 0 {name=MR1u1a w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 330 0 0 {name=l49 lab=R1u1_m1}
C {lab_pin.sym} 1260 360 0 0 {name=l50 lab=VG}
C {lab_pin.sym} 1300 390 0 0 {name=l51 lab=R1n1}
C {lab_pin.sym} 1300 360 0 0 {name=l52 lab=VSS}
T {2 x 2 units, one unit's aspect} 1320 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=MR1u1b w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l53 lab=R1u1_m2}
C {lab_pin.sym} 1580 360 0 0 {name=l54 lab=VG}
C {lab_pin.sym} 1620 390 0 0 {name=l55 lab=R1u1_m1}
C {lab_pin.sym} 1620 360 0 0 {name=l56 lab=VSS}
T {next section of the unit} 1640 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 360 0 0 {name=MR1u1c w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 330 0 0 {name=l57 lab=R1u1_m3}
C {lab_pin.sym} 1900 360 0 0 {name=l58 lab=VG}
C {lab_pin.sym} 1940 390 0 0 {name=l59 lab=R1u1_m2}
C {lab_pin.sym} 1940 360 0 0 {name=l60 lab=VSS}
T {next section of the unit} 1960 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 360 0 0 {name=MR1u1d w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 330 0 0 {name=l61 lab=XR}
C {lab_pin.sym} 2220 360 0 0 {name=l62 lab=VG}
C {lab_pin.sym} 2260 390 0 0 {name=l63 lab=R1u1_m3}
C {lab_pin.sym} 2260 360 0 0 {name=l64 lab=VSS}
T {next section of the unit} 2280 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MCR w=256u l=8u ng=256 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=IREF}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=VC}
C {lab_pin.sym} 20 550 0 0 {name=l67 lab=XR}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=VSS}
T {256 fingers, the density of every branch cascode} 40 560 0 0 0.15 0.15 {}
