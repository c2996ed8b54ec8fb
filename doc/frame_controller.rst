Frame controller
================

The frame controller is planned logic in SystemVerilog, synthesised by the PDK's OpenROAD
flow on sky130_fd_sc_hd. It is not built yet, and it is listed as open in signoff/pending.
It counts the packets of each frame and sequences the power-up reset. It sits outside the
packet loop: the channel decides and fires packets on its own, and the controller only
reads FIRE.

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

Timing
------

A frame is 100 cycles, and frame boundaries are rising edges of clk. FIRE is stable from
about 3 ns after a rising edge until the next one, so it is sampled on the falling edge.
A frame counts the FIRE samples of its own 100 cycles.

residue_sample is high during the last cycle of each frame and falls at the frame boundary.
The residue sampler tracks RES while the strobe is high and holds on its falling edge. That
falling edge must reach the sampler before phase 2 of the new frame's first cycle at every
corner, because a packet fired in that cycle raises RES by one residue step (about 0.21 V)
while its FIRE is counted in the new frame. A strobe that starts at the boundary and tracks
for the following cycle would hold RES 40 ns late and make D wrong by one packet, 1.25 % of
full scale.

int_reset drives RST and fire_en drives FIRE_EN through non-inverting kit buffers, so that
both keep their polarity at the analog pins.

int_reset and fire_en change on the falling edge of clk. They then reach RST and FIRE_EN about
20 ns before the next rising edge of CLKD at every corner. An output that changed a few ns after
the rising edge of clk would race CLKD (about 2.5 ns after CLK at tt and later at ss_cold) inside
the FIRE latch, so whether the first packet fired would depend on the corner, and a partial
packet in the 10 nA frame is 1.25 % of full scale. int_reset is high for the first 8 cycles
after rst_n rises, fire_en rises on the falling edge one cycle after int_reset falls, and the
first frame starts at the next rising edge of clk. In a co-simulated run the bridges' delays
must be set near the PDK's clock-to-output delay, because XSPICE's default of 1 ns on each
bridge moves the outputs by several ns.
