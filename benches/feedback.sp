* kirtrim feedback resistor: drawn against the schematic's two rhigh devices

* The drawn leaf (extracted) with SUM at VREF and OUT at the output of a code, and beside it the
* schematic's two rhigh halves at the same corner, across the same voltages. Cf carries no DC.
vsum sum 0 {vref}
vout out 0 {vref}
xfb out sum 0 feedback

vrsum rsum 0 {vref}
vrout rout 0 {vref}
xr1 rout rmid 0 rhigh w=2u l=45.05u m=1 b=0
xr2 rmid rsum 0 rhigh w=2u l=45.05u m=1 b=0

* the corner's parameters for the control block
.csparam vrefc={vref}
.csparam irefc={iref}

.control
set numdgt=12
* OUT of codes 1, 64, 128 and 255 with the design's 64 kOhm and 31.25 nA LSB current
let worst = 0
foreach code 1 64 128 255
  let dv = $code * irefc / 256 * 64e3
  let vo = vrefc + dv
  alter vout dc = $&vo
  alter vrout dc = $&vo
  echo "kirtrim step: code $code"
  op
  let rdrawn = dv / i(vsum)
  let rschem = dv / i(vrsum)
  let err = abs(rdrawn / rschem - 1) * 100
  echo "code $code: drawn $&rdrawn Ohm, schematic $&rschem Ohm, $&err %"
  if err > worst
    let worst = err
  end
  if $code = 255
    let rd255 = rdrawn
    let rs255 = rschem
  end
end
let rdk = rd255 / 1000
let rsk = rs255 / 1000
echo "r_drawn_kohm = $&rdk"
echo "r_schematic_kohm = $&rsk"
echo "r_error_pct = $&worst"
.endc
.end
