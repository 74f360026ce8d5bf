v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirtrim bias: VG follower, VC, VD and IBP} 0 -420 0 0 0.5 0.5 {}
T {VG loop compensation} 140 -350 0 0 0.3 0.3 {}
T {VG follower and its load} 440 -350 0 0 0.3 0.3 {}
T {IBP line} 760 -350 0 0 0.3 0.3 {}
T {VC generator and VD line} 1060 -350 0 0 0.3 0.3 {}
T {follower, IREF pin one Vgs above VG} 550 -150 0 0 0.2 0.2 {}
T {VG load, about 2 uA} 509 245 0 1 0.2 0.2 {}
T {second half of the VG load} 509 145 0 1 0.2 0.2 {}
T {41 kOhm, zero near the VG pole} 175 -70 0 0 0.2 0.2 {}
T {about 60 pF gate capacitor, for the larger gate load of the ladder below its knee} 270 45 0 0 0.2 0.2 {}
T {3/4 of MV1, sets 1 uA} 1089 245 0 1 0.2 0.2 {}
T {second half} 1089 145 0 1 0.2 0.2 {}
T {1 uA diode, VD line} 1089 -150 0 1 0.2 0.2 {}
T {1 uA into the VC stack} 1430 -150 0 0 0.2 0.2 {}
T {six cascode fingers at 5.3 times the density, X below the knee where the division error is least} 1430 45 0 0 0.2 0.2 {}
T {unit slice, P below its pinch-off} 1430 245 0 0 0.2 0.2 {}
T {second half} 1430 145 0 0 0.2 0.2 {}
T {1 uA from VG} 830 245 0 0 0.2 0.2 {}
T {second half} 830 145 0 0 0.2 0.2 {}
T {1 uA diode, IBP line} 830 -150 0 0 0.2 0.2 {}
T {no connection inside} 20 390 0 0 0.2 0.2 {}
N 0 -300 520 -300 {lab=VDD}
N 520 -300 800 -300 {lab=VDD}
N 800 -300 1100 -300 {lab=VDD}
N 1100 -300 1400 -300 {lab=VDD}
N 0 320 260 320 {lab=VSS}
N 260 320 520 320 {lab=VSS}
N 520 320 800 320 {lab=VSS}
N 800 320 1100 320 {lab=VSS}
N 1100 320 1400 320 {lab=VSS}
N 0 -200 160 -200 {lab=IREF}
N 160 -200 480 -200 {lab=IREF}
N 160 -200 160 -140 {lab=IREF}
N 160 -80 160 0 {lab=CZ}
N 160 0 190 0 {lab=CZ}
N 190 0 220 0 {lab=CZ}
N 260 -30 260 0 {lab=VSS}
N 260 0 260 30 {lab=VSS}
N 260 30 260 320 {lab=VSS}
N 520 -230 520 -300 {lab=VDD}
N 520 -200 590 -200 {lab=VSS}
N 520 -170 520 -100 {lab=VG}
N 520 -100 520 70 {lab=VG}
N 520 -100 600 -100 {lab=VG}
N 600 -100 700 -100 {lab=VG}
N 600 -100 600 100 {lab=VG}
N 600 100 560 100 {lab=VG}
N 600 100 600 200 {lab=VG}
N 600 200 560 200 {lab=VG}
N 520 100 450 100 {lab=VSS}
N 520 130 520 150 {lab=MSm}
N 520 150 520 170 {lab=MSm}
N 520 200 520 230 {lab=VSS}
N 520 230 520 320 {lab=VSS}
N 800 -230 800 -300 {lab=VDD}
N 800 -200 800 -230 {lab=VDD}
N 760 -200 760 -140 {lab=IBP}
N 760 -140 800 -140 {lab=IBP}
N 800 -170 800 -140 {lab=IBP}
N 800 -140 800 70 {lab=IBP}
N 700 -100 700 100 {lab=VG}
N 700 100 760 100 {lab=VG}
N 700 100 700 200 {lab=VG}
N 700 200 760 200 {lab=VG}
N 800 100 870 100 {lab=VSS}
N 800 130 800 150 {lab=MB2m}
N 800 150 800 170 {lab=MB2m}
N 800 200 800 230 {lab=VSS}
N 800 230 800 320 {lab=VSS}
N 1100 -230 1100 -300 {lab=VDD}
N 1100 -200 1100 -230 {lab=VDD}
N 1140 -200 1200 -200 {lab=VD}
N 1200 -200 1360 -200 {lab=VD}
N 1200 -200 1200 -140 {lab=VD}
N 1200 -140 1100 -140 {lab=VD}
N 1100 -170 1100 -140 {lab=VD}
N 1100 -140 1100 70 {lab=VD}
N 1100 100 1030 100 {lab=VSS}
N 1100 130 1100 150 {lab=MB1m}
N 1100 150 1100 170 {lab=MB1m}
N 1100 200 1100 230 {lab=VSS}
N 1100 230 1100 320 {lab=VSS}
N 1140 100 1250 100 {lab=VG}
N 1250 100 1360 100 {lab=VG}
N 1140 200 1250 200 {lab=VG}
N 1250 200 1360 200 {lab=VG}
N 1250 100 1250 150 {lab=VG}
N 1250 150 1250 200 {lab=VG}
N 1400 -230 1400 -300 {lab=VDD}
N 1400 -200 1400 -230 {lab=VDD}
N 1400 -170 1400 -120 {lab=VC}
N 1400 -120 1400 -80 {lab=VC}
N 1400 -80 1400 -30 {lab=VC}
N 1400 -120 1800 -120 {lab=VC}
N 1360 0 1330 0 {lab=VC}
N 1330 0 1330 -80 {lab=VC}
N 1330 -80 1400 -80 {lab=VC}
N 1400 0 1470 0 {lab=VSS}
N 1400 30 1400 50 {lab=VP}
N 1400 50 1400 70 {lab=VP}
N 1400 100 1470 100 {lab=VSS}
N 1400 130 1400 150 {lab=MV1m}
N 1400 150 1400 170 {lab=MV1m}
N 1400 200 1400 230 {lab=VSS}
N 1400 230 1400 320 {lab=VSS}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 320 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 -200 0 1 {name=p3 lab=IREF}
C {ipin.sym} 0 400 0 0 {name=p4 lab=VREF}
C {opin.sym} 1800 60 0 0 {name=p5 lab=VG}
C {opin.sym} 1800 -120 0 0 {name=p6 lab=VC}
C {opin.sym} 1800 100 0 0 {name=p7 lab=VD}
C {opin.sym} 1800 140 0 0 {name=p8 lab=IBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MF w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 200 0 1 {name=MSa w=6u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 100 0 1 {name=MSb w=6u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 160 -110 0 0 {name=RZ w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MCZ w=400u l=10u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 1 {name=MB1a w=3u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 100 0 1 {name=MB1b w=3u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -200 0 1 {name=MP1 w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -200 0 0 {name=MP2 w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 0 {name=MV2 w=6u l=8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 200 0 0 {name=MV1a w=4u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=MV1b w=4u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MB2a w=3u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=MB2b w=3u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -200 0 0 {name=MP3 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 590 -200 0 1 {name=l1 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 450 100 0 0 {name=l2 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 870 100 0 1 {name=l3 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1030 100 0 0 {name=l4 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1470 0 0 1 {name=l5 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1470 100 0 1 {name=l6 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1250 150 0 0 {name=l7 lab=VG}
C {lab_wire.sym} 190 0 0 0 {name=l8 lab=CZ}
C {lab_wire.sym} 520 -100 0 1 {name=l9 lab=VG}
C {lab_wire.sym} 520 150 0 1 {name=l10 lab=MSm}
C {lab_wire.sym} 800 -140 0 1 {name=l11 lab=IBP}
C {lab_wire.sym} 800 150 0 0 {name=l12 lab=MB2m}
C {lab_wire.sym} 1100 -140 0 1 {name=l13 lab=VD}
C {lab_wire.sym} 1100 150 0 1 {name=l14 lab=MB1m}
C {lab_wire.sym} 1400 50 0 0 {name=l15 lab=VP}
C {lab_wire.sym} 1400 150 0 0 {name=l16 lab=MV1m}
