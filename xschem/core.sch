v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirtrim core: M-2M ladder, cascodes and steering switches} 0 -160 0 0 0.5 0.5 {}
T {Written by xschem/generate.py. Change the generator, then run make schematics.} 0 -110 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VG}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VC}
C {ipin.sym} -400 120 0 0 {name=p4 lab=DP7}
C {ipin.sym} -400 160 0 0 {name=p5 lab=DP6}
C {ipin.sym} -400 200 0 0 {name=p6 lab=DP5}
C {ipin.sym} -400 240 0 0 {name=p7 lab=DP4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=DP3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=DP2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=DP1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=DP0}
C {ipin.sym} -400 440 0 0 {name=p12 lab=DN7}
C {ipin.sym} -400 480 0 0 {name=p13 lab=DN6}
C {ipin.sym} -400 520 0 0 {name=p14 lab=DN5}
C {ipin.sym} -400 560 0 0 {name=p15 lab=DN4}
C {ipin.sym} -400 600 0 0 {name=p16 lab=DN3}
C {ipin.sym} -400 640 0 0 {name=p17 lab=DN2}
C {ipin.sym} -400 680 0 0 {name=p18 lab=DN1}
C {ipin.sym} -400 720 0 0 {name=p19 lab=DN0}
C {iopin.sym} -400 760 0 0 {name=p20 lab=SUM}
C {iopin.sym} -400 800 0 0 {name=p21 lab=DUMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=ML7saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=L7sa_m}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=ML7sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l5 lab=Ln7s}
C {lab_pin.sym} 300 200 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 340 230 0 0 {name=l7 lab=L7sa_m}
C {lab_pin.sym} 340 200 0 0 {name=l8 lab=VSS}
T {second half of the unit} 360 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=ML7sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l9 lab=L7sb_m}
C {lab_pin.sym} 620 200 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 660 230 0 0 {name=l11 lab=Ln7s}
C {lab_pin.sym} 660 200 0 0 {name=l12 lab=VSS}
T {shunt 2M, second unit} 680 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=ML7sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l13 lab=X7}
C {lab_pin.sym} 940 200 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 980 230 0 0 {name=l15 lab=L7sb_m}
C {lab_pin.sym} 980 200 0 0 {name=l16 lab=VSS}
T {second half of the unit} 1000 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=ML7ra w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l17 lab=L7r_m}
C {lab_pin.sym} 1260 200 0 0 {name=l18 lab=VG}
C {lab_pin.sym} 1300 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 200 0 0 {name=l20 lab=VSS}
T {series M to the next node} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=ML7rb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l21 lab=Ln6}
C {lab_pin.sym} 1580 200 0 0 {name=l22 lab=VG}
C {lab_pin.sym} 1620 230 0 0 {name=l23 lab=L7r_m}
C {lab_pin.sym} 1620 200 0 0 {name=l24 lab=VSS}
T {second half of the unit} 1640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=ML6saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 0 {name=l25 lab=L6sa_m}
C {lab_pin.sym} 1900 200 0 0 {name=l26 lab=VG}
C {lab_pin.sym} 1940 230 0 0 {name=l27 lab=Ln6}
C {lab_pin.sym} 1940 200 0 0 {name=l28 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 1960 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 200 0 0 {name=ML6sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 170 0 0 {name=l29 lab=Ln6s}
C {lab_pin.sym} 2220 200 0 0 {name=l30 lab=VG}
C {lab_pin.sym} 2260 230 0 0 {name=l31 lab=L6sa_m}
C {lab_pin.sym} 2260 200 0 0 {name=l32 lab=VSS}
T {second half of the unit} 2280 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=ML6sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=L6sb_m}
C {lab_pin.sym} -20 360 0 0 {name=l34 lab=VG}
C {lab_pin.sym} 20 390 0 0 {name=l35 lab=Ln6s}
C {lab_pin.sym} 20 360 0 0 {name=l36 lab=VSS}
T {shunt 2M, second unit} 40 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 360 0 0 {name=ML6sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l37 lab=X6}
C {lab_pin.sym} 300 360 0 0 {name=l38 lab=VG}
C {lab_pin.sym} 340 390 0 0 {name=l39 lab=L6sb_m}
C {lab_pin.sym} 340 360 0 0 {name=l40 lab=VSS}
T {second half of the unit} 360 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 360 0 0 {name=ML6ra w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 0 {name=l41 lab=L6r_m}
C {lab_pin.sym} 620 360 0 0 {name=l42 lab=VG}
C {lab_pin.sym} 660 390 0 0 {name=l43 lab=Ln6}
C {lab_pin.sym} 660 360 0 0 {name=l44 lab=VSS}
T {series M to the next node} 680 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 360 0 0 {name=ML6rb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 330 0 0 {name=l45 lab=Ln5}
C {lab_pin.sym} 940 360 0 0 {name=l46 lab=VG}
C {lab_pin.sym} 980 390 0 0 {name=l47 lab=L6r_m}
C {lab_pin.sym} 980 360 0 0 {name=l48 lab=VSS}
T {second half of the unit} 1000 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 360 0 0 {name=ML5saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 330 0 0 {name=l49 lab=L5sa_m}
C {lab_pin.sym} 1260 360 0 0 {name=l50 lab=VG}
C {lab_pin.sym} 1300 390 0 0 {name=l51 lab=Ln5}
C {lab_pin.sym} 1300 360 0 0 {name=l52 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 1320 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=ML5sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l53 lab=Ln5s}
C {lab_pin.sym} 1580 360 0 0 {name=l54 lab=VG}
C {lab_pin.sym} 1620 390 0 0 {name=l55 lab=L5sa_m}
C {lab_pin.sym} 1620 360 0 0 {name=l56 lab=VSS}
T {second half of the unit} 1640 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 360 0 0 {name=ML5sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 330 0 0 {name=l57 lab=L5sb_m}
C {lab_pin.sym} 1900 360 0 0 {name=l58 lab=VG}
C {lab_pin.sym} 1940 390 0 0 {name=l59 lab=Ln5s}
C {lab_pin.sym} 1940 360 0 0 {name=l60 lab=VSS}
T {shunt 2M, second unit} 1960 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 360 0 0 {name=ML5sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 330 0 0 {name=l61 lab=X5}
C {lab_pin.sym} 2220 360 0 0 {name=l62 lab=VG}
C {lab_pin.sym} 2260 390 0 0 {name=l63 lab=L5sb_m}
C {lab_pin.sym} 2260 360 0 0 {name=l64 lab=VSS}
T {second half of the unit} 2280 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=ML5ra w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=L5r_m}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=VG}
C {lab_pin.sym} 20 550 0 0 {name=l67 lab=Ln5}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=VSS}
T {series M to the next node} 40 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=ML5rb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l69 lab=Ln4}
C {lab_pin.sym} 300 520 0 0 {name=l70 lab=VG}
C {lab_pin.sym} 340 550 0 0 {name=l71 lab=L5r_m}
C {lab_pin.sym} 340 520 0 0 {name=l72 lab=VSS}
T {second half of the unit} 360 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=ML4saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l73 lab=L4sa_m}
C {lab_pin.sym} 620 520 0 0 {name=l74 lab=VG}
C {lab_pin.sym} 660 550 0 0 {name=l75 lab=Ln4}
C {lab_pin.sym} 660 520 0 0 {name=l76 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 680 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=ML4sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l77 lab=Ln4s}
C {lab_pin.sym} 940 520 0 0 {name=l78 lab=VG}
C {lab_pin.sym} 980 550 0 0 {name=l79 lab=L4sa_m}
C {lab_pin.sym} 980 520 0 0 {name=l80 lab=VSS}
T {second half of the unit} 1000 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=ML4sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l81 lab=L4sb_m}
C {lab_pin.sym} 1260 520 0 0 {name=l82 lab=VG}
C {lab_pin.sym} 1300 550 0 0 {name=l83 lab=Ln4s}
C {lab_pin.sym} 1300 520 0 0 {name=l84 lab=VSS}
T {shunt 2M, second unit} 1320 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=ML4sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l85 lab=X4}
C {lab_pin.sym} 1580 520 0 0 {name=l86 lab=VG}
C {lab_pin.sym} 1620 550 0 0 {name=l87 lab=L4sb_m}
C {lab_pin.sym} 1620 520 0 0 {name=l88 lab=VSS}
T {second half of the unit} 1640 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=ML4ra w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l89 lab=L4r_m}
C {lab_pin.sym} 1900 520 0 0 {name=l90 lab=VG}
C {lab_pin.sym} 1940 550 0 0 {name=l91 lab=Ln4}
C {lab_pin.sym} 1940 520 0 0 {name=l92 lab=VSS}
T {series M to the next node} 1960 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 520 0 0 {name=ML4rb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 0 {name=l93 lab=Ln3}
C {lab_pin.sym} 2220 520 0 0 {name=l94 lab=VG}
C {lab_pin.sym} 2260 550 0 0 {name=l95 lab=L4r_m}
C {lab_pin.sym} 2260 520 0 0 {name=l96 lab=VSS}
T {second half of the unit} 2280 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=ML3saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l97 lab=L3sa_m}
C {lab_pin.sym} -20 680 0 0 {name=l98 lab=VG}
C {lab_pin.sym} 20 710 0 0 {name=l99 lab=Ln3}
C {lab_pin.sym} 20 680 0 0 {name=l100 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 40 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 680 0 0 {name=ML3sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 650 0 0 {name=l101 lab=Ln3s}
C {lab_pin.sym} 300 680 0 0 {name=l102 lab=VG}
C {lab_pin.sym} 340 710 0 0 {name=l103 lab=L3sa_m}
C {lab_pin.sym} 340 680 0 0 {name=l104 lab=VSS}
T {second half of the unit} 360 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 680 0 0 {name=ML3sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 650 0 0 {name=l105 lab=L3sb_m}
C {lab_pin.sym} 620 680 0 0 {name=l106 lab=VG}
C {lab_pin.sym} 660 710 0 0 {name=l107 lab=Ln3s}
C {lab_pin.sym} 660 680 0 0 {name=l108 lab=VSS}
T {shunt 2M, second unit} 680 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 680 0 0 {name=ML3sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 650 0 0 {name=l109 lab=X3}
C {lab_pin.sym} 940 680 0 0 {name=l110 lab=VG}
C {lab_pin.sym} 980 710 0 0 {name=l111 lab=L3sb_m}
C {lab_pin.sym} 980 680 0 0 {name=l112 lab=VSS}
T {second half of the unit} 1000 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 680 0 0 {name=ML3ra w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 650 0 0 {name=l113 lab=L3r_m}
C {lab_pin.sym} 1260 680 0 0 {name=l114 lab=VG}
C {lab_pin.sym} 1300 710 0 0 {name=l115 lab=Ln3}
C {lab_pin.sym} 1300 680 0 0 {name=l116 lab=VSS}
T {series M to the next node} 1320 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 680 0 0 {name=ML3rb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 650 0 0 {name=l117 lab=Ln2}
C {lab_pin.sym} 1580 680 0 0 {name=l118 lab=VG}
C {lab_pin.sym} 1620 710 0 0 {name=l119 lab=L3r_m}
C {lab_pin.sym} 1620 680 0 0 {name=l120 lab=VSS}
T {second half of the unit} 1640 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 680 0 0 {name=ML2saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 650 0 0 {name=l121 lab=L2sa_m}
C {lab_pin.sym} 1900 680 0 0 {name=l122 lab=VG}
C {lab_pin.sym} 1940 710 0 0 {name=l123 lab=Ln2}
C {lab_pin.sym} 1940 680 0 0 {name=l124 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 1960 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 680 0 0 {name=ML2sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 650 0 0 {name=l125 lab=Ln2s}
C {lab_pin.sym} 2220 680 0 0 {name=l126 lab=VG}
C {lab_pin.sym} 2260 710 0 0 {name=l127 lab=L2sa_m}
C {lab_pin.sym} 2260 680 0 0 {name=l128 lab=VSS}
T {second half of the unit} 2280 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=ML2sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l129 lab=L2sb_m}
C {lab_pin.sym} -20 840 0 0 {name=l130 lab=VG}
C {lab_pin.sym} 20 870 0 0 {name=l131 lab=Ln2s}
C {lab_pin.sym} 20 840 0 0 {name=l132 lab=VSS}
T {shunt 2M, second unit} 40 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 840 0 0 {name=ML2sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l133 lab=X2}
C {lab_pin.sym} 300 840 0 0 {name=l134 lab=VG}
C {lab_pin.sym} 340 870 0 0 {name=l135 lab=L2sb_m}
C {lab_pin.sym} 340 840 0 0 {name=l136 lab=VSS}
T {second half of the unit} 360 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 840 0 0 {name=ML2ra w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l137 lab=L2r_m}
C {lab_pin.sym} 620 840 0 0 {name=l138 lab=VG}
C {lab_pin.sym} 660 870 0 0 {name=l139 lab=Ln2}
C {lab_pin.sym} 660 840 0 0 {name=l140 lab=VSS}
T {series M to the next node} 680 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 840 0 0 {name=ML2rb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 0 {name=l141 lab=Ln1}
C {lab_pin.sym} 940 840 0 0 {name=l142 lab=VG}
C {lab_pin.sym} 980 870 0 0 {name=l143 lab=L2r_m}
C {lab_pin.sym} 980 840 0 0 {name=l144 lab=VSS}
T {second half of the unit} 1000 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 840 0 0 {name=ML1saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=l145 lab=L1sa_m}
C {lab_pin.sym} 1260 840 0 0 {name=l146 lab=VG}
C {lab_pin.sym} 1300 870 0 0 {name=l147 lab=Ln1}
C {lab_pin.sym} 1300 840 0 0 {name=l148 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 1320 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 840 0 0 {name=ML1sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 0 {name=l149 lab=Ln1s}
C {lab_pin.sym} 1580 840 0 0 {name=l150 lab=VG}
C {lab_pin.sym} 1620 870 0 0 {name=l151 lab=L1sa_m}
C {lab_pin.sym} 1620 840 0 0 {name=l152 lab=VSS}
T {second half of the unit} 1640 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 840 0 0 {name=ML1sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 810 0 0 {name=l153 lab=L1sb_m}
C {lab_pin.sym} 1900 840 0 0 {name=l154 lab=VG}
C {lab_pin.sym} 1940 870 0 0 {name=l155 lab=Ln1s}
C {lab_pin.sym} 1940 840 0 0 {name=l156 lab=VSS}
T {shunt 2M, second unit} 1960 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 840 0 0 {name=ML1sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 810 0 0 {name=l157 lab=X1}
C {lab_pin.sym} 2220 840 0 0 {name=l158 lab=VG}
C {lab_pin.sym} 2260 870 0 0 {name=l159 lab=L1sb_m}
C {lab_pin.sym} 2260 840 0 0 {name=l160 lab=VSS}
T {second half of the unit} 2280 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=ML1ra w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=L1r_m}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=VG}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=Ln1}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=VSS}
T {series M to the next node} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=ML1rb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 0 {name=l165 lab=Ln0}
C {lab_pin.sym} 300 1000 0 0 {name=l166 lab=VG}
C {lab_pin.sym} 340 1030 0 0 {name=l167 lab=L1r_m}
C {lab_pin.sym} 340 1000 0 0 {name=l168 lab=VSS}
T {second half of the unit} 360 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=ML0saa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l169 lab=L0sa_m}
C {lab_pin.sym} 620 1000 0 0 {name=l170 lab=VG}
C {lab_pin.sym} 660 1030 0 0 {name=l171 lab=Ln0}
C {lab_pin.sym} 660 1000 0 0 {name=l172 lab=VSS}
T {432 um2 unit for 0.19 % current matching} 680 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=ML0sab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l173 lab=Ln0s}
C {lab_pin.sym} 940 1000 0 0 {name=l174 lab=VG}
C {lab_pin.sym} 980 1030 0 0 {name=l175 lab=L0sa_m}
C {lab_pin.sym} 980 1000 0 0 {name=l176 lab=VSS}
T {second half of the unit} 1000 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1000 0 0 {name=ML0sba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l177 lab=L0sb_m}
C {lab_pin.sym} 1260 1000 0 0 {name=l178 lab=VG}
C {lab_pin.sym} 1300 1030 0 0 {name=l179 lab=Ln0s}
C {lab_pin.sym} 1300 1000 0 0 {name=l180 lab=VSS}
T {shunt 2M, second unit} 1320 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=ML0sbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l181 lab=X0}
C {lab_pin.sym} 1580 1000 0 0 {name=l182 lab=VG}
C {lab_pin.sym} 1620 1030 0 0 {name=l183 lab=L0sb_m}
C {lab_pin.sym} 1620 1000 0 0 {name=l184 lab=VSS}
T {second half of the unit} 1640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1000 0 0 {name=MLtaa w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 970 0 0 {name=l185 lab=Lta_m}
C {lab_pin.sym} 1900 1000 0 0 {name=l186 lab=VG}
C {lab_pin.sym} 1940 1030 0 0 {name=l187 lab=Ln0}
C {lab_pin.sym} 1940 1000 0 0 {name=l188 lab=VSS}
T {termination 2M} 1960 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1000 0 0 {name=MLtab w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 970 0 0 {name=l189 lab=Lnts}
C {lab_pin.sym} 2220 1000 0 0 {name=l190 lab=VG}
C {lab_pin.sym} 2260 1030 0 0 {name=l191 lab=Lta_m}
C {lab_pin.sym} 2260 1000 0 0 {name=l192 lab=VSS}
T {second half of the unit} 2280 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MLtba w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l193 lab=Ltb_m}
C {lab_pin.sym} -20 1160 0 0 {name=l194 lab=VG}
C {lab_pin.sym} 20 1190 0 0 {name=l195 lab=Lnts}
C {lab_pin.sym} 20 1160 0 0 {name=l196 lab=VSS}
T {termination 2M, second unit} 40 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1160 0 0 {name=MLtbb w=24u l=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1130 0 0 {name=l197 lab=XT}
C {lab_pin.sym} 300 1160 0 0 {name=l198 lab=VG}
C {lab_pin.sym} 340 1190 0 0 {name=l199 lab=Ltb_m}
C {lab_pin.sym} 340 1160 0 0 {name=l200 lab=VSS}
T {second half of the unit} 360 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1160 0 0 {name=MC7 w=128u l=8u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1130 0 0 {name=l201 lab=Y7}
C {lab_pin.sym} 620 1160 0 0 {name=l202 lab=VC}
C {lab_pin.sym} 660 1190 0 0 {name=l203 lab=X7}
C {lab_pin.sym} 660 1160 0 0 {name=l204 lab=VSS}
T {128 fingers of 31 nA, one density for every branch} 680 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1160 0 0 {name=MC6 w=64u l=8u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1130 0 0 {name=l205 lab=Y6}
C {lab_pin.sym} 940 1160 0 0 {name=l206 lab=VC}
C {lab_pin.sym} 980 1190 0 0 {name=l207 lab=X6}
C {lab_pin.sym} 980 1160 0 0 {name=l208 lab=VSS}
T {64 fingers of 31 nA, one density for every branch} 1000 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1160 0 0 {name=MC5 w=32u l=8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1130 0 0 {name=l209 lab=Y5}
C {lab_pin.sym} 1260 1160 0 0 {name=l210 lab=VC}
C {lab_pin.sym} 1300 1190 0 0 {name=l211 lab=X5}
C {lab_pin.sym} 1300 1160 0 0 {name=l212 lab=VSS}
T {32 fingers of 31 nA, one density for every branch} 1320 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1160 0 0 {name=MC4 w=16u l=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1130 0 0 {name=l213 lab=Y4}
C {lab_pin.sym} 1580 1160 0 0 {name=l214 lab=VC}
C {lab_pin.sym} 1620 1190 0 0 {name=l215 lab=X4}
C {lab_pin.sym} 1620 1160 0 0 {name=l216 lab=VSS}
T {16 fingers of 31 nA, one density for every branch} 1640 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1160 0 0 {name=MC3 w=8u l=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1130 0 0 {name=l217 lab=Y3}
C {lab_pin.sym} 1900 1160 0 0 {name=l218 lab=VC}
C {lab_pin.sym} 1940 1190 0 0 {name=l219 lab=X3}
C {lab_pin.sym} 1940 1160 0 0 {name=l220 lab=VSS}
T {8 fingers of 31 nA, one density for every branch} 1960 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1160 0 0 {name=MC2 w=4u l=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1130 0 0 {name=l221 lab=Y2}
C {lab_pin.sym} 2220 1160 0 0 {name=l222 lab=VC}
C {lab_pin.sym} 2260 1190 0 0 {name=l223 lab=X2}
C {lab_pin.sym} 2260 1160 0 0 {name=l224 lab=VSS}
T {4 fingers of 31 nA, one density for every branch} 2280 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MC1 w=2u l=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l225 lab=Y1}
C {lab_pin.sym} -20 1320 0 0 {name=l226 lab=VC}
C {lab_pin.sym} 20 1350 0 0 {name=l227 lab=X1}
C {lab_pin.sym} 20 1320 0 0 {name=l228 lab=VSS}
T {2 fingers of 31 nA, one density for every branch} 40 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1320 0 0 {name=MC0 w=1u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1290 0 0 {name=l229 lab=Y0}
C {lab_pin.sym} 300 1320 0 0 {name=l230 lab=VC}
C {lab_pin.sym} 340 1350 0 0 {name=l231 lab=X0}
C {lab_pin.sym} 340 1320 0 0 {name=l232 lab=VSS}
T {1 finger of 31 nA, one density for every branch} 360 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1320 0 0 {name=MCT w=1u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1290 0 0 {name=l233 lab=DUMP}
C {lab_pin.sym} 620 1320 0 0 {name=l234 lab=VC}
C {lab_pin.sym} 660 1350 0 0 {name=l235 lab=XT}
C {lab_pin.sym} 660 1320 0 0 {name=l236 lab=VSS}
T {termination finger, always dumped} 680 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1320 0 0 {name=MS7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1290 0 0 {name=l237 lab=SUM}
C {lab_pin.sym} 940 1320 0 0 {name=l238 lab=DP7}
C {lab_pin.sym} 980 1350 0 0 {name=l239 lab=Y7}
C {lab_pin.sym} 980 1320 0 0 {name=l240 lab=VSS}
T {wider for the MSB current} 1000 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1320 0 0 {name=MD7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1290 0 0 {name=l241 lab=DUMP}
C {lab_pin.sym} 1260 1320 0 0 {name=l242 lab=DN7}
C {lab_pin.sym} 1300 1350 0 0 {name=l243 lab=Y7}
C {lab_pin.sym} 1300 1320 0 0 {name=l244 lab=VSS}
T {wider for the MSB current} 1320 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1320 0 0 {name=MS6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1290 0 0 {name=l245 lab=SUM}
C {lab_pin.sym} 1580 1320 0 0 {name=l246 lab=DP6}
C {lab_pin.sym} 1620 1350 0 0 {name=l247 lab=Y6}
C {lab_pin.sym} 1620 1320 0 0 {name=l248 lab=VSS}
T {wider for the MSB current} 1640 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1320 0 0 {name=MD6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1290 0 0 {name=l249 lab=DUMP}
C {lab_pin.sym} 1900 1320 0 0 {name=l250 lab=DN6}
C {lab_pin.sym} 1940 1350 0 0 {name=l251 lab=Y6}
C {lab_pin.sym} 1940 1320 0 0 {name=l252 lab=VSS}
T {wider for the MSB current} 1960 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1320 0 0 {name=MS5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1290 0 0 {name=l253 lab=SUM}
C {lab_pin.sym} 2220 1320 0 0 {name=l254 lab=DP5}
C {lab_pin.sym} 2260 1350 0 0 {name=l255 lab=Y5}
C {lab_pin.sym} 2260 1320 0 0 {name=l256 lab=VSS}
T {minimum switch} 2280 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1480 0 0 {name=MD5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 0 {name=l257 lab=DUMP}
C {lab_pin.sym} -20 1480 0 0 {name=l258 lab=DN5}
C {lab_pin.sym} 20 1510 0 0 {name=l259 lab=Y5}
C {lab_pin.sym} 20 1480 0 0 {name=l260 lab=VSS}
T {minimum switch} 40 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1480 0 0 {name=MS4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1450 0 0 {name=l261 lab=SUM}
C {lab_pin.sym} 300 1480 0 0 {name=l262 lab=DP4}
C {lab_pin.sym} 340 1510 0 0 {name=l263 lab=Y4}
C {lab_pin.sym} 340 1480 0 0 {name=l264 lab=VSS}
T {minimum switch} 360 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1480 0 0 {name=MD4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1450 0 0 {name=l265 lab=DUMP}
C {lab_pin.sym} 620 1480 0 0 {name=l266 lab=DN4}
C {lab_pin.sym} 660 1510 0 0 {name=l267 lab=Y4}
C {lab_pin.sym} 660 1480 0 0 {name=l268 lab=VSS}
T {minimum switch} 680 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1480 0 0 {name=MS3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1450 0 0 {name=l269 lab=SUM}
C {lab_pin.sym} 940 1480 0 0 {name=l270 lab=DP3}
C {lab_pin.sym} 980 1510 0 0 {name=l271 lab=Y3}
C {lab_pin.sym} 980 1480 0 0 {name=l272 lab=VSS}
T {minimum switch} 1000 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1480 0 0 {name=MD3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1450 0 0 {name=l273 lab=DUMP}
C {lab_pin.sym} 1260 1480 0 0 {name=l274 lab=DN3}
C {lab_pin.sym} 1300 1510 0 0 {name=l275 lab=Y3}
C {lab_pin.sym} 1300 1480 0 0 {name=l276 lab=VSS}
T {minimum switch} 1320 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1480 0 0 {name=MS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1450 0 0 {name=l277 lab=SUM}
C {lab_pin.sym} 1580 1480 0 0 {name=l278 lab=DP2}
C {lab_pin.sym} 1620 1510 0 0 {name=l279 lab=Y2}
C {lab_pin.sym} 1620 1480 0 0 {name=l280 lab=VSS}
T {minimum switch} 1640 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1480 0 0 {name=MD2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1450 0 0 {name=l281 lab=DUMP}
C {lab_pin.sym} 1900 1480 0 0 {name=l282 lab=DN2}
C {lab_pin.sym} 1940 1510 0 0 {name=l283 lab=Y2}
C {lab_pin.sym} 1940 1480 0 0 {name=l284 lab=VSS}
T {minimum switch} 1960 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1480 0 0 {name=MS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1450 0 0 {name=l285 lab=SUM}
C {lab_pin.sym} 2220 1480 0 0 {name=l286 lab=DP1}
C {lab_pin.sym} 2260 1510 0 0 {name=l287 lab=Y1}
C {lab_pin.sym} 2260 1480 0 0 {name=l288 lab=VSS}
T {minimum switch} 2280 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=MD1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l289 lab=DUMP}
C {lab_pin.sym} -20 1640 0 0 {name=l290 lab=DN1}
C {lab_pin.sym} 20 1670 0 0 {name=l291 lab=Y1}
C {lab_pin.sym} 20 1640 0 0 {name=l292 lab=VSS}
T {minimum switch} 40 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1640 0 0 {name=MS0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1610 0 0 {name=l293 lab=SUM}
C {lab_pin.sym} 300 1640 0 0 {name=l294 lab=DP0}
C {lab_pin.sym} 340 1670 0 0 {name=l295 lab=Y0}
C {lab_pin.sym} 340 1640 0 0 {name=l296 lab=VSS}
T {minimum switch} 360 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1640 0 0 {name=MD0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1610 0 0 {name=l297 lab=DUMP}
C {lab_pin.sym} 620 1640 0 0 {name=l298 lab=DN0}
C {lab_pin.sym} 660 1670 0 0 {name=l299 lab=Y0}
C {lab_pin.sym} 660 1640 0 0 {name=l300 lab=VSS}
T {minimum switch} 680 1680 0 0 0.15 0.15 {}
