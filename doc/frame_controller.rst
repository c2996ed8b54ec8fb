Frame controller
================

The frame controller (rtl/stepic_frame.sv, module stepic_frame) is synthesisable
SystemVerilog, placed and routed by the PDK's OpenROAD flow on sky130_fd_sc_hd. It counts the
packets of each frame and sequences the power-up reset. It sits outside the packet loop: the
channel decides and fires packets on its own, and the controller only reads FIRE. The source
has a ``timescale`` of 1 ns / 1 ps, compiles with ``iverilog -g2012`` and reads in Yosys with
``read_verilog -sv`` or ``read_slang``.

Ports
-----

============== ========= ===== ==========================================================
Port           Direction Width Description
============== ========= ===== ==========================================================
clk            input     1     25 MHz clock, the channel's CLK
rst_n          input     1     asynchronous reset, active low
fire           input     1     packet fired, sampled on the falling edge of clk
count          output    7     packets in the last complete frame
frame          output    1     high for one cycle when count is updated
residue_sample output    1     residue sample strobe, high in the last cycle of a frame
int_reset      output    1     Cfb reset, high for the first 8 cycles after reset
fire_en        output    1     packets allowed once int_reset has fallen
============== ========= ===== ==========================================================

Frames
------

A frame is 100 cycles, and frame boundaries are rising edges of clk, exactly 100 cycles apart
from the start of the first frame on. FIRE is stable from about 3 ns after a rising edge until
the next one, except that it can rise just after the falling edge at which fire_en rises, ahead
of the first packet. It is sampled on the falling edge, so the first sample that sees it high is
in the first frame's first cycle, in which the packet moves. A frame counts the FIRE samples of
its own 100 cycles, at most 100, which fit in the 7 bits of count.

At each boundary count is loaded with the total of the frame that has just ended, and frame is
high for the first cycle of the new frame. count then holds until the next boundary. The start
of the first frame has no complete frame before it, so frame first rises 100 cycles later.

residue_sample is high during the last cycle of each frame and falls at the frame boundary.
The residue sampler tracks RES while the strobe is high and holds on its falling edge. That
falling edge must reach the sampler before phase 2 of the new frame's first cycle at every
corner, because a packet fired in that cycle raises RES by one residue step (about 0.21 V)
while its FIRE is counted in the new frame. A strobe that starts at the boundary and tracks
for the following cycle would hold RES 40 ns late and make D wrong by one packet, 1.25 % of
full scale. residue_sample is also high in the cycle before the first frame, so that the
residue at the first frame's start is held like that of every later frame.

Reset
-----

int_reset drives RST and fire_en drives FIRE_EN through non-inverting kit buffers, so that
both keep their polarity at the analog pins. While rst_n is low, int_reset is high, fire_en is
low, and count, frame and residue_sample are low. A reset in the middle of a frame discards
that frame, and the sequence below starts again when rst_n rises.

int_reset and fire_en change on the falling edge of clk. They then reach RST and FIRE_EN about
20 ns before the next rising edge of CLKD at every corner. An output that changed a few ns after
the rising edge of clk would race CLKD (about 2.5 ns after CLK at tt and later at ss_cold) inside
the FIRE latch, so whether the first packet fired would depend on the corner, and a partial
packet in the 10 nA frame is 1.25 % of full scale. The reset cycles are counted on falling
edges. int_reset falls on the 8th falling edge at which rst_n is high, fire_en rises on the
9th, and the first frame starts at the next rising edge of clk. In a co-simulated run the
bridges' delays must be set near the PDK's clock-to-output delay, because XSPICE's default of
1 ns on each bridge moves the outputs by several ns.

rst_n has no synchroniser. Every register except the first stage of the reset sequence holds
its reset value while rst_n rises, so only that stage can go metastable, and it has a whole
cycle to settle before the next stage samples it.

The table gives the outputs after each edge, with rst_n rising between falling edges 0 and 1.
N1 is the number of FIRE samples taken on the falling edges of the first frame's 100 cycles.

=================================== ========= ======= ============== ===== =====
Edge                                int_reset fire_en residue_sample frame count
=================================== ========= ======= ============== ===== =====
rst_n low                           1         0       0              0     0
falling edges 1 to 7                1         0       0              0     0
falling edge 8                      0         0       0              0     0
next rising edge                    0         0       1              0     0
falling edge 9                      0         1       1              0     0
next rising edge, frame 1 cycle 0   0         1       0              0     0
rising edge of frame 1 cycle 99     0         1       1              0     0
rising edge of frame 2 cycle 0      0         1       0              1     N1
rising edge of frame 2 cycle 1      0         1       0              0     N1
=================================== ========= ======= ============== ===== =====

Registers
---------

=============== ===== ============ ======================================================
Register        Width Clock edge   Contents
=============== ===== ============ ======================================================
settle          7     falling      reset sequence, one stage set on each falling edge
int_reset       1     falling      set by rst_n, cleared when settle is full
fire_en         1     falling      int_reset inverted, one falling edge later
running         1     rising       set on the first rising edge with fire_en high
cycle           7     rising       cycle within the frame, 0 to 99
tally           7     falling      FIRE samples of the running frame
count           7     rising       tally at the boundary
frame           1     rising       high in cycle 0 of every frame after the first
residue_sample  1     rising       high in cycle 99, and before the first frame
=============== ===== ============ ======================================================

Every register is cleared or set by rst_n asynchronously.

Testbench
---------

The logic bench (``signoff sim signoff/stepic.toml logic --corner tt``, or ``make logic``)
runs tb/run.sh. It simulates tb/stepic_frame_tb.sv and tb/stepic_frame_reset_tb.sv in Icarus,
each on the RTL and on a generic gate netlist that Yosys makes from it, and prints the
figures ``failures`` and ``unknown_outputs`` once for each netlist. It exits non-zero when a
compilation fails or a figure line is missing.

The self-checking testbench keeps its own reference. It counts the falling edges since rst_n
rose and the cycles since the first frame began, and sums the fire samples of each frame by
frame number. Every cycle, 10 ns after the rising edge and 10 ns after the falling edge, it
compares count, frame, residue_sample, int_reset and fire_en with the reference. It also
checks the edge of every change: int_reset and fire_en may change only while clk is low, and
count, frame and residue_sample only while it is high. In the loop cases the channel model
(model/stepic_model.sv, at its design values) drives fire, and int_reset and fire_en drive the
model. There the packets of the second to fifth frames must also lie within 3 of the detector
charge in those frames divided by 50 fC.

================================ ============================== ===========================
Case                             fire                           Release of rst_n
================================ ============================== ===========================
never high                       0 (count 0)                    5 ns after a rising edge
held high                        1 (count 100), also through    25 ns after a rising edge
                                 reset
frame edges                      cycles 99 and 0, and the cycle 5 ns after a rising edge
                                 before frame 1
random                           16-bit LFSR                    13 ns after a rising edge
reset in a frame                 random, rst_n low in cycle 38  11 ns after a falling edge
                                 of frame 4
model loop                       model at 10 nA, 100 nA, 500 nA 7 ns after a rising edge
                                 and 1 uA
reset in a frame with the model  model at 1 uA, rst_n low in    5 ns after a rising edge
                                 cycle 53 of frame 6
================================ ============================== ===========================

The reset test starts with clk, rst_n and fire unknown, pulls rst_n low with the clock still
unknown, and drives fire unknown whenever fire_en is low, as the channel's FIRE may be. It
runs 350 cycles, then a second reset with the clock stopped. Every output bit is looked at
1 ns after every clock edge and after rst_n falls, and ``unknown_outputs`` is the number of
output bits that were ever x or z.

The planted fault tests/faults/frame_reset_rising_edge.patch clocks the reset sequence on the
rising edge. The logic bench fails on it from the first reset on.

============================ ===== ======
Figure (logic bench)         RTL   gates
============================ ===== ======
failures (of 8418 checks)    0     0
unknown_outputs (of 11 bits) 0     0
============================ ===== ======

Flow
----

flow/run.sh (``signoff sim signoff/stepic.toml flow --corner tt``, or ``make flow``) runs the
stock OpenROAD-flow-scripts from ``$FLOW_HOME`` with flow/config.mk and
flow/stepic_frame.sdc, in flow/ under the run folder or in build/flow. It makes the routed
design on a die of 80 x 80 um and runs the flow's KLayout DRC deck. The flow repairs at a slow
and a fast corner (CORNERS = slow fast, sky130_fd_sc_hd__ss_100C_1v60 and
sky130_fd_sc_hd__ff_n40C_1v95) with a hold margin of 0.2 ns. OpenSTA then times the final
netlist one Liberty file at a time, with the OpenRCX parasitics of the final layout,
propagated clocks and a 5 % derate (early 0.95, late 1.05). It adds ss_n40C_1v60 and
ff_100C_1v95 to the two corners of the flow, because the residue_sample path is slower at
-40 C than at 100 C on the slow Liberty, and slower at 100 C on the fast one, where its budget
is the tighter. The script prints ``violations`` (detailed routing violations, antenna nets
and DRC deck items), ``setup_slack_ns`` and ``hold_slack_ns``, the worst over the four files,
and exits non-zero when a step fails, a report is missing or OpenSTA warns (unconstrained
endpoints among others).

=================== ==================================================================
Constraint          Value
=================== ==================================================================
clk                 40 ns, 0.2 ns uncertainty
fire                arrives 2 to 8 ns after the rising edge, captured on the falling edge
int_reset, fire_en  at the pin 15 ns before the rising edge that follows their falling edge
residue_sample      at the pin within 3.2 ns of the rising edge on the slow Liberty files
                    and within 1.5 ns on the fast ones
count, frame        output delay 8 ns
rst_n               no timing path, because its release needs none (see Reset)
ports               inputs driven by buf_2, outputs loaded with 20 fF
=================== ==================================================================

The residue_sample budgets are CLKD's delay after CLK (3.67 ns at ss_cold, 1.91 ns at
ff_hot) less 0.4 ns for the pin buffer and the sampler's switch. Note that CLKD has been
simulated only at the channel's three corners, so the slow budget at 100 C rests on ss_cold.

The figures come from ``signoff sim signoff/stepic.toml flow --corner tt`` on commit a19ec72,
with two cores while other simulations shared the machine. An earlier run with the same
RTL and settings gave the same figures.

================================ =========== =========== =========== ===========
Figure (flow)                    ss_100C     ss_n40C     ff_n40C     ff_100C
                                 1v60        1v60        1v95        1v95
================================ =========== =========== =========== ===========
setup slack (ns)                 1.006       0.893       0.610       0.571
hold slack (ns)                  0.989       1.051       0.179       0.192
================================ =========== =========== =========== ===========

Every worst setup path ends at residue_sample. The worst hold path at the fast corners is
tally's own feedback at -40 C and the residue_sample register at 100 C.

========================================= ==============================
Figure (flow)                             Value
========================================= ==============================
violations (routing, antenna, DRC deck)   0
cells (33 registers, 47 repair buffers)   157, without fill and taps
design area, core utilisation             1983 um2, 58 %
run time                                  2.3 minutes (flow steps 79 s)
========================================= ==============================

In the channel
--------------

The controller bench (benches/controller.sp) runs the controller inside the transistor channel
at every corner. The RTL is compiled by Icarus (``make controller``,
build/cosim/stepic_frame.vvp) and simulated by ngspice's d_cosim. CLK, FIRE and rst_n reach it
through an adc_bridge with 10 ps of delay, the cosimulation adds 0.3 ns and its outputs leave
through a dac_bridge with 100 ps edges, about 0.36 ns in all, near the PDK's dfrtp_1
clock-to-output delay. int_reset and fire_en drive RST and FIRE_EN through
sky130_fd_sc_hd__buf_2 from the PDK's cell netlists, on a supply of their own. rst_n rises 20 ns
before the second falling edge of CLK, so the first frame starts at edge 10 and ends at edge
110. The detector carries 1 uA, so the frame holds the start-up packets and then a packet in
most cycles, and its count reaches the high bits.

The post takes the frame boundary from the frame strobe, checks that the frame started at
edge 10, 100 cycles before it, and reads count in the cycle after the boundary. The restart of
the count at each boundary is checked by the logic bench, on the RTL and on the gates.
The row controller_count holds the number of frames whose count differs from the FIRE samples
on the falling edges of that frame, and fire_dec_controller the cycles after FIRE_EN rises in
which FIRE disagrees with DEC. The post also prints the FIRE samples before FIRE_EN rises
(``fires_before_enable``). The transfer bench drives RST and FIRE_EN from sources and measures
five frames after 25 start-up cycles, as the settle, surge and agreement benches do.

Each event of the cosimulation costs the analog solver extra time points. A 2 us piece of the
transfer deck took 18,700 accepted time points with the controller cosimulated and 11,800 with
int_reset and fire_en from PWL sources into the same buffers, at tt, whether CLK reached the
controller through the bridge or from a digital source of its own.
