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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=ML7saa w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=L7sa_m1}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
T {432 um2 unit, long for overdrive at the same area} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=ML7sab w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l5 lab=L7sa_m2}
C {lab_pin.sym} 300 200 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 340 230 0 0 {name=l7 lab=L7sa_m1}
C {lab_pin.sym} 340 200 0 0 {name=l8 lab=VSS}
T {next section of the unit} 360 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=ML7sac w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l9 lab=L7sa_m3}
C {lab_pin.sym} 620 200 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 660 230 0 0 {name=l11 lab=L7sa_m2}
C {lab_pin.sym} 660 200 0 0 {name=l12 lab=VSS}
T {next section of the unit} 680 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=ML7sad w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l13 lab=Ln7s}
C {lab_pin.sym} 940 200 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 980 230 0 0 {name=l15 lab=L7sa_m3}
C {lab_pin.sym} 980 200 0 0 {name=l16 lab=VSS}
T {next section of the unit} 1000 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=ML7sba w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l17 lab=L7sb_m1}
C {lab_pin.sym} 1260 200 0 0 {name=l18 lab=VG}
C {lab_pin.sym} 1300 230 0 0 {name=l19 lab=Ln7s}
C {lab_pin.sym} 1300 200 0 0 {name=l20 lab=VSS}
T {shunt 2M, second unit} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=ML7sbb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l21 lab=L7sb_m2}
C {lab_pin.sym} 1580 200 0 0 {name=l22 lab=VG}
C {lab_pin.sym} 1620 230 0 0 {name=l23 lab=L7sb_m1}
C {lab_pin.sym} 1620 200 0 0 {name=l24 lab=VSS}
T {next section of the unit} 1640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=ML7sbc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 0 {name=l25 lab=L7sb_m3}
C {lab_pin.sym} 1900 200 0 0 {name=l26 lab=VG}
C {lab_pin.sym} 1940 230 0 0 {name=l27 lab=L7sb_m2}
C {lab_pin.sym} 1940 200 0 0 {name=l28 lab=VSS}
T {next section of the unit} 1960 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 200 0 0 {name=ML7sbd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 170 0 0 {name=l29 lab=X7}
C {lab_pin.sym} 2220 200 0 0 {name=l30 lab=VG}
C {lab_pin.sym} 2260 230 0 0 {name=l31 lab=L7sb_m3}
C {lab_pin.sym} 2260 200 0 0 {name=l32 lab=VSS}
T {next section of the unit} 2280 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=ML7ra w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=L7r_m1}
C {lab_pin.sym} -20 360 0 0 {name=l34 lab=VG}
C {lab_pin.sym} 20 390 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 360 0 0 {name=l36 lab=VSS}
T {series M to the next node} 40 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 360 0 0 {name=ML7rb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l37 lab=L7r_m2}
C {lab_pin.sym} 300 360 0 0 {name=l38 lab=VG}
C {lab_pin.sym} 340 390 0 0 {name=l39 lab=L7r_m1}
C {lab_pin.sym} 340 360 0 0 {name=l40 lab=VSS}
T {next section of the unit} 360 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 360 0 0 {name=ML7rc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 0 {name=l41 lab=L7r_m3}
C {lab_pin.sym} 620 360 0 0 {name=l42 lab=VG}
C {lab_pin.sym} 660 390 0 0 {name=l43 lab=L7r_m2}
C {lab_pin.sym} 660 360 0 0 {name=l44 lab=VSS}
T {next section of the unit} 680 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 360 0 0 {name=ML7rd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 330 0 0 {name=l45 lab=Ln6}
C {lab_pin.sym} 940 360 0 0 {name=l46 lab=VG}
C {lab_pin.sym} 980 390 0 0 {name=l47 lab=L7r_m3}
C {lab_pin.sym} 980 360 0 0 {name=l48 lab=VSS}
T {next section of the unit} 1000 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 360 0 0 {name=ML6saa w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 330 0 0 {name=l49 lab=L6sa_m1}
C {lab_pin.sym} 1260 360 0 0 {name=l50 lab=VG}
C {lab_pin.sym} 1300 390 0 0 {name=l51 lab=Ln6}
C {lab_pin.sym} 1300 360 0 0 {name=l52 lab=VSS}
T {432 um2 unit, long for overdrive at the same area} 1320 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=ML6sab w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l53 lab=L6sa_m2}
C {lab_pin.sym} 1580 360 0 0 {name=l54 lab=VG}
C {lab_pin.sym} 1620 390 0 0 {name=l55 lab=L6sa_m1}
C {lab_pin.sym} 1620 360 0 0 {name=l56 lab=VSS}
T {next section of the unit} 1640 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 360 0 0 {name=ML6sac w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 330 0 0 {name=l57 lab=L6sa_m3}
C {lab_pin.sym} 1900 360 0 0 {name=l58 lab=VG}
C {lab_pin.sym} 1940 390 0 0 {name=l59 lab=L6sa_m2}
C {lab_pin.sym} 1940 360 0 0 {name=l60 lab=VSS}
T {next section of the unit} 1960 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 360 0 0 {name=ML6sad w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 330 0 0 {name=l61 lab=Ln6s}
C {lab_pin.sym} 2220 360 0 0 {name=l62 lab=VG}
C {lab_pin.sym} 2260 390 0 0 {name=l63 lab=L6sa_m3}
C {lab_pin.sym} 2260 360 0 0 {name=l64 lab=VSS}
T {next section of the unit} 2280 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=ML6sba w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=L6sb_m1}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=VG}
C {lab_pin.sym} 20 550 0 0 {name=l67 lab=Ln6s}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=VSS}
T {shunt 2M, second unit} 40 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=ML6sbb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l69 lab=L6sb_m2}
C {lab_pin.sym} 300 520 0 0 {name=l70 lab=VG}
C {lab_pin.sym} 340 550 0 0 {name=l71 lab=L6sb_m1}
C {lab_pin.sym} 340 520 0 0 {name=l72 lab=VSS}
T {next section of the unit} 360 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=ML6sbc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l73 lab=L6sb_m3}
C {lab_pin.sym} 620 520 0 0 {name=l74 lab=VG}
C {lab_pin.sym} 660 550 0 0 {name=l75 lab=L6sb_m2}
C {lab_pin.sym} 660 520 0 0 {name=l76 lab=VSS}
T {next section of the unit} 680 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=ML6sbd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l77 lab=X6}
C {lab_pin.sym} 940 520 0 0 {name=l78 lab=VG}
C {lab_pin.sym} 980 550 0 0 {name=l79 lab=L6sb_m3}
C {lab_pin.sym} 980 520 0 0 {name=l80 lab=VSS}
T {next section of the unit} 1000 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=ML6ra w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l81 lab=L6r_m1}
C {lab_pin.sym} 1260 520 0 0 {name=l82 lab=VG}
C {lab_pin.sym} 1300 550 0 0 {name=l83 lab=Ln6}
C {lab_pin.sym} 1300 520 0 0 {name=l84 lab=VSS}
T {series M to the next node} 1320 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=ML6rb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l85 lab=L6r_m2}
C {lab_pin.sym} 1580 520 0 0 {name=l86 lab=VG}
C {lab_pin.sym} 1620 550 0 0 {name=l87 lab=L6r_m1}
C {lab_pin.sym} 1620 520 0 0 {name=l88 lab=VSS}
T {next section of the unit} 1640 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=ML6rc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l89 lab=L6r_m3}
C {lab_pin.sym} 1900 520 0 0 {name=l90 lab=VG}
C {lab_pin.sym} 1940 550 0 0 {name=l91 lab=L6r_m2}
C {lab_pin.sym} 1940 520 0 0 {name=l92 lab=VSS}
T {next section of the unit} 1960 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 520 0 0 {name=ML6rd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 0 {name=l93 lab=Ln5}
C {lab_pin.sym} 2220 520 0 0 {name=l94 lab=VG}
C {lab_pin.sym} 2260 550 0 0 {name=l95 lab=L6r_m3}
C {lab_pin.sym} 2260 520 0 0 {name=l96 lab=VSS}
T {next section of the unit} 2280 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=ML5saa w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l97 lab=L5sa_m1}
C {lab_pin.sym} -20 680 0 0 {name=l98 lab=VG}
C {lab_pin.sym} 20 710 0 0 {name=l99 lab=Ln5}
C {lab_pin.sym} 20 680 0 0 {name=l100 lab=VSS}
T {432 um2 unit, long for overdrive at the same area} 40 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 680 0 0 {name=ML5sab w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 650 0 0 {name=l101 lab=L5sa_m2}
C {lab_pin.sym} 300 680 0 0 {name=l102 lab=VG}
C {lab_pin.sym} 340 710 0 0 {name=l103 lab=L5sa_m1}
C {lab_pin.sym} 340 680 0 0 {name=l104 lab=VSS}
T {next section of the unit} 360 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 680 0 0 {name=ML5sac w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 650 0 0 {name=l105 lab=L5sa_m3}
C {lab_pin.sym} 620 680 0 0 {name=l106 lab=VG}
C {lab_pin.sym} 660 710 0 0 {name=l107 lab=L5sa_m2}
C {lab_pin.sym} 660 680 0 0 {name=l108 lab=VSS}
T {next section of the unit} 680 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 680 0 0 {name=ML5sad w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 650 0 0 {name=l109 lab=Ln5s}
C {lab_pin.sym} 940 680 0 0 {name=l110 lab=VG}
C {lab_pin.sym} 980 710 0 0 {name=l111 lab=L5sa_m3}
C {lab_pin.sym} 980 680 0 0 {name=l112 lab=VSS}
T {next section of the unit} 1000 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 680 0 0 {name=ML5sba w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 650 0 0 {name=l113 lab=L5sb_m1}
C {lab_pin.sym} 1260 680 0 0 {name=l114 lab=VG}
C {lab_pin.sym} 1300 710 0 0 {name=l115 lab=Ln5s}
C {lab_pin.sym} 1300 680 0 0 {name=l116 lab=VSS}
T {shunt 2M, second unit} 1320 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 680 0 0 {name=ML5sbb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 650 0 0 {name=l117 lab=L5sb_m2}
C {lab_pin.sym} 1580 680 0 0 {name=l118 lab=VG}
C {lab_pin.sym} 1620 710 0 0 {name=l119 lab=L5sb_m1}
C {lab_pin.sym} 1620 680 0 0 {name=l120 lab=VSS}
T {next section of the unit} 1640 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 680 0 0 {name=ML5sbc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 650 0 0 {name=l121 lab=L5sb_m3}
C {lab_pin.sym} 1900 680 0 0 {name=l122 lab=VG}
C {lab_pin.sym} 1940 710 0 0 {name=l123 lab=L5sb_m2}
C {lab_pin.sym} 1940 680 0 0 {name=l124 lab=VSS}
T {next section of the unit} 1960 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 680 0 0 {name=ML5sbd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 650 0 0 {name=l125 lab=X5}
C {lab_pin.sym} 2220 680 0 0 {name=l126 lab=VG}
C {lab_pin.sym} 2260 710 0 0 {name=l127 lab=L5sb_m3}
C {lab_pin.sym} 2260 680 0 0 {name=l128 lab=VSS}
T {next section of the unit} 2280 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=ML5ra w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l129 lab=L5r_m1}
C {lab_pin.sym} -20 840 0 0 {name=l130 lab=VG}
C {lab_pin.sym} 20 870 0 0 {name=l131 lab=Ln5}
C {lab_pin.sym} 20 840 0 0 {name=l132 lab=VSS}
T {series M to the next node} 40 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 840 0 0 {name=ML5rb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l133 lab=L5r_m2}
C {lab_pin.sym} 300 840 0 0 {name=l134 lab=VG}
C {lab_pin.sym} 340 870 0 0 {name=l135 lab=L5r_m1}
C {lab_pin.sym} 340 840 0 0 {name=l136 lab=VSS}
T {next section of the unit} 360 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 840 0 0 {name=ML5rc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l137 lab=L5r_m3}
C {lab_pin.sym} 620 840 0 0 {name=l138 lab=VG}
C {lab_pin.sym} 660 870 0 0 {name=l139 lab=L5r_m2}
C {lab_pin.sym} 660 840 0 0 {name=l140 lab=VSS}
T {next section of the unit} 680 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 840 0 0 {name=ML5rd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 0 {name=l141 lab=Ln4}
C {lab_pin.sym} 940 840 0 0 {name=l142 lab=VG}
C {lab_pin.sym} 980 870 0 0 {name=l143 lab=L5r_m3}
C {lab_pin.sym} 980 840 0 0 {name=l144 lab=VSS}
T {next section of the unit} 1000 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 840 0 0 {name=ML4saa w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=l145 lab=L4sa_m1}
C {lab_pin.sym} 1260 840 0 0 {name=l146 lab=VG}
C {lab_pin.sym} 1300 870 0 0 {name=l147 lab=Ln4}
C {lab_pin.sym} 1300 840 0 0 {name=l148 lab=VSS}
T {432 um2 unit, long for overdrive at the same area} 1320 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 840 0 0 {name=ML4sab w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 0 {name=l149 lab=L4sa_m2}
C {lab_pin.sym} 1580 840 0 0 {name=l150 lab=VG}
C {lab_pin.sym} 1620 870 0 0 {name=l151 lab=L4sa_m1}
C {lab_pin.sym} 1620 840 0 0 {name=l152 lab=VSS}
T {next section of the unit} 1640 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 840 0 0 {name=ML4sac w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 810 0 0 {name=l153 lab=L4sa_m3}
C {lab_pin.sym} 1900 840 0 0 {name=l154 lab=VG}
C {lab_pin.sym} 1940 870 0 0 {name=l155 lab=L4sa_m2}
C {lab_pin.sym} 1940 840 0 0 {name=l156 lab=VSS}
T {next section of the unit} 1960 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 840 0 0 {name=ML4sad w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 810 0 0 {name=l157 lab=Ln4s}
C {lab_pin.sym} 2220 840 0 0 {name=l158 lab=VG}
C {lab_pin.sym} 2260 870 0 0 {name=l159 lab=L4sa_m3}
C {lab_pin.sym} 2260 840 0 0 {name=l160 lab=VSS}
T {next section of the unit} 2280 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=ML4sba w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=L4sb_m1}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=VG}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=Ln4s}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=VSS}
T {shunt 2M, second unit} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=ML4sbb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 0 {name=l165 lab=L4sb_m2}
C {lab_pin.sym} 300 1000 0 0 {name=l166 lab=VG}
C {lab_pin.sym} 340 1030 0 0 {name=l167 lab=L4sb_m1}
C {lab_pin.sym} 340 1000 0 0 {name=l168 lab=VSS}
T {next section of the unit} 360 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=ML4sbc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l169 lab=L4sb_m3}
C {lab_pin.sym} 620 1000 0 0 {name=l170 lab=VG}
C {lab_pin.sym} 660 1030 0 0 {name=l171 lab=L4sb_m2}
C {lab_pin.sym} 660 1000 0 0 {name=l172 lab=VSS}
T {next section of the unit} 680 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=ML4sbd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l173 lab=X4}
C {lab_pin.sym} 940 1000 0 0 {name=l174 lab=VG}
C {lab_pin.sym} 980 1030 0 0 {name=l175 lab=L4sb_m3}
C {lab_pin.sym} 980 1000 0 0 {name=l176 lab=VSS}
T {next section of the unit} 1000 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1000 0 0 {name=ML4ra w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l177 lab=L4r_m1}
C {lab_pin.sym} 1260 1000 0 0 {name=l178 lab=VG}
C {lab_pin.sym} 1300 1030 0 0 {name=l179 lab=Ln4}
C {lab_pin.sym} 1300 1000 0 0 {name=l180 lab=VSS}
T {series M to the next node} 1320 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=ML4rb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l181 lab=L4r_m2}
C {lab_pin.sym} 1580 1000 0 0 {name=l182 lab=VG}
C {lab_pin.sym} 1620 1030 0 0 {name=l183 lab=L4r_m1}
C {lab_pin.sym} 1620 1000 0 0 {name=l184 lab=VSS}
T {next section of the unit} 1640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1000 0 0 {name=ML4rc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 970 0 0 {name=l185 lab=L4r_m3}
C {lab_pin.sym} 1900 1000 0 0 {name=l186 lab=VG}
C {lab_pin.sym} 1940 1030 0 0 {name=l187 lab=L4r_m2}
C {lab_pin.sym} 1940 1000 0 0 {name=l188 lab=VSS}
T {next section of the unit} 1960 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1000 0 0 {name=ML4rd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 970 0 0 {name=l189 lab=Ln3}
C {lab_pin.sym} 2220 1000 0 0 {name=l190 lab=VG}
C {lab_pin.sym} 2260 1030 0 0 {name=l191 lab=L4r_m3}
C {lab_pin.sym} 2260 1000 0 0 {name=l192 lab=VSS}
T {next section of the unit} 2280 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=ML3saa w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l193 lab=L3sa_m1}
C {lab_pin.sym} -20 1160 0 0 {name=l194 lab=VG}
C {lab_pin.sym} 20 1190 0 0 {name=l195 lab=Ln3}
C {lab_pin.sym} 20 1160 0 0 {name=l196 lab=VSS}
T {432 um2 unit, long for overdrive at the same area} 40 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1160 0 0 {name=ML3sab w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1130 0 0 {name=l197 lab=L3sa_m2}
C {lab_pin.sym} 300 1160 0 0 {name=l198 lab=VG}
C {lab_pin.sym} 340 1190 0 0 {name=l199 lab=L3sa_m1}
C {lab_pin.sym} 340 1160 0 0 {name=l200 lab=VSS}
T {next section of the unit} 360 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1160 0 0 {name=ML3sac w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1130 0 0 {name=l201 lab=L3sa_m3}
C {lab_pin.sym} 620 1160 0 0 {name=l202 lab=VG}
C {lab_pin.sym} 660 1190 0 0 {name=l203 lab=L3sa_m2}
C {lab_pin.sym} 660 1160 0 0 {name=l204 lab=VSS}
T {next section of the unit} 680 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1160 0 0 {name=ML3sad w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1130 0 0 {name=l205 lab=Ln3s}
C {lab_pin.sym} 940 1160 0 0 {name=l206 lab=VG}
C {lab_pin.sym} 980 1190 0 0 {name=l207 lab=L3sa_m3}
C {lab_pin.sym} 980 1160 0 0 {name=l208 lab=VSS}
T {next section of the unit} 1000 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1160 0 0 {name=ML3sba w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1130 0 0 {name=l209 lab=L3sb_m1}
C {lab_pin.sym} 1260 1160 0 0 {name=l210 lab=VG}
C {lab_pin.sym} 1300 1190 0 0 {name=l211 lab=Ln3s}
C {lab_pin.sym} 1300 1160 0 0 {name=l212 lab=VSS}
T {shunt 2M, second unit} 1320 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1160 0 0 {name=ML3sbb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1130 0 0 {name=l213 lab=L3sb_m2}
C {lab_pin.sym} 1580 1160 0 0 {name=l214 lab=VG}
C {lab_pin.sym} 1620 1190 0 0 {name=l215 lab=L3sb_m1}
C {lab_pin.sym} 1620 1160 0 0 {name=l216 lab=VSS}
T {next section of the unit} 1640 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1160 0 0 {name=ML3sbc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1130 0 0 {name=l217 lab=L3sb_m3}
C {lab_pin.sym} 1900 1160 0 0 {name=l218 lab=VG}
C {lab_pin.sym} 1940 1190 0 0 {name=l219 lab=L3sb_m2}
C {lab_pin.sym} 1940 1160 0 0 {name=l220 lab=VSS}
T {next section of the unit} 1960 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1160 0 0 {name=ML3sbd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1130 0 0 {name=l221 lab=X3}
C {lab_pin.sym} 2220 1160 0 0 {name=l222 lab=VG}
C {lab_pin.sym} 2260 1190 0 0 {name=l223 lab=L3sb_m3}
C {lab_pin.sym} 2260 1160 0 0 {name=l224 lab=VSS}
T {next section of the unit} 2280 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=ML3ra w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l225 lab=L3r_m1}
C {lab_pin.sym} -20 1320 0 0 {name=l226 lab=VG}
C {lab_pin.sym} 20 1350 0 0 {name=l227 lab=Ln3}
C {lab_pin.sym} 20 1320 0 0 {name=l228 lab=VSS}
T {series M to the next node} 40 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1320 0 0 {name=ML3rb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1290 0 0 {name=l229 lab=L3r_m2}
C {lab_pin.sym} 300 1320 0 0 {name=l230 lab=VG}
C {lab_pin.sym} 340 1350 0 0 {name=l231 lab=L3r_m1}
C {lab_pin.sym} 340 1320 0 0 {name=l232 lab=VSS}
T {next section of the unit} 360 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1320 0 0 {name=ML3rc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1290 0 0 {name=l233 lab=L3r_m3}
C {lab_pin.sym} 620 1320 0 0 {name=l234 lab=VG}
C {lab_pin.sym} 660 1350 0 0 {name=l235 lab=L3r_m2}
C {lab_pin.sym} 660 1320 0 0 {name=l236 lab=VSS}
T {next section of the unit} 680 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1320 0 0 {name=ML3rd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1290 0 0 {name=l237 lab=Ln2}
C {lab_pin.sym} 940 1320 0 0 {name=l238 lab=VG}
C {lab_pin.sym} 980 1350 0 0 {name=l239 lab=L3r_m3}
C {lab_pin.sym} 980 1320 0 0 {name=l240 lab=VSS}
T {next section of the unit} 1000 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1320 0 0 {name=ML2saa w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1290 0 0 {name=l241 lab=L2sa_m1}
C {lab_pin.sym} 1260 1320 0 0 {name=l242 lab=VG}
C {lab_pin.sym} 1300 1350 0 0 {name=l243 lab=Ln2}
C {lab_pin.sym} 1300 1320 0 0 {name=l244 lab=VSS}
T {432 um2 unit, long for overdrive at the same area} 1320 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1320 0 0 {name=ML2sab w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1290 0 0 {name=l245 lab=L2sa_m2}
C {lab_pin.sym} 1580 1320 0 0 {name=l246 lab=VG}
C {lab_pin.sym} 1620 1350 0 0 {name=l247 lab=L2sa_m1}
C {lab_pin.sym} 1620 1320 0 0 {name=l248 lab=VSS}
T {next section of the unit} 1640 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1320 0 0 {name=ML2sac w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1290 0 0 {name=l249 lab=L2sa_m3}
C {lab_pin.sym} 1900 1320 0 0 {name=l250 lab=VG}
C {lab_pin.sym} 1940 1350 0 0 {name=l251 lab=L2sa_m2}
C {lab_pin.sym} 1940 1320 0 0 {name=l252 lab=VSS}
T {next section of the unit} 1960 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1320 0 0 {name=ML2sad w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1290 0 0 {name=l253 lab=Ln2s}
C {lab_pin.sym} 2220 1320 0 0 {name=l254 lab=VG}
C {lab_pin.sym} 2260 1350 0 0 {name=l255 lab=L2sa_m3}
C {lab_pin.sym} 2260 1320 0 0 {name=l256 lab=VSS}
T {next section of the unit} 2280 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1480 0 0 {name=ML2sba w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 0 {name=l257 lab=L2sb_m1}
C {lab_pin.sym} -20 1480 0 0 {name=l258 lab=VG}
C {lab_pin.sym} 20 1510 0 0 {name=l259 lab=Ln2s}
C {lab_pin.sym} 20 1480 0 0 {name=l260 lab=VSS}
T {shunt 2M, second unit} 40 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1480 0 0 {name=ML2sbb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1450 0 0 {name=l261 lab=L2sb_m2}
C {lab_pin.sym} 300 1480 0 0 {name=l262 lab=VG}
C {lab_pin.sym} 340 1510 0 0 {name=l263 lab=L2sb_m1}
C {lab_pin.sym} 340 1480 0 0 {name=l264 lab=VSS}
T {next section of the unit} 360 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1480 0 0 {name=ML2sbc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1450 0 0 {name=l265 lab=L2sb_m3}
C {lab_pin.sym} 620 1480 0 0 {name=l266 lab=VG}
C {lab_pin.sym} 660 1510 0 0 {name=l267 lab=L2sb_m2}
C {lab_pin.sym} 660 1480 0 0 {name=l268 lab=VSS}
T {next section of the unit} 680 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1480 0 0 {name=ML2sbd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1450 0 0 {name=l269 lab=X2}
C {lab_pin.sym} 940 1480 0 0 {name=l270 lab=VG}
C {lab_pin.sym} 980 1510 0 0 {name=l271 lab=L2sb_m3}
C {lab_pin.sym} 980 1480 0 0 {name=l272 lab=VSS}
T {next section of the unit} 1000 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1480 0 0 {name=ML2ra w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1450 0 0 {name=l273 lab=L2r_m1}
C {lab_pin.sym} 1260 1480 0 0 {name=l274 lab=VG}
C {lab_pin.sym} 1300 1510 0 0 {name=l275 lab=Ln2}
C {lab_pin.sym} 1300 1480 0 0 {name=l276 lab=VSS}
T {series M to the next node} 1320 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1480 0 0 {name=ML2rb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1450 0 0 {name=l277 lab=L2r_m2}
C {lab_pin.sym} 1580 1480 0 0 {name=l278 lab=VG}
C {lab_pin.sym} 1620 1510 0 0 {name=l279 lab=L2r_m1}
C {lab_pin.sym} 1620 1480 0 0 {name=l280 lab=VSS}
T {next section of the unit} 1640 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1480 0 0 {name=ML2rc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1450 0 0 {name=l281 lab=L2r_m3}
C {lab_pin.sym} 1900 1480 0 0 {name=l282 lab=VG}
C {lab_pin.sym} 1940 1510 0 0 {name=l283 lab=L2r_m2}
C {lab_pin.sym} 1940 1480 0 0 {name=l284 lab=VSS}
T {next section of the unit} 1960 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1480 0 0 {name=ML2rd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1450 0 0 {name=l285 lab=Ln1}
C {lab_pin.sym} 2220 1480 0 0 {name=l286 lab=VG}
C {lab_pin.sym} 2260 1510 0 0 {name=l287 lab=L2r_m3}
C {lab_pin.sym} 2260 1480 0 0 {name=l288 lab=VSS}
T {next section of the unit} 2280 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=ML1saa w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l289 lab=L1sa_m1}
C {lab_pin.sym} -20 1640 0 0 {name=l290 lab=VG}
C {lab_pin.sym} 20 1670 0 0 {name=l291 lab=Ln1}
C {lab_pin.sym} 20 1640 0 0 {name=l292 lab=VSS}
T {432 um2 unit, long for overdrive at the same area} 40 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1640 0 0 {name=ML1sab w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1610 0 0 {name=l293 lab=L1sa_m2}
C {lab_pin.sym} 300 1640 0 0 {name=l294 lab=VG}
C {lab_pin.sym} 340 1670 0 0 {name=l295 lab=L1sa_m1}
C {lab_pin.sym} 340 1640 0 0 {name=l296 lab=VSS}
T {next section of the unit} 360 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1640 0 0 {name=ML1sac w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1610 0 0 {name=l297 lab=L1sa_m3}
C {lab_pin.sym} 620 1640 0 0 {name=l298 lab=VG}
C {lab_pin.sym} 660 1670 0 0 {name=l299 lab=L1sa_m2}
C {lab_pin.sym} 660 1640 0 0 {name=l300 lab=VSS}
T {next section of the unit} 680 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1640 0 0 {name=ML1sad w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1610 0 0 {name=l301 lab=Ln1s}
C {lab_pin.sym} 940 1640 0 0 {name=l302 lab=VG}
C {lab_pin.sym} 980 1670 0 0 {name=l303 lab=L1sa_m3}
C {lab_pin.sym} 980 1640 0 0 {name=l304 lab=VSS}
T {next section of the unit} 1000 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1640 0 0 {name=ML1sba w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1610 0 0 {name=l305 lab=L1sb_m1}
C {lab_pin.sym} 1260 1640 0 0 {name=l306 lab=VG}
C {lab_pin.sym} 1300 1670 0 0 {name=l307 lab=Ln1s}
C {lab_pin.sym} 1300 1640 0 0 {name=l308 lab=VSS}
T {shunt 2M, second unit} 1320 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1640 0 0 {name=ML1sbb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1610 0 0 {name=l309 lab=L1sb_m2}
C {lab_pin.sym} 1580 1640 0 0 {name=l310 lab=VG}
C {lab_pin.sym} 1620 1670 0 0 {name=l311 lab=L1sb_m1}
C {lab_pin.sym} 1620 1640 0 0 {name=l312 lab=VSS}
T {next section of the unit} 1640 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1640 0 0 {name=ML1sbc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1610 0 0 {name=l313 lab=L1sb_m3}
C {lab_pin.sym} 1900 1640 0 0 {name=l314 lab=VG}
C {lab_pin.sym} 1940 1670 0 0 {name=l315 lab=L1sb_m2}
C {lab_pin.sym} 1940 1640 0 0 {name=l316 lab=VSS}
T {next section of the unit} 1960 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1640 0 0 {name=ML1sbd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1610 0 0 {name=l317 lab=X1}
C {lab_pin.sym} 2220 1640 0 0 {name=l318 lab=VG}
C {lab_pin.sym} 2260 1670 0 0 {name=l319 lab=L1sb_m3}
C {lab_pin.sym} 2260 1640 0 0 {name=l320 lab=VSS}
T {next section of the unit} 2280 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=ML1ra w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l321 lab=L1r_m1}
C {lab_pin.sym} -20 1800 0 0 {name=l322 lab=VG}
C {lab_pin.sym} 20 1830 0 0 {name=l323 lab=Ln1}
C {lab_pin.sym} 20 1800 0 0 {name=l324 lab=VSS}
T {series M to the next node} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1800 0 0 {name=ML1rb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1770 0 0 {name=l325 lab=L1r_m2}
C {lab_pin.sym} 300 1800 0 0 {name=l326 lab=VG}
C {lab_pin.sym} 340 1830 0 0 {name=l327 lab=L1r_m1}
C {lab_pin.sym} 340 1800 0 0 {name=l328 lab=VSS}
T {next section of the unit} 360 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1800 0 0 {name=ML1rc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1770 0 0 {name=l329 lab=L1r_m3}
C {lab_pin.sym} 620 1800 0 0 {name=l330 lab=VG}
C {lab_pin.sym} 660 1830 0 0 {name=l331 lab=L1r_m2}
C {lab_pin.sym} 660 1800 0 0 {name=l332 lab=VSS}
T {next section of the unit} 680 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=ML1rd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1770 0 0 {name=l333 lab=Ln0}
C {lab_pin.sym} 940 1800 0 0 {name=l334 lab=VG}
C {lab_pin.sym} 980 1830 0 0 {name=l335 lab=L1r_m3}
C {lab_pin.sym} 980 1800 0 0 {name=l336 lab=VSS}
T {next section of the unit} 1000 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1800 0 0 {name=ML0saa w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=l337 lab=L0sa_m1}
C {lab_pin.sym} 1260 1800 0 0 {name=l338 lab=VG}
C {lab_pin.sym} 1300 1830 0 0 {name=l339 lab=Ln0}
C {lab_pin.sym} 1300 1800 0 0 {name=l340 lab=VSS}
T {432 um2 unit, long for overdrive at the same area} 1320 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=ML0sab w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l341 lab=L0sa_m2}
C {lab_pin.sym} 1580 1800 0 0 {name=l342 lab=VG}
C {lab_pin.sym} 1620 1830 0 0 {name=l343 lab=L0sa_m1}
C {lab_pin.sym} 1620 1800 0 0 {name=l344 lab=VSS}
T {next section of the unit} 1640 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1800 0 0 {name=ML0sac w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1770 0 0 {name=l345 lab=L0sa_m3}
C {lab_pin.sym} 1900 1800 0 0 {name=l346 lab=VG}
C {lab_pin.sym} 1940 1830 0 0 {name=l347 lab=L0sa_m2}
C {lab_pin.sym} 1940 1800 0 0 {name=l348 lab=VSS}
T {next section of the unit} 1960 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1800 0 0 {name=ML0sad w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1770 0 0 {name=l349 lab=Ln0s}
C {lab_pin.sym} 2220 1800 0 0 {name=l350 lab=VG}
C {lab_pin.sym} 2260 1830 0 0 {name=l351 lab=L0sa_m3}
C {lab_pin.sym} 2260 1800 0 0 {name=l352 lab=VSS}
T {next section of the unit} 2280 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=ML0sba w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l353 lab=L0sb_m1}
C {lab_pin.sym} -20 1960 0 0 {name=l354 lab=VG}
C {lab_pin.sym} 20 1990 0 0 {name=l355 lab=Ln0s}
C {lab_pin.sym} 20 1960 0 0 {name=l356 lab=VSS}
T {shunt 2M, second unit} 40 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1960 0 0 {name=ML0sbb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1930 0 0 {name=l357 lab=L0sb_m2}
C {lab_pin.sym} 300 1960 0 0 {name=l358 lab=VG}
C {lab_pin.sym} 340 1990 0 0 {name=l359 lab=L0sb_m1}
C {lab_pin.sym} 340 1960 0 0 {name=l360 lab=VSS}
T {next section of the unit} 360 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1960 0 0 {name=ML0sbc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1930 0 0 {name=l361 lab=L0sb_m3}
C {lab_pin.sym} 620 1960 0 0 {name=l362 lab=VG}
C {lab_pin.sym} 660 1990 0 0 {name=l363 lab=L0sb_m2}
C {lab_pin.sym} 660 1960 0 0 {name=l364 lab=VSS}
T {next section of the unit} 680 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1960 0 0 {name=ML0sbd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1930 0 0 {name=l365 lab=X0}
C {lab_pin.sym} 940 1960 0 0 {name=l366 lab=VG}
C {lab_pin.sym} 980 1990 0 0 {name=l367 lab=L0sb_m3}
C {lab_pin.sym} 980 1960 0 0 {name=l368 lab=VSS}
T {next section of the unit} 1000 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1960 0 0 {name=MLtaa w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1930 0 0 {name=l369 lab=Lta_m1}
C {lab_pin.sym} 1260 1960 0 0 {name=l370 lab=VG}
C {lab_pin.sym} 1300 1990 0 0 {name=l371 lab=Ln0}
C {lab_pin.sym} 1300 1960 0 0 {name=l372 lab=VSS}
T {termination 2M} 1320 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1960 0 0 {name=MLtab w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1930 0 0 {name=l373 lab=Lta_m2}
C {lab_pin.sym} 1580 1960 0 0 {name=l374 lab=VG}
C {lab_pin.sym} 1620 1990 0 0 {name=l375 lab=Lta_m1}
C {lab_pin.sym} 1620 1960 0 0 {name=l376 lab=VSS}
T {next section of the unit} 1640 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1960 0 0 {name=MLtac w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1930 0 0 {name=l377 lab=Lta_m3}
C {lab_pin.sym} 1900 1960 0 0 {name=l378 lab=VG}
C {lab_pin.sym} 1940 1990 0 0 {name=l379 lab=Lta_m2}
C {lab_pin.sym} 1940 1960 0 0 {name=l380 lab=VSS}
T {next section of the unit} 1960 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1960 0 0 {name=MLtad w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1930 0 0 {name=l381 lab=Lnts}
C {lab_pin.sym} 2220 1960 0 0 {name=l382 lab=VG}
C {lab_pin.sym} 2260 1990 0 0 {name=l383 lab=Lta_m3}
C {lab_pin.sym} 2260 1960 0 0 {name=l384 lab=VSS}
T {next section of the unit} 2280 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2120 0 0 {name=MLtba w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 0 {name=l385 lab=Ltb_m1}
C {lab_pin.sym} -20 2120 0 0 {name=l386 lab=VG}
C {lab_pin.sym} 20 2150 0 0 {name=l387 lab=Lnts}
C {lab_pin.sym} 20 2120 0 0 {name=l388 lab=VSS}
T {termination 2M, second unit} 40 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2120 0 0 {name=MLtbb w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2090 0 0 {name=l389 lab=Ltb_m2}
C {lab_pin.sym} 300 2120 0 0 {name=l390 lab=VG}
C {lab_pin.sym} 340 2150 0 0 {name=l391 lab=Ltb_m1}
C {lab_pin.sym} 340 2120 0 0 {name=l392 lab=VSS}
T {next section of the unit} 360 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2120 0 0 {name=MLtbc w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2090 0 0 {name=l393 lab=Ltb_m3}
C {lab_pin.sym} 620 2120 0 0 {name=l394 lab=VG}
C {lab_pin.sym} 660 2150 0 0 {name=l395 lab=Ltb_m2}
C {lab_pin.sym} 660 2120 0 0 {name=l396 lab=VSS}
T {next section of the unit} 680 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2120 0 0 {name=MLtbd w=20u l=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2090 0 0 {name=l397 lab=XT}
C {lab_pin.sym} 940 2120 0 0 {name=l398 lab=VG}
C {lab_pin.sym} 980 2150 0 0 {name=l399 lab=Ltb_m3}
C {lab_pin.sym} 980 2120 0 0 {name=l400 lab=VSS}
T {next section of the unit} 1000 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2120 0 0 {name=MC7 w=128u l=8u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2090 0 0 {name=l401 lab=Y7}
C {lab_pin.sym} 1260 2120 0 0 {name=l402 lab=VC}
C {lab_pin.sym} 1300 2150 0 0 {name=l403 lab=X7}
C {lab_pin.sym} 1300 2120 0 0 {name=l404 lab=VSS}
T {128 fingers of 31 nA, one density for every branch} 1320 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2120 0 0 {name=MC6 w=64u l=8u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2090 0 0 {name=l405 lab=Y6}
C {lab_pin.sym} 1580 2120 0 0 {name=l406 lab=VC}
C {lab_pin.sym} 1620 2150 0 0 {name=l407 lab=X6}
C {lab_pin.sym} 1620 2120 0 0 {name=l408 lab=VSS}
T {64 fingers of 31 nA, one density for every branch} 1640 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2120 0 0 {name=MC5 w=32u l=8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2090 0 0 {name=l409 lab=Y5}
C {lab_pin.sym} 1900 2120 0 0 {name=l410 lab=VC}
C {lab_pin.sym} 1940 2150 0 0 {name=l411 lab=X5}
C {lab_pin.sym} 1940 2120 0 0 {name=l412 lab=VSS}
T {32 fingers of 31 nA, one density for every branch} 1960 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2120 0 0 {name=MC4 w=16u l=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2090 0 0 {name=l413 lab=Y4}
C {lab_pin.sym} 2220 2120 0 0 {name=l414 lab=VC}
C {lab_pin.sym} 2260 2150 0 0 {name=l415 lab=X4}
C {lab_pin.sym} 2260 2120 0 0 {name=l416 lab=VSS}
T {16 fingers of 31 nA, one density for every branch} 2280 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=MC3 w=8u l=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 0 {name=l417 lab=Y3}
C {lab_pin.sym} -20 2280 0 0 {name=l418 lab=VC}
C {lab_pin.sym} 20 2310 0 0 {name=l419 lab=X3}
C {lab_pin.sym} 20 2280 0 0 {name=l420 lab=VSS}
T {8 fingers of 31 nA, one density for every branch} 40 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2280 0 0 {name=MC2 w=4u l=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2250 0 0 {name=l421 lab=Y2}
C {lab_pin.sym} 300 2280 0 0 {name=l422 lab=VC}
C {lab_pin.sym} 340 2310 0 0 {name=l423 lab=X2}
C {lab_pin.sym} 340 2280 0 0 {name=l424 lab=VSS}
T {4 fingers of 31 nA, one density for every branch} 360 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2280 0 0 {name=MC1 w=2u l=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2250 0 0 {name=l425 lab=Y1}
C {lab_pin.sym} 620 2280 0 0 {name=l426 lab=VC}
C {lab_pin.sym} 660 2310 0 0 {name=l427 lab=X1}
C {lab_pin.sym} 660 2280 0 0 {name=l428 lab=VSS}
T {2 fingers of 31 nA, one density for every branch} 680 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2280 0 0 {name=MC0 w=1u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2250 0 0 {name=l429 lab=Y0}
C {lab_pin.sym} 940 2280 0 0 {name=l430 lab=VC}
C {lab_pin.sym} 980 2310 0 0 {name=l431 lab=X0}
C {lab_pin.sym} 980 2280 0 0 {name=l432 lab=VSS}
T {1 finger of 31 nA, one density for every branch} 1000 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2280 0 0 {name=MCT w=1u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2250 0 0 {name=l433 lab=DUMP}
C {lab_pin.sym} 1260 2280 0 0 {name=l434 lab=VC}
C {lab_pin.sym} 1300 2310 0 0 {name=l435 lab=XT}
C {lab_pin.sym} 1300 2280 0 0 {name=l436 lab=VSS}
T {termination finger, always dumped} 1320 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2280 0 0 {name=MS7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2250 0 0 {name=l437 lab=SUM}
C {lab_pin.sym} 1580 2280 0 0 {name=l438 lab=DP7}
C {lab_pin.sym} 1620 2310 0 0 {name=l439 lab=Y7}
C {lab_pin.sym} 1620 2280 0 0 {name=l440 lab=VSS}
T {wider for the MSB current} 1640 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2280 0 0 {name=MD7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2250 0 0 {name=l441 lab=DUMP}
C {lab_pin.sym} 1900 2280 0 0 {name=l442 lab=DN7}
C {lab_pin.sym} 1940 2310 0 0 {name=l443 lab=Y7}
C {lab_pin.sym} 1940 2280 0 0 {name=l444 lab=VSS}
T {wider for the MSB current} 1960 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2280 0 0 {name=MS6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2250 0 0 {name=l445 lab=SUM}
C {lab_pin.sym} 2220 2280 0 0 {name=l446 lab=DP6}
C {lab_pin.sym} 2260 2310 0 0 {name=l447 lab=Y6}
C {lab_pin.sym} 2260 2280 0 0 {name=l448 lab=VSS}
T {wider for the MSB current} 2280 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2440 0 0 {name=MD6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 0 {name=l449 lab=DUMP}
C {lab_pin.sym} -20 2440 0 0 {name=l450 lab=DN6}
C {lab_pin.sym} 20 2470 0 0 {name=l451 lab=Y6}
C {lab_pin.sym} 20 2440 0 0 {name=l452 lab=VSS}
T {wider for the MSB current} 40 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2440 0 0 {name=MS5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2410 0 0 {name=l453 lab=SUM}
C {lab_pin.sym} 300 2440 0 0 {name=l454 lab=DP5}
C {lab_pin.sym} 340 2470 0 0 {name=l455 lab=Y5}
C {lab_pin.sym} 340 2440 0 0 {name=l456 lab=VSS}
T {minimum switch} 360 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2440 0 0 {name=MD5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2410 0 0 {name=l457 lab=DUMP}
C {lab_pin.sym} 620 2440 0 0 {name=l458 lab=DN5}
C {lab_pin.sym} 660 2470 0 0 {name=l459 lab=Y5}
C {lab_pin.sym} 660 2440 0 0 {name=l460 lab=VSS}
T {minimum switch} 680 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2440 0 0 {name=MS4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2410 0 0 {name=l461 lab=SUM}
C {lab_pin.sym} 940 2440 0 0 {name=l462 lab=DP4}
C {lab_pin.sym} 980 2470 0 0 {name=l463 lab=Y4}
C {lab_pin.sym} 980 2440 0 0 {name=l464 lab=VSS}
T {minimum switch} 1000 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2440 0 0 {name=MD4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2410 0 0 {name=l465 lab=DUMP}
C {lab_pin.sym} 1260 2440 0 0 {name=l466 lab=DN4}
C {lab_pin.sym} 1300 2470 0 0 {name=l467 lab=Y4}
C {lab_pin.sym} 1300 2440 0 0 {name=l468 lab=VSS}
T {minimum switch} 1320 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2440 0 0 {name=MS3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2410 0 0 {name=l469 lab=SUM}
C {lab_pin.sym} 1580 2440 0 0 {name=l470 lab=DP3}
C {lab_pin.sym} 1620 2470 0 0 {name=l471 lab=Y3}
C {lab_pin.sym} 1620 2440 0 0 {name=l472 lab=VSS}
T {minimum switch} 1640 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2440 0 0 {name=MD3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2410 0 0 {name=l473 lab=DUMP}
C {lab_pin.sym} 1900 2440 0 0 {name=l474 lab=DN3}
C {lab_pin.sym} 1940 2470 0 0 {name=l475 lab=Y3}
C {lab_pin.sym} 1940 2440 0 0 {name=l476 lab=VSS}
T {minimum switch} 1960 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2440 0 0 {name=MS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2410 0 0 {name=l477 lab=SUM}
C {lab_pin.sym} 2220 2440 0 0 {name=l478 lab=DP2}
C {lab_pin.sym} 2260 2470 0 0 {name=l479 lab=Y2}
C {lab_pin.sym} 2260 2440 0 0 {name=l480 lab=VSS}
T {minimum switch} 2280 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MD2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l481 lab=DUMP}
C {lab_pin.sym} -20 2600 0 0 {name=l482 lab=DN2}
C {lab_pin.sym} 20 2630 0 0 {name=l483 lab=Y2}
C {lab_pin.sym} 20 2600 0 0 {name=l484 lab=VSS}
T {minimum switch} 40 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2600 0 0 {name=MS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2570 0 0 {name=l485 lab=SUM}
C {lab_pin.sym} 300 2600 0 0 {name=l486 lab=DP1}
C {lab_pin.sym} 340 2630 0 0 {name=l487 lab=Y1}
C {lab_pin.sym} 340 2600 0 0 {name=l488 lab=VSS}
T {minimum switch} 360 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=MD1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 0 {name=l489 lab=DUMP}
C {lab_pin.sym} 620 2600 0 0 {name=l490 lab=DN1}
C {lab_pin.sym} 660 2630 0 0 {name=l491 lab=Y1}
C {lab_pin.sym} 660 2600 0 0 {name=l492 lab=VSS}
T {minimum switch} 680 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2600 0 0 {name=MS0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2570 0 0 {name=l493 lab=SUM}
C {lab_pin.sym} 940 2600 0 0 {name=l494 lab=DP0}
C {lab_pin.sym} 980 2630 0 0 {name=l495 lab=Y0}
C {lab_pin.sym} 980 2600 0 0 {name=l496 lab=VSS}
T {minimum switch} 1000 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2600 0 0 {name=MD0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2570 0 0 {name=l497 lab=DUMP}
C {lab_pin.sym} 1260 2600 0 0 {name=l498 lab=DN0}
C {lab_pin.sym} 1300 2630 0 0 {name=l499 lab=Y0}
C {lab_pin.sym} 1300 2600 0 0 {name=l500 lab=VSS}
T {minimum switch} 1320 2640 0 0 0.15 0.15 {}
