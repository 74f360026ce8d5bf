* kirtrim linearity, all 256 codes

.include $ROOT/spice/kirtrim.spice

* supplies and sources
vdd vdd 0 {vdd}
iref vdd iref {iref}
riref vdd iref 100meg
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* code bits through the source impedance
vd7 d7s 0 0
vd6 d6s 0 0
vd5 d5s 0 0
vd4 d4s 0 0
vd3 d3s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vd0 d0s 0 0
rd7 d7s d7 2k
rd6 d6s d6 2k
rd5 d5s d5 2k
rd4 d4s d4 2k
rd3 d3s d3 2k
rd2 d2s d2 2k
rd1 d1s d1 2k
rd0 d0s d0 2k

xdut vdd 0 iref vref d7 d6 d5 d4 d3 d2 d1 d0 out kirtrim
cload out 0 {cload}

* feedback resistor forced by IREF, for the gain error
xfbcopy rfout rfsum 0 feedback
irf 0 rfout {iref}
vrfsum rfsum 0 {vref}

.control
set numdgt=12
let supply = @vdd[dc]
echo "kirtrim linearity sweep" > linearity.txt

* step every code
let code = 0
while code < 256
  let level = supply * (floor(code / 128) - 2 * floor(code / 256))
  alter vd7 dc = $&level
  let level = supply * (floor(code / 64) - 2 * floor(code / 128))
  alter vd6 dc = $&level
  let level = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vd5 dc = $&level
  let level = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vd4 dc = $&level
  let level = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vd3 dc = $&level
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vd2 dc = $&level
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vd1 dc = $&level
  let level = supply * (code - 2 * floor(code / 2))
  alter vd0 dc = $&level
  op
  let vout = v(out)
  let vsum = v(xdut.sum)
  let vdump = v(xdut.dump)
  let vrfb = v(rfout) - v(rfsum)
  let vxr = v(xdut.xreplica.xr)
  let vxt = v(xdut.xcore.xt)
  let vx7 = v(xdut.xcore.x7)
  let vx6 = v(xdut.xcore.x6)
  let vx5 = v(xdut.xcore.x5)
  let vx4 = v(xdut.xcore.x4)
  let vx3 = v(xdut.xcore.x3)
  let vx2 = v(xdut.xcore.x2)
  let vx1 = v(xdut.xcore.x1)
  let vx0 = v(xdut.xcore.x0)
  print code vout vsum vdump vrfb vxr vxt vx7 vx6 vx5 vx4 vx3 vx2 vx1 vx0 >> linearity.txt
  let code = code + 1
end

* ladder gate current at code 255, for the gate-leakage budget of each branch
let gate = 0
let gate = gate + @n.xdut.xcore.xml7saa.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml7sab.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml7sba.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml7sbb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml7ra.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml7rb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml6saa.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml6sab.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml6sba.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml6sbb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml6ra.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml6rb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml5saa.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml5sab.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml5sba.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml5sbb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml5ra.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml5rb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml4saa.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml4sab.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml4sba.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml4sbb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml4ra.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml4rb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml3saa.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml3sab.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml3sba.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml3sbb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml3ra.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml3rb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml2saa.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml2sab.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml2sba.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml2sbb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml2ra.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml2rb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml1saa.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml1sab.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml1sba.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml1sbb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml1ra.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml1rb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml0saa.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml0sab.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml0sba.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xml0sbb.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xmltaa.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xmltab.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xmltba.nsg13_lv_nmos[ige]
let gate = gate + @n.xdut.xcore.xmltbb.nsg13_lv_nmos[ige]
let gate_na_per_branch = gate / 9 * 1e9
print gate_na_per_branch
.endc
.end
