v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirtrim ota: two-stage Miller, PMOS input} 0 -440 0 0 0.5 0.5 {}
T {1 uA tail, one IBP finger} 460 -200 0 0 0.2 0.2 {}
T {130 um2 for flicker} 310 -75 0 0 0.2 0.2 {}
T {130 um2 for flicker} 590 -75 0 1 0.2 0.2 {}
T {137 kOhm, zero below the crossover} 830 85 0 0 0.2 0.2 {}
T {Miller capacitor, about 1.35 pF} 815 0 0 0 0.2 0.2 {}
T {24 uA, sources 8 uA at full scale} 1110 -75 0 0 0.2 0.2 {}
T {mirror diode, four 10/7.5 in series} 290 300 0 1 0.2 0.2 {}
T {mirror output, 300 um2 for flicker} 610 300 0 0 0.2 0.2 {}
T {24/3, holds Y above the mirror's knee} 1110 285 0 0 0.2 0.2 {}
N 0 -320 450 -320 {lab=VDD}
N 450 -320 1100 -320 {lab=VDD}
N 0 460 300 460 {lab=VSS}
N 300 460 600 460 {lab=VSS}
N 600 460 1100 460 {lab=VSS}
N 0 -240 410 -240 {lab=IBP}
N 450 -270 450 -320 {lab=VDD}
N 450 -240 450 -270 {lab=VDD}
N 450 -210 450 -170 {lab=TAIL}
N 300 -170 450 -170 {lab=TAIL}
N 450 -170 600 -170 {lab=TAIL}
N 300 -170 300 -150 {lab=TAIL}
N 600 -170 600 -150 {lab=TAIL}
N 0 -120 260 -120 {lab=INN}
N 300 -120 370 -120 {lab=VDD}
N 600 -120 530 -120 {lab=VDD}
N 640 -120 690 -120 {lab=INP}
N 300 -90 300 170 {lab=Z}
N 380 170 300 170 {lab=Z}
N 600 -90 600 120 {lab=Y}
N 600 120 800 120 {lab=Y}
N 800 120 980 120 {lab=Y}
N 980 120 980 240 {lab=Y}
N 980 240 1060 240 {lab=Y}
N 800 120 800 100 {lab=Y}
N 800 40 800 20 {lab=NZ}
N 800 20 800 0 {lab=NZ}
N 800 -60 1100 -60 {lab=OUT}
N 1100 -150 1100 -320 {lab=VDD}
N 1100 -120 1100 -150 {lab=VDD}
N 1060 -120 1020 -120 {lab=IBP}
N 1100 -90 1100 -60 {lab=OUT}
N 1100 -60 1100 100 {lab=OUT}
N 1100 100 1100 210 {lab=OUT}
N 1100 100 1200 100 {lab=OUT}
N 1100 240 1100 270 {lab=VSS}
N 1100 270 1100 460 {lab=VSS}
N 600 120 600 170 {lab=Y}
N 380 170 300 170 {lab=Z}
N 380 170 380 410 {lab=Z}
N 300 440 300 460 {lab=VSS}
N 600 440 600 460 {lab=VSS}
N 340 200 380 200 {lab=Z}
N 380 200 560 200 {lab=Z}
N 300 200 260 200 {lab=VSS}
N 600 200 640 200 {lab=VSS}
N 300 230 300 240 {lab=M3m}
N 600 230 600 240 {lab=M4m}
N 340 270 380 270 {lab=Z}
N 380 270 560 270 {lab=Z}
N 300 270 260 270 {lab=VSS}
N 600 270 640 270 {lab=VSS}
N 300 300 300 310 {lab=M3m2}
N 600 300 600 310 {lab=M4m2}
N 340 340 380 340 {lab=Z}
N 380 340 560 340 {lab=Z}
N 300 340 260 340 {lab=VSS}
N 600 340 640 340 {lab=VSS}
N 300 370 300 380 {lab=M3m3}
N 600 370 600 380 {lab=M4m3}
N 340 410 380 410 {lab=Z}
N 380 410 560 410 {lab=Z}
N 300 410 260 410 {lab=VSS}
N 600 410 640 410 {lab=VSS}
C {iopin.sym} 0 -320 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 460 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -40 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 -120 0 0 {name=p4 lab=INN}
C {opin.sym} 1200 100 0 0 {name=p5 lab=OUT}
C {ipin.sym} 0 -240 0 0 {name=p6 lab=IBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 -240 0 0 {name=MT w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -120 0 1 {name=M1 w=26u l=5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -120 0 0 {name=M2 w=26u l=5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 1 {name=M3d w=10u l=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=M4d w=10u l=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 270 0 1 {name=M3c w=10u l=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 270 0 0 {name=M4c w=10u l=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 340 0 1 {name=M3b w=10u l=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 340 0 0 {name=M4b w=10u l=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 410 0 1 {name=M3a w=10u l=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 410 0 0 {name=M4a w=10u l=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 240 0 0 {name=M6 w=24u l=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -120 0 0 {name=M7 w=144u l=3u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 800 70 2 0 {name=RZ w=0.5u l=270u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 800 -30 0 0 {name=CC model=cap_cmim w=30u l=30u m=1 spiceprefix=X text_size_5=0}
C {lab_pin.sym} 370 -120 0 1 {name=l1 lab=VDD text_size_0=0.2}
C {lab_pin.sym} 530 -120 0 0 {name=l2 lab=VDD text_size_0=0.2}
C {lab_pin.sym} 690 -120 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 1020 -120 0 0 {name=l4 lab=IBP}
C {lab_wire.sym} 450 -170 0 0 {name=l5 lab=TAIL}
C {lab_wire.sym} 300 170 0 0 {name=l6 lab=Z}
C {lab_wire.sym} 600 120 0 1 {name=l7 lab=Y}
C {lab_wire.sym} 800 20 0 0 {name=l8 lab=NZ}

C {lab_wire.sym} 300 235 0 0 {name=l20 lab=M3m}
C {lab_wire.sym} 600 235 0 1 {name=l30 lab=M4m}
C {lab_pin.sym} 260 200 0 0 {name=l40 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 640 200 0 1 {name=l50 lab=VSS text_size_0=0.2}
C {lab_wire.sym} 300 305 0 0 {name=l21 lab=M3m2}
C {lab_wire.sym} 600 305 0 1 {name=l31 lab=M4m2}
C {lab_pin.sym} 260 270 0 0 {name=l41 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 640 270 0 1 {name=l51 lab=VSS text_size_0=0.2}
C {lab_wire.sym} 300 375 0 0 {name=l22 lab=M3m3}
C {lab_wire.sym} 600 375 0 1 {name=l32 lab=M4m3}
C {lab_pin.sym} 260 340 0 0 {name=l42 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 640 340 0 1 {name=l52 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 260 410 0 0 {name=l43 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 640 410 0 1 {name=l53 lab=VSS text_size_0=0.2}
