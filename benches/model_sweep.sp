* kirtrim model comparison sweep, all 256 codes

* The bench script adds the DUT, the transistor level or the model, as xdut.
vdd vdd 0 {vdd}
.include $ROOT/benches/reference_current.spice
xiref vdd iref iref_level reference_current
viref_level iref_level 0 1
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
cload out 0 {cload}

.control
set numdgt=12
let supply = @vdd[dc]
echo "kirtrim model sweep" > sweep.txt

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
  echo "kirtrim step: code $&code"
  op
  let vout = v(out)
  print code vout >> sweep.txt
  let code = code + 1
end
.endc
.end
