v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirtrim dump follower: holds DUMP at SUM} 0 -440 0 0 0.5 0.5 {}
T {0.5 uA tail, two VD fingers in series, so the 2/8 pair has a low gm} 500 -240 0 0 0.2 0.2 {}
T {input on DUMP} 310 -75 0 0 0.2 0.2 {}
T {input on SUM} 590 -75 0 1 0.2 0.2 {}
T {mirror diode} 290 445 0 1 0.2 0.2 {}
T {long mirror, low offset} 610 445 0 0 0.2 0.2 {}
T {160 kOhm nulling resistor, above 1/gm of MFN} 1160 45 0 1 0.2 0.2 {}
T {Miller capacitor, about 0.3 pF} 1160 145 0 1 0.2 0.2 {}
T {10 uA from the VD line, 2 uA more than the ladder carries} 1410 -185 0 0 0.2 0.2 {}
T {sinks 2 uA to 10 uA, so its gate stays in the swing of FA at every supply} 1410 345 0 0 0.2 0.2 {}
T {no connection inside} 20 360 0 0 0.2 0.2 {}
N 0 -320 450 -320 {lab=VDD}
N 0 480 300 480 {lab=VSS}
N 300 480 600 480 {lab=VSS}
N 0 -240 380 -240 {lab=VD}
N 380 -270 380 -240 {lab=VD}
N 380 -240 380 -200 {lab=VD}
N 380 -270 410 -270 {lab=VD}
N 380 -200 410 -200 {lab=VD}
N 450 -300 450 -320 {lab=VDD}
N 450 -270 450 -300 {lab=VDD}
N 450 -240 450 -230 {lab=FTm}
N 450 -200 490 -200 {lab=VDD}
N 300 -170 450 -170 {lab=FT}
N 450 -170 600 -170 {lab=FT}
N 300 -170 300 -150 {lab=FT}
N 600 -170 600 -150 {lab=FT}
N 260 -120 200 -120 {lab=DUMP}
N 300 -120 370 -120 {lab=VDD}
N 600 -120 530 -120 {lab=VDD}
N 640 -120 690 -120 {lab=SUM}
N 300 -90 300 330 {lab=FB}
N 300 330 300 370 {lab=FB}
N 300 400 300 430 {lab=VSS}
N 300 430 300 480 {lab=VSS}
N 340 400 380 400 {lab=FB}
N 380 400 560 400 {lab=FB}
N 380 400 380 330 {lab=FB}
N 380 330 300 330 {lab=FB}
N 600 400 600 430 {lab=VSS}
N 600 430 600 480 {lab=VSS}
N 600 -90 600 0 {lab=FA}
N 600 0 600 370 {lab=FA}
N 450 -320 1400 -320 {lab=VDD}
N 600 480 1400 480 {lab=VSS}
N 600 0 1040 0 {lab=FA}
N 1040 0 1200 0 {lab=FA}
N 1200 0 1200 30 {lab=FA}
N 1040 0 1040 300 {lab=FA}
N 1040 300 1360 300 {lab=FA}
N 1200 90 1200 130 {lab=FZ}
N 1200 190 1400 190 {lab=DUMP}
N 1400 -150 1400 -320 {lab=VDD}
N 1400 -120 1400 -150 {lab=VDD}
N 1300 -120 1360 -120 {lab=VD}
N 1400 -90 1400 120 {lab=DUMP}
N 1400 120 1400 190 {lab=DUMP}
N 1400 190 1400 270 {lab=DUMP}
N 1400 120 1600 120 {lab=DUMP}
N 1400 300 1470 300 {lab=VSS}
N 1400 330 1400 480 {lab=VSS}
C {iopin.sym} 0 -320 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 480 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 350 0 0 {name=p3 lab=VG}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=VD}
C {ipin.sym} 0 -40 0 0 {name=p5 lab=SUM}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 -270 0 0 {name=MFTa w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 -200 0 0 {name=MFTb w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 490 -200 0 1 {name=l11 lab=VDD text_size_0=0.2}
C {lab_wire.sym} 450 -235 0 0 {name=l12 lab=FTm}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -120 0 1 {name=MFA w=2u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -120 0 0 {name=MFB w=2u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 400 0 0 {name=MFC w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 1 {name=MFD w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -120 0 0 {name=l1 lab=DUMP}
C {lab_pin.sym} 370 -120 0 1 {name=l2 lab=VDD text_size_0=0.2}
C {lab_pin.sym} 530 -120 0 0 {name=l3 lab=VDD text_size_0=0.2}
C {lab_pin.sym} 690 -120 0 1 {name=l4 lab=SUM}
C {lab_wire.sym} 450 -170 0 0 {name=l7 lab=FT}
C {lab_wire.sym} 300 330 0 0 {name=l8 lab=FB}
C {lab_wire.sym} 600 0 0 1 {name=l9 lab=FA}
C {iopin.sym} 1600 120 0 0 {name=p6 lab=DUMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -120 0 0 {name=MFQ w=40u l=4u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 300 0 0 {name=MFN w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1200 60 0 0 {name=RFZ w=0.5u l=50u model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 1200 160 0 0 {name=CFC model=cap_cmim w=14u l=14u m=1 spiceprefix=X text_size_5=0}
C {lab_pin.sym} 1470 300 0 1 {name=l5 lab=VSS text_size_0=0.2}
C {lab_pin.sym} 1300 -120 0 0 {name=l6 lab=VD}
C {lab_wire.sym} 1200 110 0 0 {name=l10 lab=FZ}
