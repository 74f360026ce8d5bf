* kirtrim top level

.subckt kirtrim VDD VSS IREF VREF D7 D6 D5 D4 D3 D2 D1 D0 OUT
xreplica VSS VG VC IREF replica
xbias VDD VSS IREF VG VC VD IBP bias
xdrivers VDD VSS D7 D6 D5 D4 D3 D2 D1 D0
+ DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 drivers
xcore VSS VG VC DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 SUM DUMP core
xdump VDD VSS VG VD SUM DUMP dump
xota VDD VSS VREF SUM OUT IBP ota
xfeedback OUT SUM VSS feedback
.ends kirtrim
