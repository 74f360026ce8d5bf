Trim register
=============

Each kirtrim channel holds its code in kirtrim_reg, a register of 16 flip-flops written in SystemVerilog. An 8-bit shift register takes the serial data on SCK, and an 8-bit code register drives D[7:0], the inputs of the DAC's switch drivers. The register is placed and routed with the stock OpenROAD flow for IHP SG13G2 at an SCK period of 25 ns (40 MHz). It has 58 cells with 1,301 um2 of cell area, on a die of 104 um x 104 um that is mostly the power ring.

Ports
-----

===========  =========  ==================================================================
Port         Direction  Function
===========  =========  ==================================================================
SCK          input      shift clock, rising edge
SDI          input      serial data, MSB first
SDO          output     serial data out, bit 7 of the shift register
LOAD         input      high to copy the shift register into D at the next rising SCK edge
RST_N        input      asynchronous reset, active low
D[7:0]       output     code to the DAC, D[7] is the MSB
===========  =========  ==================================================================

Function
--------

While LOAD is low, every rising SCK edge shifts SDI into bit 0 and moves every bit of the shift register up by one. You send a word MSB first, so after eight edges its first bit is in bit 7 and drives SDO.

A rising SCK edge with LOAD high copies the shift register into D, and the DAC output moves to the new code. The shift register holds while LOAD is high, so D takes exactly the eight bits shifted before the load edge, and you can keep LOAD high for more than one edge.

To set code 127, for example, hold LOAD low and give eight SCK edges with SDI at 0, 1, 1, 1, 1, 1, 1, 1, then raise LOAD for one more edge.

RST_N low clears the shift register and sets D to 128, the middle of the range, without an SCK edge. SCK edges are ignored while RST_N is low. RST_N must be released within the recovery and removal limits below, because the flow times its release against SCK.

Daisy chain
~~~~~~~~~~~

Registers are chained by connecting each SDO to the next register's SDI, with SCK, LOAD and RST_N shared. For N registers you shift 8 x N bits, the word of the last register first, and one load edge updates every channel at once. SDO changes after the rising edge and the register's hold time is negative, so the chain needs no delay cell. At the fast corner the SCK of the next register may arrive up to 0.49 ns later than that of the register before it, which is the shortest SCK to SDO delay (0.299 ns) less the SDI hold time (-0.196 ns).

Timing
------

The figures hold at the register's pins and are taken at the cell library's slow corner (1.08 V, 125 C) and fast corner (1.32 V, -40 C), which contain the DAC's supply and temperature range. They include the 5 % on-chip derate and the clock uncertainty of the constraints (0.25 ns for setup, 0.05 ns for hold), with each output loaded by 20 fF and each input driven by an sg13g2_buf_2. A negative hold or removal time means that the input may change that long before the SCK edge.

==============================  ==================  ==================
Parameter                       Slow                Fast
==============================  ==================  ==================
SCK period                      25 ns               25 ns
SDI setup before SCK rise       1.09 ns             0.59 ns
SDI hold after SCK rise         -0.53 ns            -0.20 ns
LOAD setup before SCK rise      1.63 ns             0.81 ns
LOAD hold after SCK rise        -0.57 ns            -0.21 ns
RST_N recovery before SCK rise  1.46 ns             0.74 ns
RST_N removal after SCK rise    -0.64 ns            -0.23 ns
SCK rise to SDO                 0.73 ns to 0.83 ns  0.30 ns to 0.34 ns
SCK rise to D[7:0]              0.71 ns to 0.84 ns  0.29 ns to 0.34 ns
==============================  ==================  ==================

The SCK period is the one the flow was timed at, and a shorter period is not covered. The other figures come from the flow bench, ``signoff sim signoff/kirtrim.toml flow --out build/sim-flow``, on the tree after commit 9044ed2, which prints them from the flow's port timing report.

The constraints give the blocks around the register 10 ns after each SCK edge to drive SDI, LOAD and the release of RST_N, and expect SDO and D to be valid 10 ns after the edge. The routed register meets these budgets with the margins below.

Verification
------------

================  ========  =====  ==============================================================
Row               Result    Limit  Run
================  ========  =====  ==============================================================
logic_failures    0         0      ``signoff sim signoff/kirtrim.toml logic --out build/sim-logic``
logic_unknowns    0         0      as above
flow_violations   0         0      ``signoff sim signoff/kirtrim.toml flow --out build/sim-flow``
flow_setup_slack  8.91 ns   0 ns   as above, slow corner, at D[7]
flow_hold_slack   0.13 ns   0 ns   as above, fast corner, shift register bit 7 to D[7]
flow_period       25 ns     25 ns  as above
flow_derate       5 %       5 %    as above
================  ========  =====  ==============================================================

The logic bench runs two chained registers in Icarus against a reference model inside the testbench. In the run above it gave 16,936 SCK edges, 210 asynchronous resets (some in the middle of a word and some with LOAD high) and 34,714 comparisons of D and SDO, one after every SCK edge and every reset edge. It counts every output that is unknown after the first reset.

The flow bench runs the flow afresh from the RTL, which took 57 s on two cores, and reads its reports. Its violations add up the detailed router's DRC, the antenna check after routing, the slew, capacitance and fanout limits of the final timing, and the kit's minimal KLayout deck on the GDS. The deck runs without its density rules, because they judge the fill of the whole chip over 800 um windows, which a block of this size cannot show.

You can run the two benches with ``make logic`` and ``make flow``. ``make flow`` leaves the flow's work folder in ``build/flow``.
