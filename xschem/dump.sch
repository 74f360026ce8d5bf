v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirtrim dump follower: holds DUMP at SUM} 0 -160 0 0 0.5 0.5 {}
T {Written by xschem/generate.py. Change the generator, then run make schematics.} 0 -110 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VG}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VD}
C {ipin.sym} -400 160 0 0 {name=p5 lab=SUM}
C {iopin.sym} -400 200 0 0 {name=p6 lab=DUMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MFT w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 lab=FT}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=VD}
C {lab_pin.sym} 20 170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
T {1 uA tail, mirrors the VD diode} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MFA w=8u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l5 lab=FA}
C {lab_pin.sym} 300 200 0 0 {name=l6 lab=SUM}
C {lab_pin.sym} 340 170 0 0 {name=l7 lab=FT}
C {lab_pin.sym} 340 200 0 0 {name=l8 lab=VDD}
T {input on SUM} 360 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=MFB w=8u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l9 lab=FB}
C {lab_pin.sym} 620 200 0 0 {name=l10 lab=DUMP}
C {lab_pin.sym} 660 170 0 0 {name=l11 lab=FT}
C {lab_pin.sym} 660 200 0 0 {name=l12 lab=VDD}
T {input on DUMP} 680 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MFC w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l13 lab=FA}
C {lab_pin.sym} 940 200 0 0 {name=l14 lab=FB}
C {lab_pin.sym} 980 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l16 lab=VSS}
T {long mirror, low offset} 1000 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MFD w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l17 lab=FB}
C {lab_pin.sym} 1260 200 0 0 {name=l18 lab=FB}
C {lab_pin.sym} 1300 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 200 0 0 {name=l20 lab=VSS}
T {mirror diode} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MFP w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l21 lab=DUMP}
C {lab_pin.sym} 1580 200 0 0 {name=l22 lab=FA}
C {lab_pin.sym} 1620 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1620 200 0 0 {name=l24 lab=VDD}
T {sources up to 9 uA, gate well below FT} 1640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MFSa w=6u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 0 {name=l25 lab=MFSm}
C {lab_pin.sym} 1900 200 0 0 {name=l26 lab=VG}
C {lab_pin.sym} 1940 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1940 200 0 0 {name=l28 lab=VSS}
T {2 uA standing load, keeps MFP's gm at code 255} 1960 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 200 0 0 {name=MFSb w=6u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 170 0 0 {name=l29 lab=DUMP}
C {lab_pin.sym} 2220 200 0 0 {name=l30 lab=VG}
C {lab_pin.sym} 2260 230 0 0 {name=l31 lab=MFSm}
C {lab_pin.sym} 2260 200 0 0 {name=l32 lab=VSS}
T {second half} 2280 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 360 0 0 {name=RFZ w=0.5u l=34u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 330 0 0 {name=l33 lab=FA}
C {lab_pin.sym} 0 390 0 0 {name=l34 lab=FZ}
T {100 kOhm nulling resistor, above 1/gm of MFP} 40 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 360 0 0 {name=CFC model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l35 lab=FZ}
C {lab_pin.sym} 320 390 0 0 {name=l36 lab=DUMP}
T {Miller capacitor, about 2 pF} 360 400 0 0 0.15 0.15 {}
