* kirtrim linearity, all 256 codes

* supplies and sources
vdd vdd 0 {vdd}
.include $ROOT/benches/reference_current.spice
xiref vdd iref iref_level reference_current
viref_level iref_level 0 1
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* code bits through the source impedance
.include $ROOT/benches/codes.spice

xdut vdd 0 iref vref d7 d6 d5 d4 d3 d2 d1 d0 out kirtrim
cload out 0 {cload}

* feedback resistor forced by IREF, for the gain error
.include $ROOT/build/netlist/feedback.spice
xfbcopy rfout rfsum 0 feedback
irf 0 rfout {iref}
vrfsum rfsum 0 {vref}

.include $ROOT/benches/guesses.spice

.control
set numdgt=12

echo "kirtrim linearity sweep" > linearity.txt

* step every code
let code = 0
while code < 256
  alter vcode dc = $&code
  echo "kirtrim step: code $&code"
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
  let vhead = v(vdd) - v(iref)
  print code vout vsum vdump vrfb vxr vxt vx7 vx6 vx5 vx4 vx3 vx2 vx1 vx0 vhead >> linearity.txt
  let code = code + 1
end

.endc
.end
