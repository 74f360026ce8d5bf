* kirtrim model subcircuit

* Swaps with the transistor level kirtrim: the ports and their order are the same. Load
* kirtrim.osdi first (pre_osdi in .control, or osdi in .spiceinit). The defaults are the fit
* printed by signoff sim signoff/kirtrim.toml model --corner tt --samples 0 on the extracted DAC;
* model/kirtrim_model_CORNER.spice holds the fit of each corner.
.model kirtrim_va kirtrim_va

.subckt kirtrim_model VDD VSS IREF VREF D7 D6 D5 D4 D3 D2 D1 D0 OUT
+ w0=1.99387m w1=3.98932m w2=7.98266m w3=15.9725m w4=31.9540m w5=63.9166m w6=127.888m w7=255.861m
+ offset=0.495813m tau=201.84n nwhite=8.4950e-15 nflicker=1.1569e-11 idd=43.433u
nmodel VDD VSS IREF VREF D7 D6 D5 D4 D3 D2 D1 D0 OUT kirtrim_va
+ w0={w0} w1={w1} w2={w2} w3={w3} w4={w4} w5={w5} w6={w6} w7={w7}
+ offset={offset} tau={tau} nwhite={nwhite} nflicker={nflicker} idd={idd}
.ends kirtrim_model
