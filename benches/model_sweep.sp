* kirtrim model comparison sweep, all 256 codes

* The bench script adds the DUT, the transistor level or the model, as xdut.
vdd vdd 0 {vdd}
.include $ROOT/benches/reference_current.spice
xiref vdd iref iref_level reference_current
viref_level iref_level 0 1
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* code bits through the source impedance
.include $ROOT/benches/codes.spice
cload out 0 {cload}

.control
set numdgt=12
echo "kirtrim model sweep" > sweep.txt

* step every code
let code = 0
while code < 256
  alter vcode dc = $&code
  echo "kirtrim step: code $&code"
  op
  let vout = v(out)
  print code vout >> sweep.txt
  let code = code + 1
end
.endc
.end
