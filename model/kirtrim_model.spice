* kirtrim model subcircuit

* Swaps with the transistor level kirtrim: the ports and their order are the same. Load
* kirtrim.osdi first (pre_osdi in .control, or osdi in .spiceinit). The defaults are the fit
* printed by signoff sim signoff/kirtrim.toml model --corner tt --samples 0, extracted core.
.model kirtrim_va kirtrim_va

.subckt kirtrim_model VDD VSS IREF VREF D7 D6 D5 D4 D3 D2 D1 D0 OUT
+ w0=1.98041m w1=3.96159m w2=7.92503m w3=15.8531m w4=31.7109m w5=63.4329m w6=126.937m w7=254.000m
+ offset=0.447982m tau=313.73n nwhite=6.4106e-15 nflicker=4.5173e-11 idd=39.529u
nmodel VDD VSS IREF VREF D7 D6 D5 D4 D3 D2 D1 D0 OUT kirtrim_va
+ w0={w0} w1={w1} w2={w2} w3={w3} w4={w4} w5={w5} w6={w6} w7={w7}
+ offset={offset} tau={tau} nwhite={nwhite} nflicker={nflicker} idd={idd}
.ends kirtrim_model
