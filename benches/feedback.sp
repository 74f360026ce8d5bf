* kirtrim feedback leaf: drawn wiring on SUM

* The drawn leaf (extracted) with SUM at VREF and OUT at the output of code 128, and beside it the
* schematic's leaf written out at the same corner, across the same voltages. With OUT held at AC
* ground, the imaginary part of the current into SUM gives the capacitance on SUM, so the
* difference of the two is what the drawn wiring adds.
vsum sum 0 dc {vref} ac 0
vout out 0 {vref}
xfb out sum 0 feedback

vrsum rsum 0 dc {vref} ac 0
vrout rout 0 {vref}
xr1 rout rmid 0 rhigh w=2u l=45.05u m=1 b=0
xr2 rmid rsum 0 rhigh w=2u l=45.05u m=1 b=0
xcf rout rsum cap_cmim w=12u l=12u m=1

* the corner's parameters for the control block
.csparam vrefc={vref}
.csparam irefc={iref}

.control
set numdgt=12

* resistance at the output of code 128
let dv = 128 * irefc / 256 * 64e3
let vo = vrefc + dv
alter vout dc = $&vo
alter vrout dc = $&vo
echo "kirtrim step: code 128"
op
let rdrawn = dv / i(vsum) / 1000
let rschem = dv / i(vrsum) / 1000
echo "r_drawn_kohm = $&rdrawn"
echo "r_schematic_kohm = $&rschem"

* capacitance on SUM at 1 MHz
alter vsum acmag = 1
alter vrsum acmag = 1
echo "kirtrim step: SUM capacitance"
ac lin 1 1meg 1meg
let cdrawn = -imag(i(vsum)) / (2 * pi * 1e6) * 1e15
let cschem = -imag(i(vrsum)) / (2 * pi * 1e6) * 1e15
let added = cdrawn - cschem
echo "sum_drawn_ff = $&cdrawn"
echo "sum_schematic_ff = $&cschem"
echo "sum_wiring_ff = $&added"
.endc
.end
