* kirtrim static code stimulus

* A deck sets the code as the level of vcode, and each bit follows it at 0 or {vdd} behind
* 2 kOhm. With the eight bit sources altered one by one instead, ngspice's direct Newton solve
* failed at most codes and fell back to gmin stepping, though the circuit was the same.
.func bitlevel(code, weight) {vdd * (floor((code + 0.5) / weight) - 2 * floor((code + 0.5) / (2 * weight)))}
vcode code_level 0 0
bd7 d7s 0 v = bitlevel(v(code_level), 128)
bd6 d6s 0 v = bitlevel(v(code_level), 64)
bd5 d5s 0 v = bitlevel(v(code_level), 32)
bd4 d4s 0 v = bitlevel(v(code_level), 16)
bd3 d3s 0 v = bitlevel(v(code_level), 8)
bd2 d2s 0 v = bitlevel(v(code_level), 4)
bd1 d1s 0 v = bitlevel(v(code_level), 2)
bd0 d0s 0 v = bitlevel(v(code_level), 1)
rd7 d7s d7 2k
rd6 d6s d6 2k
rd5 d5s d5 2k
rd4 d4s d4 2k
rd3 d3s d3 2k
rd2 d2s d2 2k
rd1 d1s d1 2k
rd0 d0s d0 2k
