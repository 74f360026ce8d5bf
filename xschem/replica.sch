v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirtrim replica: the ladder network with its drains joined, behind one cascode} 0 -160 0 0 0.5 0.5 {}
T {Written by xschem/generate.py. Change the generator, then run make schematics.} 0 -110 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VG}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VC}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MR7saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=R7sa_m}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MR7sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l5 lab=Rn7s}
C {lab_pin.sym} 300 200 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 340 230 0 0 {name=l7 lab=R7sa_m}
C {lab_pin.sym} 340 200 0 0 {name=l8 lab=VSS}
T {second half of the unit} 360 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MR7sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l9 lab=R7sb_m}
C {lab_pin.sym} 620 200 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 660 230 0 0 {name=l11 lab=Rn7s}
C {lab_pin.sym} 660 200 0 0 {name=l12 lab=VSS}
T {shunt 2M, second unit} 680 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MR7sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l13 lab=XR}
C {lab_pin.sym} 940 200 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 980 230 0 0 {name=l15 lab=R7sb_m}
C {lab_pin.sym} 980 200 0 0 {name=l16 lab=VSS}
T {second half of the unit} 1000 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MR7ra w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l17 lab=R7r_m}
C {lab_pin.sym} 1260 200 0 0 {name=l18 lab=VG}
C {lab_pin.sym} 1300 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 200 0 0 {name=l20 lab=VSS}
T {series M to the next node} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MR7rb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l21 lab=Rn6}
C {lab_pin.sym} 1580 200 0 0 {name=l22 lab=VG}
C {lab_pin.sym} 1620 230 0 0 {name=l23 lab=R7r_m}
C {lab_pin.sym} 1620 200 0 0 {name=l24 lab=VSS}
T {second half of the unit} 1640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MR6saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 0 {name=l25 lab=R6sa_m}
C {lab_pin.sym} 1900 200 0 0 {name=l26 lab=VG}
C {lab_pin.sym} 1940 230 0 0 {name=l27 lab=Rn6}
C {lab_pin.sym} 1940 200 0 0 {name=l28 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 1960 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 200 0 0 {name=MR6sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 170 0 0 {name=l29 lab=Rn6s}
C {lab_pin.sym} 2220 200 0 0 {name=l30 lab=VG}
C {lab_pin.sym} 2260 230 0 0 {name=l31 lab=R6sa_m}
C {lab_pin.sym} 2260 200 0 0 {name=l32 lab=VSS}
T {second half of the unit} 2280 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MR6sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=R6sb_m}
C {lab_pin.sym} -20 360 0 0 {name=l34 lab=VG}
C {lab_pin.sym} 20 390 0 0 {name=l35 lab=Rn6s}
C {lab_pin.sym} 20 360 0 0 {name=l36 lab=VSS}
T {shunt 2M, second unit} 40 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 360 0 0 {name=MR6sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l37 lab=XR}
C {lab_pin.sym} 300 360 0 0 {name=l38 lab=VG}
C {lab_pin.sym} 340 390 0 0 {name=l39 lab=R6sb_m}
C {lab_pin.sym} 340 360 0 0 {name=l40 lab=VSS}
T {second half of the unit} 360 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 360 0 0 {name=MR6ra w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 0 {name=l41 lab=R6r_m}
C {lab_pin.sym} 620 360 0 0 {name=l42 lab=VG}
C {lab_pin.sym} 660 390 0 0 {name=l43 lab=Rn6}
C {lab_pin.sym} 660 360 0 0 {name=l44 lab=VSS}
T {series M to the next node} 680 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 360 0 0 {name=MR6rb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 330 0 0 {name=l45 lab=Rn5}
C {lab_pin.sym} 940 360 0 0 {name=l46 lab=VG}
C {lab_pin.sym} 980 390 0 0 {name=l47 lab=R6r_m}
C {lab_pin.sym} 980 360 0 0 {name=l48 lab=VSS}
T {second half of the unit} 1000 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 360 0 0 {name=MR5saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 330 0 0 {name=l49 lab=R5sa_m}
C {lab_pin.sym} 1260 360 0 0 {name=l50 lab=VG}
C {lab_pin.sym} 1300 390 0 0 {name=l51 lab=Rn5}
C {lab_pin.sym} 1300 360 0 0 {name=l52 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 1320 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=MR5sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l53 lab=Rn5s}
C {lab_pin.sym} 1580 360 0 0 {name=l54 lab=VG}
C {lab_pin.sym} 1620 390 0 0 {name=l55 lab=R5sa_m}
C {lab_pin.sym} 1620 360 0 0 {name=l56 lab=VSS}
T {second half of the unit} 1640 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 360 0 0 {name=MR5sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 330 0 0 {name=l57 lab=R5sb_m}
C {lab_pin.sym} 1900 360 0 0 {name=l58 lab=VG}
C {lab_pin.sym} 1940 390 0 0 {name=l59 lab=Rn5s}
C {lab_pin.sym} 1940 360 0 0 {name=l60 lab=VSS}
T {shunt 2M, second unit} 1960 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 360 0 0 {name=MR5sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 330 0 0 {name=l61 lab=XR}
C {lab_pin.sym} 2220 360 0 0 {name=l62 lab=VG}
C {lab_pin.sym} 2260 390 0 0 {name=l63 lab=R5sb_m}
C {lab_pin.sym} 2260 360 0 0 {name=l64 lab=VSS}
T {second half of the unit} 2280 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MR5ra w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=R5r_m}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=VG}
C {lab_pin.sym} 20 550 0 0 {name=l67 lab=Rn5}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=VSS}
T {series M to the next node} 40 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=MR5rb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l69 lab=Rn4}
C {lab_pin.sym} 300 520 0 0 {name=l70 lab=VG}
C {lab_pin.sym} 340 550 0 0 {name=l71 lab=R5r_m}
C {lab_pin.sym} 340 520 0 0 {name=l72 lab=VSS}
T {second half of the unit} 360 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MR4saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l73 lab=R4sa_m}
C {lab_pin.sym} 620 520 0 0 {name=l74 lab=VG}
C {lab_pin.sym} 660 550 0 0 {name=l75 lab=Rn4}
C {lab_pin.sym} 660 520 0 0 {name=l76 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 680 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MR4sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l77 lab=Rn4s}
C {lab_pin.sym} 940 520 0 0 {name=l78 lab=VG}
C {lab_pin.sym} 980 550 0 0 {name=l79 lab=R4sa_m}
C {lab_pin.sym} 980 520 0 0 {name=l80 lab=VSS}
T {second half of the unit} 1000 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=MR4sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l81 lab=R4sb_m}
C {lab_pin.sym} 1260 520 0 0 {name=l82 lab=VG}
C {lab_pin.sym} 1300 550 0 0 {name=l83 lab=Rn4s}
C {lab_pin.sym} 1300 520 0 0 {name=l84 lab=VSS}
T {shunt 2M, second unit} 1320 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MR4sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l85 lab=XR}
C {lab_pin.sym} 1580 520 0 0 {name=l86 lab=VG}
C {lab_pin.sym} 1620 550 0 0 {name=l87 lab=R4sb_m}
C {lab_pin.sym} 1620 520 0 0 {name=l88 lab=VSS}
T {second half of the unit} 1640 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=MR4ra w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l89 lab=R4r_m}
C {lab_pin.sym} 1900 520 0 0 {name=l90 lab=VG}
C {lab_pin.sym} 1940 550 0 0 {name=l91 lab=Rn4}
C {lab_pin.sym} 1940 520 0 0 {name=l92 lab=VSS}
T {series M to the next node} 1960 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 520 0 0 {name=MR4rb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 0 {name=l93 lab=Rn3}
C {lab_pin.sym} 2220 520 0 0 {name=l94 lab=VG}
C {lab_pin.sym} 2260 550 0 0 {name=l95 lab=R4r_m}
C {lab_pin.sym} 2260 520 0 0 {name=l96 lab=VSS}
T {second half of the unit} 2280 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MR3saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l97 lab=R3sa_m}
C {lab_pin.sym} -20 680 0 0 {name=l98 lab=VG}
C {lab_pin.sym} 20 710 0 0 {name=l99 lab=Rn3}
C {lab_pin.sym} 20 680 0 0 {name=l100 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 40 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 680 0 0 {name=MR3sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 650 0 0 {name=l101 lab=Rn3s}
C {lab_pin.sym} 300 680 0 0 {name=l102 lab=VG}
C {lab_pin.sym} 340 710 0 0 {name=l103 lab=R3sa_m}
C {lab_pin.sym} 340 680 0 0 {name=l104 lab=VSS}
T {second half of the unit} 360 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 680 0 0 {name=MR3sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 650 0 0 {name=l105 lab=R3sb_m}
C {lab_pin.sym} 620 680 0 0 {name=l106 lab=VG}
C {lab_pin.sym} 660 710 0 0 {name=l107 lab=Rn3s}
C {lab_pin.sym} 660 680 0 0 {name=l108 lab=VSS}
T {shunt 2M, second unit} 680 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 680 0 0 {name=MR3sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 650 0 0 {name=l109 lab=XR}
C {lab_pin.sym} 940 680 0 0 {name=l110 lab=VG}
C {lab_pin.sym} 980 710 0 0 {name=l111 lab=R3sb_m}
C {lab_pin.sym} 980 680 0 0 {name=l112 lab=VSS}
T {second half of the unit} 1000 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 680 0 0 {name=MR3ra w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 650 0 0 {name=l113 lab=R3r_m}
C {lab_pin.sym} 1260 680 0 0 {name=l114 lab=VG}
C {lab_pin.sym} 1300 710 0 0 {name=l115 lab=Rn3}
C {lab_pin.sym} 1300 680 0 0 {name=l116 lab=VSS}
T {series M to the next node} 1320 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 680 0 0 {name=MR3rb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 650 0 0 {name=l117 lab=Rn2}
C {lab_pin.sym} 1580 680 0 0 {name=l118 lab=VG}
C {lab_pin.sym} 1620 710 0 0 {name=l119 lab=R3r_m}
C {lab_pin.sym} 1620 680 0 0 {name=l120 lab=VSS}
T {second half of the unit} 1640 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 680 0 0 {name=MR2saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 650 0 0 {name=l121 lab=R2sa_m}
C {lab_pin.sym} 1900 680 0 0 {name=l122 lab=VG}
C {lab_pin.sym} 1940 710 0 0 {name=l123 lab=Rn2}
C {lab_pin.sym} 1940 680 0 0 {name=l124 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 1960 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 680 0 0 {name=MR2sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 650 0 0 {name=l125 lab=Rn2s}
C {lab_pin.sym} 2220 680 0 0 {name=l126 lab=VG}
C {lab_pin.sym} 2260 710 0 0 {name=l127 lab=R2sa_m}
C {lab_pin.sym} 2260 680 0 0 {name=l128 lab=VSS}
T {second half of the unit} 2280 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MR2sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l129 lab=R2sb_m}
C {lab_pin.sym} -20 840 0 0 {name=l130 lab=VG}
C {lab_pin.sym} 20 870 0 0 {name=l131 lab=Rn2s}
C {lab_pin.sym} 20 840 0 0 {name=l132 lab=VSS}
T {shunt 2M, second unit} 40 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 840 0 0 {name=MR2sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l133 lab=XR}
C {lab_pin.sym} 300 840 0 0 {name=l134 lab=VG}
C {lab_pin.sym} 340 870 0 0 {name=l135 lab=R2sb_m}
C {lab_pin.sym} 340 840 0 0 {name=l136 lab=VSS}
T {second half of the unit} 360 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 840 0 0 {name=MR2ra w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l137 lab=R2r_m}
C {lab_pin.sym} 620 840 0 0 {name=l138 lab=VG}
C {lab_pin.sym} 660 870 0 0 {name=l139 lab=Rn2}
C {lab_pin.sym} 660 840 0 0 {name=l140 lab=VSS}
T {series M to the next node} 680 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 840 0 0 {name=MR2rb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 0 {name=l141 lab=Rn1}
C {lab_pin.sym} 940 840 0 0 {name=l142 lab=VG}
C {lab_pin.sym} 980 870 0 0 {name=l143 lab=R2r_m}
C {lab_pin.sym} 980 840 0 0 {name=l144 lab=VSS}
T {second half of the unit} 1000 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 840 0 0 {name=MR1saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=l145 lab=R1sa_m}
C {lab_pin.sym} 1260 840 0 0 {name=l146 lab=VG}
C {lab_pin.sym} 1300 870 0 0 {name=l147 lab=Rn1}
C {lab_pin.sym} 1300 840 0 0 {name=l148 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 1320 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 840 0 0 {name=MR1sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 0 {name=l149 lab=Rn1s}
C {lab_pin.sym} 1580 840 0 0 {name=l150 lab=VG}
C {lab_pin.sym} 1620 870 0 0 {name=l151 lab=R1sa_m}
C {lab_pin.sym} 1620 840 0 0 {name=l152 lab=VSS}
T {second half of the unit} 1640 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 840 0 0 {name=MR1sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 810 0 0 {name=l153 lab=R1sb_m}
C {lab_pin.sym} 1900 840 0 0 {name=l154 lab=VG}
C {lab_pin.sym} 1940 870 0 0 {name=l155 lab=Rn1s}
C {lab_pin.sym} 1940 840 0 0 {name=l156 lab=VSS}
T {shunt 2M, second unit} 1960 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 840 0 0 {name=MR1sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 810 0 0 {name=l157 lab=XR}
C {lab_pin.sym} 2220 840 0 0 {name=l158 lab=VG}
C {lab_pin.sym} 2260 870 0 0 {name=l159 lab=R1sb_m}
C {lab_pin.sym} 2260 840 0 0 {name=l160 lab=VSS}
T {second half of the unit} 2280 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MR1ra w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=R1r_m}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=VG}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=Rn1}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=VSS}
T {series M to the next node} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MR1rb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 0 {name=l165 lab=Rn0}
C {lab_pin.sym} 300 1000 0 0 {name=l166 lab=VG}
C {lab_pin.sym} 340 1030 0 0 {name=l167 lab=R1r_m}
C {lab_pin.sym} 340 1000 0 0 {name=l168 lab=VSS}
T {second half of the unit} 360 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=MR0saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l169 lab=R0sa_m}
C {lab_pin.sym} 620 1000 0 0 {name=l170 lab=VG}
C {lab_pin.sym} 660 1030 0 0 {name=l171 lab=Rn0}
C {lab_pin.sym} 660 1000 0 0 {name=l172 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 680 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=MR0sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l173 lab=Rn0s}
C {lab_pin.sym} 940 1000 0 0 {name=l174 lab=VG}
C {lab_pin.sym} 980 1030 0 0 {name=l175 lab=R0sa_m}
C {lab_pin.sym} 980 1000 0 0 {name=l176 lab=VSS}
T {second half of the unit} 1000 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1000 0 0 {name=MR0sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l177 lab=R0sb_m}
C {lab_pin.sym} 1260 1000 0 0 {name=l178 lab=VG}
C {lab_pin.sym} 1300 1030 0 0 {name=l179 lab=Rn0s}
C {lab_pin.sym} 1300 1000 0 0 {name=l180 lab=VSS}
T {shunt 2M, second unit} 1320 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MR0sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l181 lab=XR}
C {lab_pin.sym} 1580 1000 0 0 {name=l182 lab=VG}
C {lab_pin.sym} 1620 1030 0 0 {name=l183 lab=R0sb_m}
C {lab_pin.sym} 1620 1000 0 0 {name=l184 lab=VSS}
T {second half of the unit} 1640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1000 0 0 {name=MRtaa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 970 0 0 {name=l185 lab=Rta_m}
C {lab_pin.sym} 1900 1000 0 0 {name=l186 lab=VG}
C {lab_pin.sym} 1940 1030 0 0 {name=l187 lab=Rn0}
C {lab_pin.sym} 1940 1000 0 0 {name=l188 lab=VSS}
T {termination 2M} 1960 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1000 0 0 {name=MRtab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 970 0 0 {name=l189 lab=Rnts}
C {lab_pin.sym} 2220 1000 0 0 {name=l190 lab=VG}
C {lab_pin.sym} 2260 1030 0 0 {name=l191 lab=Rta_m}
C {lab_pin.sym} 2260 1000 0 0 {name=l192 lab=VSS}
T {second half of the unit} 2280 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MRtba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l193 lab=Rtb_m}
C {lab_pin.sym} -20 1160 0 0 {name=l194 lab=VG}
C {lab_pin.sym} 20 1190 0 0 {name=l195 lab=Rnts}
C {lab_pin.sym} 20 1160 0 0 {name=l196 lab=VSS}
T {termination 2M, second unit} 40 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1160 0 0 {name=MRtbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1130 0 0 {name=l197 lab=XR}
C {lab_pin.sym} 300 1160 0 0 {name=l198 lab=VG}
C {lab_pin.sym} 340 1190 0 0 {name=l199 lab=Rtb_m}
C {lab_pin.sym} 340 1160 0 0 {name=l200 lab=VSS}
T {second half of the unit} 360 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1160 0 0 {name=MCR w=256u l=8u ng=256 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1130 0 0 {name=l201 lab=IREF}
C {lab_pin.sym} 620 1160 0 0 {name=l202 lab=VC}
C {lab_pin.sym} 660 1190 0 0 {name=l203 lab=XR}
C {lab_pin.sym} 660 1160 0 0 {name=l204 lab=VSS}
T {256 fingers, the density of every branch cascode} 680 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 1160 0 0 {name=CWVG model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 960 1130 0 0 {name=l205 lab=VG}
C {lab_pin.sym} 960 1190 0 0 {name=l206 lab=VSS}
T {estimated wire load} 1000 1200 0 0 0.15 0.15 {}
