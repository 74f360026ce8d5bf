v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirtrim bias: VG loop with a level-shifted follower, VC, VD and IBP} 0 -440 0 0 0.5 0.5 {}
T {VG loop compensation} 180 -380 0 0 0.3 0.3 {}
T {level shift and follower} 860 -380 0 0 0.3 0.3 {}
T {VG load} 1060 380 0 0 0.3 0.3 {}
T {IBP line} 1380 -380 0 0 0.3 0.3 {}
T {VD line and VC generator} 1640 -380 0 0 0.3 0.3 {}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 340 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 -200 0 1 {name=p3 lab=IREF}
C {opin.sym} 2300 -60 0 0 {name=p5 lab=VG}
C {opin.sym} 2300 -150 0 0 {name=p6 lab=VC}
C {opin.sym} 2300 -120 0 0 {name=p7 lab=VD}
C {opin.sym} 2300 -90 0 0 {name=p8 lab=IBP}
N 0 340 160 340 {lab=VSS}
N 160 340 920 340 {lab=VSS}
N 920 340 1000 340 {lab=VSS}
N 1000 340 1120 340 {lab=VSS}
N 1120 340 1420 340 {lab=VSS}
N 1420 340 1680 340 {lab=VSS}
N 1680 340 1820 340 {lab=VSS}
N 1820 340 2300 340 {lab=VSS}
N 0 -300 920 -300 {lab=VDD}
N 920 -300 1000 -300 {lab=VDD}
N 1000 -300 1120 -300 {lab=VDD}
N 1120 -300 1420 -300 {lab=VDD}
N 1420 -300 1680 -300 {lab=VDD}
N 1680 -300 1820 -300 {lab=VDD}
N 1820 -300 2300 -300 {lab=VDD}
N 0 -200 160 -200 {lab=IREF}
N 160 -200 860 -200 {lab=IREF}
C {sg13g2_pr/rppd.sym} 160 -110 0 0 {name=RZ w=0.5u l=8.5u model=rppd body=VSS spiceprefix=X b=15 m=1}
N 160 -200 160 -140 {lab=IREF}
T {75 kOhm in 16 folded segments, zero below the loop crossing} 180 -120 0 0 0.2 0.2 {}
N 160 -80 160 0 {lab=CZ}
N 160 0 160 80 {lab=CZ}
N 160 80 160 160 {lab=CZ}
N 160 160 160 240 {lab=CZ}
C {sg13g2_pr/sg13_svaricap.sym} 230 40 1 0 {name=CZ1 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {sg13g2_pr/sg13_svaricap.sym} 330 40 1 0 {name=CZ2 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {sg13g2_pr/sg13_svaricap.sym} 430 40 1 0 {name=CZ3 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {sg13g2_pr/sg13_svaricap.sym} 530 40 1 0 {name=CZ4 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
N 160 0 230 0 {lab=CZ}
N 230 0 330 0 {lab=CZ}
N 330 0 430 0 {lab=CZ}
N 430 0 530 0 {lab=CZ}
N 160 80 230 80 {lab=CZ}
N 230 80 330 80 {lab=CZ}
N 330 80 430 80 {lab=CZ}
N 430 80 530 80 {lab=CZ}
C {lab_pin.sym} 200 40 0 0 {name=l1 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 260 40 0 1 {name=l2 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 300 40 0 0 {name=l3 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 360 40 0 1 {name=l4 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 400 40 0 0 {name=l5 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 460 40 0 1 {name=l6 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 500 40 0 0 {name=l7 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 560 40 0 1 {name=l8 lab=VSS text_size_0=0.2}
C {sg13g2_pr/sg13_svaricap.sym} 230 200 1 0 {name=CZ5 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {sg13g2_pr/sg13_svaricap.sym} 330 200 1 0 {name=CZ6 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {sg13g2_pr/sg13_svaricap.sym} 430 200 1 0 {name=CZ7 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {sg13g2_pr/sg13_svaricap.sym} 530 200 1 0 {name=CZ8 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
N 160 160 230 160 {lab=CZ}
N 230 160 330 160 {lab=CZ}
N 330 160 430 160 {lab=CZ}
N 430 160 530 160 {lab=CZ}
N 160 240 230 240 {lab=CZ}
N 230 240 330 240 {lab=CZ}
N 330 240 430 240 {lab=CZ}
N 430 240 530 240 {lab=CZ}
C {lab_pin.sym} 200 200 0 0 {name=l9 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 260 200 0 1 {name=l10 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 300 200 0 0 {name=l11 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 360 200 0 1 {name=l12 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 400 200 0 0 {name=l13 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 460 200 0 1 {name=l14 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 500 200 0 0 {name=l15 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 560 200 0 1 {name=l16 lab=VSS text_size_0=0.2}
T {eight hv varactors in accumulation, 6.2 pF, thick oxide so no gate current leaves IREF} 180 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -130 0 0 {name=MPF w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 -200 860 -130 {lab=IREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=MST w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -250 0 1 {name=l48 lab=VSS text_size_0=0.2}
N 920 -280 920 -300 {lab=VDD}
N 920 -220 920 -160 {lab=P}
N 880 -250 860 -250 {lab=IREF}
N 860 -250 860 -200 {lab=IREF}
T {start-up, on only while the pin sits near VDD with the loop off} 640 -330 0 0 0.2 0.2 {}
N 860 -130 880 -130 {lab=IREF}
N 920 -100 920 340 {lab=VSS}
C {lab_pin.sym} 920 -130 0 1 {name=l17 lab=P text_size_0=0.2}
N 920 -160 950 -160 {lab=P}
N 950 -160 1000 -160 {lab=P}
T {own well on P, so VDD has no body effect on it} 640 -100 0 0 0.2 0.2 {}
T {narrow, so the IREF pin sits near SUM as the branch drains do} 640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -240 0 0 {name=MPB w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -240 0 0 {name=l46 lab=VD text_size_0=0.2}
C {lab_pin.sym} 1000 -240 0 1 {name=l47 lab=VDD text_size_0=0.2}
N 1000 -270 1000 -300 {lab=VDD}
N 1000 -210 1000 -160 {lab=P}
T {copy of MP1, about 0.9 uA that VDD does not move} 1010 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MF w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 -160 1060 -160 {lab=P}
N 1060 -160 1060 -200 {lab=P}
N 1060 -200 1080 -200 {lab=P}
N 1120 -230 1120 -300 {lab=VDD}
C {lab_pin.sym} 1120 -200 0 1 {name=l18 lab=VSS text_size_0=0.2}
N 1120 -170 1120 -60 {lab=VG}
T {long follower, its Vgs lifts P so that the IREF pin clears the replica cascode} 1130 -180 0 0 0.2 0.2 {}
N 1060 -60 1120 -60 {lab=VG}
N 1120 -60 1380 -60 {lab=VG}
N 1380 -60 1640 -60 {lab=VG}
N 1620 -10 1860 -10 {lab=VG}
N 1860 -60 1940 -60 {lab=VG}
N 1940 -60 2300 -60 {lab=VG}
N 1120 -60 1120 0 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 270 0 0 {name=MSa w=9.6u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l19 lab=VSS text_size_0=0.2}
N 1060 270 1080 270 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 190 0 0 {name=MSb w=9.6u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l20 lab=VSS text_size_0=0.2}
N 1060 190 1080 190 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 110 0 0 {name=MSc w=9.6u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 110 0 1 {name=l21 lab=VSS text_size_0=0.2}
N 1060 110 1080 110 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 30 0 0 {name=MSd w=9.6u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l22 lab=VSS text_size_0=0.2}
N 1060 30 1080 30 {lab=VG}
N 1120 220 1120 240 {lab=MSm1}
N 1120 140 1120 160 {lab=MSm2}
N 1120 60 1120 80 {lab=MSm3}
N 1120 300 1120 340 {lab=VSS}
N 1060 -60 1060 30 {lab=VG}
N 1060 30 1060 110 {lab=VG}
N 1060 110 1060 190 {lab=VG}
N 1060 190 1060 270 {lab=VG}
T {diode load, about 4 uA through the follower} 1140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 270 0 0 {name=MB2a w=2.9u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l23 lab=VSS text_size_0=0.2}
N 1360 270 1380 270 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 190 0 0 {name=MB2b w=2.9u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l24 lab=VSS text_size_0=0.2}
N 1360 190 1380 190 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 110 0 0 {name=MB2c w=2.9u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l25 lab=VSS text_size_0=0.2}
N 1360 110 1380 110 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 30 0 0 {name=MB2d w=2.9u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l26 lab=VSS text_size_0=0.2}
N 1360 30 1380 30 {lab=VG}
N 1420 220 1420 240 {lab=MB2m1}
N 1420 140 1420 160 {lab=MB2m2}
N 1420 60 1420 80 {lab=MB2m3}
N 1420 300 1420 340 {lab=VSS}
N 1360 -60 1360 30 {lab=VG}
N 1360 30 1360 110 {lab=VG}
N 1360 110 1360 190 {lab=VG}
N 1360 190 1360 270 {lab=VG}
T {sections of the unit's length, 1 uA} 1440 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 270 0 0 {name=MB1a w=2.6u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 270 0 1 {name=l27 lab=VSS text_size_0=0.2}
N 1620 270 1640 270 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 190 0 0 {name=MB1b w=2.6u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 190 0 1 {name=l28 lab=VSS text_size_0=0.2}
N 1620 190 1640 190 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 110 0 0 {name=MB1c w=2.6u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 110 0 1 {name=l29 lab=VSS text_size_0=0.2}
N 1620 110 1640 110 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 30 0 0 {name=MB1d w=2.6u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 30 0 1 {name=l30 lab=VSS text_size_0=0.2}
N 1620 30 1640 30 {lab=VG}
N 1680 220 1680 240 {lab=MB1m1}
N 1680 140 1680 160 {lab=MB1m2}
N 1680 60 1680 80 {lab=MB1m3}
N 1680 300 1680 340 {lab=VSS}
N 1620 -60 1620 30 {lab=VG}
N 1620 30 1620 110 {lab=VG}
N 1620 110 1620 190 {lab=VG}
N 1620 190 1620 270 {lab=VG}
T {sections of the unit's length, 1 uA} 1700 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 270 0 0 {name=MV1a w=3.3u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l31 lab=VSS text_size_0=0.2}
N 1860 270 1880 270 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 190 0 0 {name=MV1b w=3.3u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 190 0 1 {name=l32 lab=VSS text_size_0=0.2}
N 1860 190 1880 190 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 110 0 0 {name=MV1c w=3.3u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 110 0 1 {name=l33 lab=VSS text_size_0=0.2}
N 1860 110 1880 110 {lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 30 0 0 {name=MV1d w=3.3u l=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l34 lab=VSS text_size_0=0.2}
N 1860 30 1880 30 {lab=VG}
N 1920 220 1920 240 {lab=MV1m1}
N 1920 140 1920 160 {lab=MV1m2}
N 1920 60 1920 80 {lab=MV1m3}
N 1920 300 1920 340 {lab=VSS}
N 1860 -60 1860 30 {lab=VG}
N 1860 30 1860 110 {lab=VG}
N 1860 110 1860 190 {lab=VG}
N 1860 190 1860 270 {lab=VG}
T {unit slice, P below the ladder's pinch-off} 1940 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MP3 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -230 1420 -300 {lab=VDD}
C {lab_pin.sym} 1420 -200 0 1 {name=l35 lab=VDD text_size_0=0.2}
N 1420 -170 1420 -90 {lab=IBP}
N 1380 -200 1380 -140 {lab=IBP}
N 1380 -140 1420 -140 {lab=IBP}
N 1420 -90 1420 0 {lab=IBP}
N 1420 -90 1520 -90 {lab=IBP}
C {lab_pin.sym} 1520 -90 0 1 {name=l36 lab=IBP text_size_0=0.2}
T {1 uA diode, IBP line} 1430 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 1 {name=MP1 w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 -230 1680 -300 {lab=VDD}
C {lab_pin.sym} 1680 -200 0 0 {name=l37 lab=VDD text_size_0=0.2}
N 1680 -170 1680 -120 {lab=VD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -90 0 0 {name=MB1K w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -90 0 1 {name=l49 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1640 -90 0 0 {name=l50 lab=P text_size_0=0.2}
N 1680 -60 1680 0 {lab=VDM}
C {lab_wire.sym} 1680 -40 0 1 {name=w3 lab=VDM}
T {cascode on P, holds the stack's drain while VD follows VDD} 1700 -40 0 0 0.2 0.2 {}
N 1680 -120 1740 -120 {lab=VD}
N 1740 -120 1740 -200 {lab=VD}
N 1720 -200 1740 -200 {lab=VD}
N 1740 -200 1780 -200 {lab=VD}
C {lab_pin.sym} 1680 -120 0 0 {name=l38 lab=VD text_size_0=0.2}
T {1 uA diode, VD line} 1560 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MP2 w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 -230 1820 -300 {lab=VDD}
C {lab_pin.sym} 1820 -200 0 1 {name=l39 lab=VDD text_size_0=0.2}
T {1 uA into the VC stack} 1830 -250 0 0 0.2 0.2 {}
N 1820 -170 1820 -150 {lab=VC}
N 1820 -150 1920 -150 {lab=VC}
N 1920 -150 1920 -130 {lab=VC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=MV2 w=6u l=8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1880 -150 1880 -100 {lab=VC}
N 1820 -150 1880 -150 {lab=VC}
C {lab_pin.sym} 1920 -100 0 1 {name=l40 lab=VSS text_size_0=0.2}
N 1920 -70 1920 0 {lab=VP}
C {lab_pin.sym} 1920 -40 0 1 {name=l41 lab=VP text_size_0=0.2}
N 1920 -150 2000 -150 {lab=VC}
C {lab_pin.sym} 2000 -150 0 1 {name=l42 lab=VC text_size_0=0.2}
T {six cascode fingers at 5.3 times the branch density, X below the ladder's knee} 1940 -110 0 0 0.2 0.2 {}
N 2240 -150 2300 -150 {lab=VC}
C {lab_pin.sym} 2240 -150 0 0 {name=l43 lab=VC text_size_0=0.2}
N 2240 -120 2300 -120 {lab=VD}
C {lab_pin.sym} 2240 -120 0 0 {name=l44 lab=VD text_size_0=0.2}
N 2240 -90 2300 -90 {lab=IBP}
C {lab_pin.sym} 2240 -90 0 0 {name=l45 lab=IBP text_size_0=0.2}
C {lab_wire.sym} 160 -40 0 1 {name=w1 lab=CZ}
C {lab_wire.sym} 980 -160 0 0 {name=w2 lab=P}
