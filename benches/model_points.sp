* kirtrim model fit, transistor level: code 0 and single bits, noise at 128, step 127 to 128

.param code_from=127 code_to=128 t_step=1u vdd_start={vdd} t_ramp=1u iref_scale=1 t_iref=1
.include $ROOT/benches/stimulus.spice

.control
set numdgt=12
let supply = @vdd[dc]
echo "kirtrim model points" > points.txt

* code 0, each bit alone, and 127 ahead of the step
foreach value 0 1 2 4 8 16 32 64 127 128
  let code = $value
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
  let isupply = -i(vdd)
  let viref = v(iref)
  print code vout isupply viref >> points.txt
end

* noise density at code 128, the last point
alter vrefsrc acmag = 1
echo "kirtrim step: noise at code 128"
noise v(out) vrefsrc dec 20 1 100k 1
let noise_uvrms = onoise_total * 1e6
print noise_uvrms > noise_total.txt

* The spectrum is the plot before the totals. Its number depends on the plots made before.
setplot previous
wrdata noise.txt onoise_spectrum

* step from code 127, where the sources start
save out
echo "kirtrim step: initial operating point of the step transient"
tran 2n 4u 0 5n
wrdata step.txt v(out)
.endc
.end
