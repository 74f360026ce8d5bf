* kirtrim loop stability at every code

* The loop gains come from closed-loop responses, so no loop is opened. The OTA follows VREF
* at SUM, G = v(sum)/v(vref) = L/(1+L); the dump follower follows SUM at DUMP, in the same run;
* the VG loop turns IREF into VG, G = H/H(0) with H = v(vg)/i(iref). The post solves L = G/(1-G).

* supply, reference current with a small-signal source beside it, reference voltage
vdd vdd 0 {vdd}
.include $ROOT/benches/reference_current.spice
xiref vdd iref iref_level reference_current
viref_level iref_level 0 1
iref_ac vdd iref dc 0 ac 0
vrefsrc vrefsrc 0 dc {vref} ac 0
rref vrefsrc vref 1k

* code bits through the source impedance
.include $ROOT/benches/codes.spice

xdut vdd 0 iref vref d7 d6 d5 d4 d3 d2 d1 d0 out kirtrim
cload out 0 {cload}

.include $ROOT/benches/guesses.spice

.control
set appendwrite

let code = 0
while code < 256
  alter vcode dc = $&code

  * OTA and dump follower, driven from VREF
  alter vrefsrc acmag = 1
  alter iref_ac acmag = 0
  echo "kirtrim step: code $&code, OTA and dump follower AC"
  ac dec 10 1 100meg
  let ota = v(xdut.sum) / v(vref)
  let dump = v(xdut.dump) / v(xdut.sum)
  wrdata stability_ota.txt ota
  wrdata stability_dump.txt dump

  * VG loop, driven from IREF
  alter vrefsrc acmag = 0
  alter iref_ac acmag = 1
  echo "kirtrim step: code $&code, VG loop AC"
  ac dec 10 1 100meg
  let vg = v(xdut.vg)
  wrdata stability_vg.txt vg

  * Drop this code's plots, which would otherwise hold every node of 512 AC sweeps in memory
  setplot const
  let code = code + 1
  destroy all
end
.endc
.end
