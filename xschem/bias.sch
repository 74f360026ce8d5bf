v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirtrim bias: VG follower, VC, VD and IBP} 0 -160 0 0 0.5 0.5 {}
T {Written by xschem/generate.py. Change the generator, then run make schematics.} 0 -110 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IREF}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VREF}
C {opin.sym} -400 160 0 0 {name=p5 lab=VG}
C {opin.sym} -400 200 0 0 {name=p6 lab=VC}
C {opin.sym} -400 240 0 0 {name=p7 lab=VD}
C {opin.sym} -400 280 0 0 {name=p8 lab=IBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MF w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VG}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
T {follower, IREF pin one Vgs above VG} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MSa w=6u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l5 lab=MSm}
C {lab_pin.sym} 300 200 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 340 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 340 200 0 0 {name=l8 lab=VSS}
T {VG load, about 2 uA} 360 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MSb w=6u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l9 lab=VG}
C {lab_pin.sym} 620 200 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 660 230 0 0 {name=l11 lab=MSm}
C {lab_pin.sym} 660 200 0 0 {name=l12 lab=VSS}
T {second half of the VG load} 680 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=RZ w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l13 lab=IREF}
C {lab_pin.sym} 960 230 0 0 {name=l14 lab=CZ}
T {41 kOhm, zero near the VG pole} 1000 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MCZ w=240u l=10u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1260 200 0 0 {name=l16 lab=CZ}
C {lab_pin.sym} 1300 230 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1300 200 0 0 {name=l18 lab=VSS}
T {about 36 pF gate capacitor, 85 degrees} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MB1a w=3u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l19 lab=MB1m}
C {lab_pin.sym} 1580 200 0 0 {name=l20 lab=VG}
C {lab_pin.sym} 1620 230 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l22 lab=VSS}
T {3/4 of MV1, sets 1 uA} 1640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MB1b w=3u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 0 {name=l23 lab=VD}
C {lab_pin.sym} 1900 200 0 0 {name=l24 lab=VG}
C {lab_pin.sym} 1940 230 0 0 {name=l25 lab=MB1m}
C {lab_pin.sym} 1940 200 0 0 {name=l26 lab=VSS}
T {second half} 1960 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 200 0 0 {name=MP1 w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 0 {name=l27 lab=VD}
C {lab_pin.sym} 2220 200 0 0 {name=l28 lab=VD}
C {lab_pin.sym} 2260 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 2260 200 0 0 {name=l30 lab=VDD}
T {1 uA diode, VD line} 2280 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MP2 w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l31 lab=VC}
C {lab_pin.sym} -20 360 0 0 {name=l32 lab=VD}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 360 0 0 {name=l34 lab=VDD}
T {1 uA into the VC stack} 40 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 360 0 0 {name=MV2 w=2u l=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l35 lab=VC}
C {lab_pin.sym} 300 360 0 0 {name=l36 lab=VC}
C {lab_pin.sym} 340 390 0 0 {name=l37 lab=VP}
C {lab_pin.sym} 340 360 0 0 {name=l38 lab=VSS}
T {two cascode fingers at 16 times the density, X above pinch-off} 360 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 360 0 0 {name=MV1a w=4u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 0 {name=l39 lab=MV1m}
C {lab_pin.sym} 620 360 0 0 {name=l40 lab=VG}
C {lab_pin.sym} 660 390 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 660 360 0 0 {name=l42 lab=VSS}
T {unit slice, P below its pinch-off} 680 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 360 0 0 {name=MV1b w=4u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 330 0 0 {name=l43 lab=VP}
C {lab_pin.sym} 940 360 0 0 {name=l44 lab=VG}
C {lab_pin.sym} 980 390 0 0 {name=l45 lab=MV1m}
C {lab_pin.sym} 980 360 0 0 {name=l46 lab=VSS}
T {second half} 1000 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 360 0 0 {name=MB2a w=3u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 330 0 0 {name=l47 lab=MB2m}
C {lab_pin.sym} 1260 360 0 0 {name=l48 lab=VG}
C {lab_pin.sym} 1300 390 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1300 360 0 0 {name=l50 lab=VSS}
T {1 uA from VG} 1320 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=MB2b w=3u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l51 lab=IBP}
C {lab_pin.sym} 1580 360 0 0 {name=l52 lab=VG}
C {lab_pin.sym} 1620 390 0 0 {name=l53 lab=MB2m}
C {lab_pin.sym} 1620 360 0 0 {name=l54 lab=VSS}
T {second half} 1640 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 360 0 0 {name=MP3 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 390 0 0 {name=l55 lab=IBP}
C {lab_pin.sym} 1900 360 0 0 {name=l56 lab=IBP}
C {lab_pin.sym} 1940 330 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1940 360 0 0 {name=l58 lab=VDD}
T {1 uA diode, IBP line} 1960 400 0 0 0.15 0.15 {}
