* kirtrim supply paths, each leaf's VDD driven apart

* The top level of spice/kirtrim.spice with a VDD pin for each leaf that has one, so that each
* path from VDD to OUT gets its own AC run. Runs on the schematics only, since the extraction
* joins the leaves' supplies.
.subckt kirtrim_paths VDD_BIAS VDD_DRIVERS VDD_DUMP VDD_OTA VSS IREF VREF D7 D6 D5 D4 D3 D2 D1 D0 OUT
xreplica VSS VG VC IREF replica
xbias VDD_BIAS VSS IREF VG VC VD IBP bias
xdrivers VDD_DRIVERS VSS D7 D6 D5 D4 D3 D2 D1 D0
+ DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 drivers
xcore VSS VG VC DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 SUM DUMP core
xdump VDD_DUMP VSS VG VD SUM DUMP dump
xota VDD_OTA VSS VREF SUM OUT IBP ota
xfeedback OUT SUM VSS feedback
.ends kirtrim_paths

* a supply source for each path, the reference's mirror on a source of its own
vbias vdd_bias 0 dc {vdd} ac 0
vdrivers vdd_drivers 0 dc {vdd} ac 0
vdump vdd_dump 0 dc {vdd} ac 0
vota vdd_ota 0 dc {vdd} ac 0
vreference vdd_reference 0 dc {vdd} ac 0
.include $ROOT/benches/reference_current.spice
xiref vdd_reference iref iref_level reference_current
viref_level iref_level 0 1
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* code bits through the source impedance
.include $ROOT/benches/codes.spice

xdut vdd_bias vdd_drivers vdd_dump vdd_ota 0 iref vref d7 d6 d5 d4 d3 d2 d1 d0 out kirtrim_paths
cload out 0 {cload}

* the whole DAC on one supply beside it, whose ripple the paths' sum must give
vwhole vdd_whole 0 dc {vdd} ac 0
xiref_whole vdd_whole iref_whole iref_level reference_current
xwhole vdd_whole 0 iref_whole vref d7 d6 d5 d4 d3 d2 d1 d0 out_whole kirtrim
cload_whole out_whole 0 {cload}

.control
set appendwrite

foreach code 0 128 255
  alter vcode dc = $code
  foreach path bias drivers dump ota reference whole
    alter vbias acmag = 0
    alter vdrivers acmag = 0
    alter vdump acmag = 0
    alter vota acmag = 0
    alter vreference acmag = 0
    alter vwhole acmag = 0
    alter v$path acmag = 1
    echo "kirtrim step: code $code, AC on the VDD of $path"
    ac dec 20 1 10meg
    let ripple = v(out) + v(out_whole)
    wrdata psrr_path_$path ripple
    setplot const
    destroy all
  end
end
.endc
.end
