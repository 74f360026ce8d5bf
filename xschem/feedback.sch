v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirtrim feedback: 64 kOhm rhigh with Cf} 0 -200 0 0 0.5 0.5 {}
T {half of 64.0 kOhm, 2 um wide for flicker} 215 30 0 0 0.2 0.2 {}
T {second half} 215 130 0 0 0.2 0.2 {}
T {Cf, about 0.22 pF} 575 80 0 0 0.2 0.2 {}
T {body of R1 and R2} 20 230 0 0 0.2 0.2 {}
N 0 -60 200 -60 {lab=OUT}
N 200 -60 560 -60 {lab=OUT}
N 200 -60 200 -30 {lab=OUT}
N 560 -60 560 20 {lab=OUT}
N 200 30 200 50 {lab=MID}
N 200 50 200 70 {lab=MID}
N 200 130 200 160 {lab=SUM}
N 200 160 560 160 {lab=SUM}
N 560 80 560 160 {lab=SUM}
N 560 160 760 160 {lab=SUM}
C {iopin.sym} 0 -60 0 1 {name=p1 lab=OUT}
C {iopin.sym} 760 160 0 0 {name=p2 lab=SUM}
C {iopin.sym} 0 240 0 1 {name=p3 lab=VSS}
C {lab_wire.sym} 200 50 0 0 {name=l1 lab=MID}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=R1 w=2u l=45.05u model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 200 100 0 0 {name=R2 w=2u l=45.05u model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 560 50 0 0 {name=CF model=cap_cmim w=12u l=12u m=1 spiceprefix=X text_size_5=0}
