v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirtrim bias: VG follower, VC, VD and IBP} 0 -420 0 0 0.5 0.5 {}
T {VG loop compensation} 200 -350 0 0 0.3 0.3 {}
T {VG follower and its load} 600 -350 0 0 0.3 0.3 {}
T {IBP line} 940 -350 0 0 0.3 0.3 {}
T {VC generator and VD line} 1240 -350 0 0 0.3 0.3 {}
T {follower, IREF pin one Vgs above VG} 730 -150 0 0 0.2 0.2 {}
T {VG load, about 2 uA} 689 245 0 1 0.2 0.2 {}
T {second half of the VG load} 689 145 0 1 0.2 0.2 {}
T {41 kOhm, zero near the VG pole} 175 -70 0 0 0.2 0.2 {}
T {3/4 of MV1, sets 1 uA} 1269 245 0 1 0.2 0.2 {}
T {second half} 1269 145 0 1 0.2 0.2 {}
T {1 uA diode, VD line} 1269 -150 0 1 0.2 0.2 {}
T {1 uA into the VC stack} 1610 -150 0 0 0.2 0.2 {}
T {six cascode fingers at 5.3 times the density, X below the knee where the division error is least} 1610 45 0 0 0.2 0.2 {}
T {unit slice, P below its pinch-off} 1610 245 0 0 0.2 0.2 {}
T {second half} 1610 145 0 0 0.2 0.2 {}
T {1 uA from VG} 1010 245 0 0 0.2 0.2 {}
T {second half} 1010 145 0 0 0.2 0.2 {}
T {1 uA diode, IBP line} 1010 -150 0 0 0.2 0.2 {}
T {no connection inside} 20 390 0 0 0.2 0.2 {}
T {eight MIM caps of 70 um, 58.8 pF, which draw no gate current from IREF} 170 215 0 0 0.2 0.2 {}
N 0 -300 700 -300 {lab=VDD}
N 700 -300 980 -300 {lab=VDD}
N 980 -300 1280 -300 {lab=VDD}
N 1280 -300 1580 -300 {lab=VDD}
N 0 320 260 320 {lab=VSS}
N 700 320 980 320 {lab=VSS}
N 980 320 1280 320 {lab=VSS}
N 1280 320 1580 320 {lab=VSS}
N 0 -200 160 -200 {lab=IREF}
N 160 -200 660 -200 {lab=IREF}
N 160 -200 160 -140 {lab=IREF}
N 160 -80 160 0 {lab=CZ}
N 700 -230 700 -300 {lab=VDD}
N 700 -200 770 -200 {lab=VSS}
N 700 -170 700 -100 {lab=VG}
N 700 -100 700 70 {lab=VG}
N 700 -100 780 -100 {lab=VG}
N 780 -100 880 -100 {lab=VG}
N 780 -100 780 100 {lab=VG}
N 780 100 740 100 {lab=VG}
N 780 100 780 200 {lab=VG}
N 780 200 740 200 {lab=VG}
N 700 100 450 100 {lab=VSS}
N 700 130 700 150 {lab=MSm}
N 700 150 700 170 {lab=MSm}
N 700 200 700 230 {lab=VSS}
N 700 230 700 320 {lab=VSS}
N 980 -230 980 -300 {lab=VDD}
N 980 -200 980 -230 {lab=VDD}
N 940 -200 940 -140 {lab=IBP}
N 940 -140 980 -140 {lab=IBP}
N 980 -170 980 -140 {lab=IBP}
N 980 -140 980 70 {lab=IBP}
N 880 -100 880 100 {lab=VG}
N 880 100 940 100 {lab=VG}
N 880 100 880 200 {lab=VG}
N 880 200 940 200 {lab=VG}
N 980 100 1050 100 {lab=VSS}
N 980 130 980 150 {lab=MB2m}
N 980 150 980 170 {lab=MB2m}
N 980 200 980 230 {lab=VSS}
N 980 230 980 320 {lab=VSS}
N 1280 -230 1280 -300 {lab=VDD}
N 1280 -200 1280 -230 {lab=VDD}
N 1320 -200 1380 -200 {lab=VD}
N 1380 -200 1540 -200 {lab=VD}
N 1380 -200 1380 -140 {lab=VD}
N 1380 -140 1280 -140 {lab=VD}
N 1280 -170 1280 -140 {lab=VD}
N 1280 -140 1280 70 {lab=VD}
N 1280 100 1210 100 {lab=VSS}
N 1280 130 1280 150 {lab=MB1m}
N 1280 150 1280 170 {lab=MB1m}
N 1280 200 1280 230 {lab=VSS}
N 1280 230 1280 320 {lab=VSS}
N 1320 100 1430 100 {lab=VG}
N 1430 100 1540 100 {lab=VG}
N 1320 200 1430 200 {lab=VG}
N 1430 200 1540 200 {lab=VG}
N 1430 100 1430 150 {lab=VG}
N 1430 150 1430 200 {lab=VG}
N 1580 -230 1580 -300 {lab=VDD}
N 1580 -200 1580 -230 {lab=VDD}
N 1580 -170 1580 -120 {lab=VC}
N 1580 -120 1580 -80 {lab=VC}
N 1580 -80 1580 -30 {lab=VC}
N 1580 -120 1980 -120 {lab=VC}
N 1540 0 1510 0 {lab=VC}
N 1510 0 1510 -80 {lab=VC}
N 1510 -80 1580 -80 {lab=VC}
N 1580 0 1650 0 {lab=VSS}
N 1580 30 1580 50 {lab=VP}
N 1580 50 1580 70 {lab=VP}
N 1580 100 1650 100 {lab=VSS}
N 1580 130 1580 150 {lab=MV1m}
N 1580 150 1580 170 {lab=MV1m}
N 1580 200 1580 230 {lab=VSS}
N 1580 230 1580 320 {lab=VSS}
N 260 320 560 320 {lab=VSS}
N 560 320 700 320 {lab=VSS}
N 160 0 190 0 {lab=CZ}
N 190 0 280 0 {lab=CZ}
N 280 0 370 0 {lab=CZ}
N 370 0 460 0 {lab=CZ}
N 160 120 190 120 {lab=CZ}
N 190 120 280 120 {lab=CZ}
N 280 120 370 120 {lab=CZ}
N 370 120 460 120 {lab=CZ}
N 190 60 280 60 {lab=VSS}
N 280 60 370 60 {lab=VSS}
N 370 60 460 60 {lab=VSS}
N 460 60 560 60 {lab=VSS}
N 190 180 280 180 {lab=VSS}
N 280 180 370 180 {lab=VSS}
N 370 180 460 180 {lab=VSS}
N 460 180 560 180 {lab=VSS}
N 160 0 160 120 {lab=CZ}
N 560 60 560 180 {lab=VSS}
N 560 180 560 320 {lab=VSS}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 320 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 -200 0 1 {name=p3 lab=IREF}
C {ipin.sym} 0 400 0 0 {name=p4 lab=VREF}
C {opin.sym} 1980 60 0 0 {name=p5 lab=VG}
C {opin.sym} 1980 -120 0 0 {name=p6 lab=VC}
C {opin.sym} 1980 100 0 0 {name=p7 lab=VD}
C {opin.sym} 1980 140 0 0 {name=p8 lab=IBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -200 0 0 {name=MF w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 1 {name=MSa w=6u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 1 {name=MSb w=6u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 160 -110 0 0 {name=RZ w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 1 {name=MB1a w=3u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 1 {name=MB1b w=3u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 1 {name=MP1 w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -200 0 0 {name=MP2 w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MV2 w=6u l=8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MV1a w=4u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 100 0 0 {name=MV1b w=4u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MB2a w=3u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=MB2b w=3u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=MP3 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -200 0 1 {name=l1 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 450 100 0 0 {name=l2 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1050 100 0 1 {name=l3 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1210 100 0 0 {name=l4 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1650 0 0 1 {name=l5 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1650 100 0 1 {name=l6 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1430 150 0 0 {name=l7 lab=VG}
C {lab_wire.sym} 190 0 0 0 {name=l8 lab=CZ}
C {lab_wire.sym} 700 -100 0 1 {name=l9 lab=VG}
C {lab_wire.sym} 700 150 0 1 {name=l10 lab=MSm}
C {lab_wire.sym} 980 -140 0 1 {name=l11 lab=IBP}
C {lab_wire.sym} 980 150 0 0 {name=l12 lab=MB2m}
C {lab_wire.sym} 1280 -140 0 1 {name=l13 lab=VD}
C {lab_wire.sym} 1280 150 0 1 {name=l14 lab=MB1m}
C {lab_wire.sym} 1580 50 0 0 {name=l15 lab=VP}
C {lab_wire.sym} 1580 150 0 0 {name=l16 lab=MV1m}
C {sg13g2_pr/cap_cmim.sym} 190 30 0 0 {name=CZ1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X text_size_5=0}
C {sg13g2_pr/cap_cmim.sym} 280 30 0 0 {name=CZ2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X text_size_5=0}
C {sg13g2_pr/cap_cmim.sym} 370 30 0 0 {name=CZ3 model=cap_cmim w=70u l=70u m=1 spiceprefix=X text_size_5=0}
C {sg13g2_pr/cap_cmim.sym} 460 30 0 0 {name=CZ4 model=cap_cmim w=70u l=70u m=1 spiceprefix=X text_size_5=0}
C {sg13g2_pr/cap_cmim.sym} 190 150 0 0 {name=CZ5 model=cap_cmim w=70u l=70u m=1 spiceprefix=X text_size_5=0}
C {sg13g2_pr/cap_cmim.sym} 280 150 0 0 {name=CZ6 model=cap_cmim w=70u l=70u m=1 spiceprefix=X text_size_5=0}
C {sg13g2_pr/cap_cmim.sym} 370 150 0 0 {name=CZ7 model=cap_cmim w=70u l=70u m=1 spiceprefix=X text_size_5=0}
C {sg13g2_pr/cap_cmim.sym} 460 150 0 0 {name=CZ8 model=cap_cmim w=70u l=70u m=1 spiceprefix=X text_size_5=0}
