* kirtrim drivers alone: the skew between the bits

* All eight bits step together from one source, each through its own 2 kOhm with 0.2 ns edges as
* in every bench, up at 1 ns and down at 6 ns.
vdd vdd 0 {vdd}
vstep dstep 0 pulse(0 {vdd} 1n 0.2n 0.2n 4.8n 20n)
rd7 dstep d7 2k
rd6 dstep d6 2k
rd5 dstep d5 2k
rd4 dstep d4 2k
rd3 dstep d3 2k
rd2 dstep d2 2k
rd1 dstep d1 2k
rd0 dstep d0 2k
xdrivers vdd 0 d7 d6 d5 d4 d3 d2 d1 d0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 drivers

* Each output drives one gate of the core's steering switches, as the core loads it: MS on DP and
* MD on DN, 2.0 um wide for bit 7, 1.0 um for bit 6 and 0.5 um otherwise, L 0.13 um, with their
* channels at VREF as SUM, DUMP and the cascode drains are.
vsw sw 0 {vref}
xms7 sw dp7 sw 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmd7 sw dn7 sw 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xms6 sw dp6 sw 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmd6 sw dn6 sw 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xms5 sw dp5 sw 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmd5 sw dn5 sw 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xms4 sw dp4 sw 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmd4 sw dn4 sw 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xms3 sw dp3 sw 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmd3 sw dn3 sw 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xms2 sw dp2 sw 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmd2 sw dn2 sw 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xms1 sw dp1 sw 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmd1 sw dn1 sw 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xms0 sw dp0 sw 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmd0 sw dn0 sw 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
save v(vdd) v(dstep) v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0)
+ v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
echo "kirtrim step: drivers transient"
tran 2p 11n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata drivers.txt v(vdd) v(dstep) v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0)
+ v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
.endc
.end
