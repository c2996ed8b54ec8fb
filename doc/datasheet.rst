Stepic readout channel
======================

Stepic is a charge-balancing capacitive transimpedance amplifier (CTIA) for one pixel of a
hybrid ultraviolet avalanche-photodiode imager, on SKY130. It integrates 10 nA to 1 uA of
detector current on a 200 fF feedback capacitor without ever being reset in operation. On each
rising edge of a 25 MHz clock a comparator looks at the integrator output, and when the output
has fallen below a threshold a 50 fC packet is taken out of the virtual ground and FIRE is
raised for that cycle. Every frame of 100 cycles (4 us) the number of packets and the change of
the analog residue give the frame result. A 5 V NMOS clamp between the detector and the
virtual ground holds the amplifier input below 1.3 V through avalanche surges, and the charge
of a surge is counted out by the packets that follow it.

A frame controller in synthesised logic counts the packets of each frame, marks the frame
boundaries and sequences the power-up reset.

Block diagram
-------------

::

             VCLAMP                    VCM                    VTH
               |                        |                      |
 DET o---+---[clamp]---+-- VG ----[- OTA +]---+-- OUT ---[StrongARM]--- DEC
         |             |    |                 |           (CLK)          |
      detector         |    +----[Cfb, RST]---+                          |
                       |                      +---[SF buffer]--- RES o   |
                       |                                                 |
                       +--[VG copy, hold]-- VCOPY                        |
                       |                      |                          |
                       +---[packet: MIM and switches]<--PH1,PH2--[phases: CLKD, FIRE latch]<+
                            VREFP VREFN                           CLK FIRE_EN     |
                                                                                  +--- FIRE o
                                                                                       |
                   RST <--buf-- int_reset  [frame controller]  fire <------------------+
               FIRE_EN <--buf-- fire_en    count, frame, residue_sample

Transfer function
-----------------

The frame result, in packets, is

    D = N + (RES at the frame start - RES at the frame end) / RESIDUE_STEP

where N is the number of FIRE samples in the frame (the controller's count) and RESIDUE_STEP
is 0.2095 V, the follower's gain of 0.838 times 50 fC / 200 fF. RESIDUE_STEP is a design
constant that no measurement trims. RES is read 0.5 ns before each frame boundary, ahead of
the comparator's kickback. Full scale is 1 uA over one frame, 4 pC or 80 packets.

Pins
----

==================== ========= ================================ ===========================================
Pin                  Direction Operating value                  Description
==================== ========= ================================ ===========================================
DET                  input     0 to 1 uA, surges to 100 uA      detector anode, current into the pin
VCLAMP               input     1.85 V                           clamp gate bias
VCM                  input     0.55 V                           amplifier reference, rest level of VG
VTH                  input     0.80 V                           comparator threshold
VREFP, VREFN         input     1.00 V, 0 V                      packet reference, VREFP set once for 50 fC
IBIAS                input     10 uA                            amplifier bias
IBUF                 input     10 uA                            follower and VG copy bias
CLK                  input     25 MHz, 0 to VDD                 sample clock
RST                  input     from int_reset                   power-up reset of Cfb
FIRE_EN              input     from fire_en                     packets allowed
FIRE                 output    10 fF load                       a packet is fired in this cycle
RES                  output    1 pF load                        residue, OUT through a source follower
VDD, VSS             supply    1.62 to 1.98 V, 0 V              analog supply
==================== ========= ================================ ===========================================

The frame controller's ports are listed in the frame controller reference
(doc/frame_controller.rst). int_reset drives RST and fire_en drives FIRE_EN through
sky130_fd_sc_hd__buf_2 buffers, and CLK and FIRE are its clk and fire.

Operating conditions
--------------------

=========== ======= ========= ======== =========== ===========
Corner      Process VDD (V)   Temp (C) Resistors   Capacitors
=========== ======= ========= ======== =========== ===========
tt          tt      1.80      27       typical     typical
ss_cold     ss      1.62      -40      high        high
ff_hot      ff      1.98      85       low         low
=========== ======= ========= ======== =========== ===========

Rows that ask for temperatures are run at -40, 27 and 85 C at each corner. The detector's
bias (vdet) is 5 V. Nine crossing corners (slow and fast process at the opposite supply and
temperature, the skewed processes, and passives at the opposite extreme) hold the block rows in
a configuration of their own (signoff/stepic_crossed.toml).

Frame timing
------------

The comparator evaluates on the rising edge of CLK and its latch holds DEC for the cycle. An
internal delay line makes CLKD about 3.0 ns later (4.2 ns at ss_cold), and on the rising edge of
CLKD the FIRE latch takes DEC and FIRE_EN together. The latch is open while CLKD is low, so
until then FIRE follows DEC and FIRE_EN. FIRE is high only in cycles in which a packet moves, and
stable from about 3 ns after a rising edge of CLK until the next one, except in the half cycle
after FIRE_EN rises, when it can rise before the first packet. The controller samples it on the
falling edge, so that early rise is not counted.

============ ============================ ============================================
Phase        When                         Packet switches
============ ============================ ============================================
phase 2      CLKD high, FIRE high          top plate on VG, bottom plate VREFP to VREFN
phase 1      CLKD low                      top plate on VCOPY, bottom plate on VREFP
============ ============================ ============================================

After rst_n rises the controller holds int_reset high for 8 falling edges of CLK, raises fire_en
on the 9th, and starts the first frame at the next rising edge. int_reset and fire_en change on
the falling edge, so that they reach RST and FIRE_EN about 20 ns before the next CLKD edge at
every corner. Frame boundaries are rising edges of CLK exactly 100 cycles apart. At each
boundary count is loaded with the packets of the frame just ended and frame is high for one
cycle. residue_sample is high in the last cycle of each frame and falls at the boundary.

While RST is high the VG copy's hold capacitor follows VG, so the first packet after reset
finds VG's rest level.

Electrical characteristics
--------------------------

Every row of the specification and of the project's own configuration, with its limit and its
worst figure at each corner, from the CI run of commit c67382b. A figure marked missed stands in the pending list with its reason.
Rows at tt alone are so by the specification or because their bench simulates no transistor
corner. Source says what was simulated: the extracted core is the channel with the drawn clamp,
amplifier and packet cell extracted from their layouts (capacitance only, the packet's MIM
counted once) and the other cells as schematics with estimated wire loads.

.. include:: results.rst

The noise figure is an estimate from ``.noise`` at 10 nA, shaped by the frame's two-sample
difference, plus the sampled kT/C of the packets, and the VG copy's noise sampled onto the plate
with the kT/C of its hold. The clamp's term is replaced by 4kT/Ron from its operating point,
because the PDK's model gives a fully-on nfet_g5v0d10v5 negative thermal noise. The drawn packet
is simulated with its MIM counted once: Magic's extraction counts the capacitance between the
MIM's plates a second time, and the netlist that every channel bench simulates drops exactly
that capacitor.

Linearity
---------

.. figure:: stepic_transfer.png

   D and endpoint INL against detector current: the real-number model's sweep at tt with the
   transistor channel's frames on it. Generated by doc/plots/curves.py from the CI run of
   commit c67382b.

The real-number model (model/stepic_model.sv) steps once per clock cycle. Its parameters (packet
charge after a fired and after a quiet cycle, comparator offset and delay, follower gain and
offset, Cfb, amplifier gain and settling, and the lag of RES behind the detector current) are
measured by the block benches at the same corner in the same command bench, the packet on a real
virtual ground, and its sweep covers the whole range from 10 nA to 1 uA.

Virtual ground
--------------

.. figure:: stepic_settle.png

   VG after packets at 1 uA at tt, 27 C, with the 5 mV band. Generated by doc/plots/curves.py
   from the CI run of commit c67382b.

.. figure:: stepic_loop.png

   Integrator loop gain and phase, broken at OUT by Tian's method, at the three corners, each
   with OUT at whichever of 0.56, 0.80 and 1.11 V gives the least phase margin.
   Generated by doc/plots/curves.py from the CI run of commit c67382b.

Surge behaviour
---------------

A 100 uA, 100 ns avalanche surge saturates the integrator. VG rises until the clamp runs out of
gate overdrive, and the clamp then holds VG near VCLAMP less a threshold while the surge charge
is stored on the detector capacitance (about 1.1 pC on the detector and Cfb). Packets then fire
in nearly every cycle until the stored charge is counted out, and the VG copy recharges the
packet's top plate to the level that VG had when the plate last left it, so each packet stays
within 0.3 fC of the packet at rest while VG is away from its rest level. The surge rows give the highest VG, the time until
every 4 us window again reads D within 1 % of full scale, and the error of the counted surge
charge.

.. figure:: stepic_surge.png

   VG through the surge at 100 nA and tt, and D of each 4 us window against the D before the
   surge. Generated by doc/plots/curves.py from the CI run of commit c67382b.

Recovery takes longer as the background current rises, because the packets count out the
surge charge with only the rate that the background leaves free. The table comes from
``make surge_currents`` (one surge, a 16 us record) on commit cf9f508, whose circuits and
benches are those of the CI run of commit c67382b, with the clamp, amplifier and packet
extracted. At 900 nA and tt, recovery outlasts the 12.2 us record of the surge rows.

========================= ======= ======= ======= ======= =======
Background current (nA)   100     300     500     700     900
========================= ======= ======= ======= ======= =======
recovery, tt (us)         1.04    1.24    1.56    2.12    3.36
recovery, ss_cold (us)    0.84    0.96    1.16    1.48    1.96
charge error, tt (% FS)   0.16    0.15    0.14    0.11    0.13
charge error, ss_cold     0.37    0.51    0.43    0.55    0.65
(% FS)
========================= ======= ======= ======= ======= =======

At ss_cold the charge that the clamp loses grows with the background, because DET stays near
vdet, with 4 V or more across the clamp, for as long as the recovery lasts. Two surges 3 us
apart at 900 nA (``make surge_twice``, 18 us record, same commit) are counted within 0.18 % FS
at tt and 1.26 % FS at ss_cold over the whole record, and counting recovers 3.36 us (tt) and
1.96 us (ss_cold) after the second surge. At ss_cold the clamp's terminal charges, integrated in
a copy of that run with the earlier 10/0.9 um fingers, put about 15 fC of each surge (0.36 % FS)
into the clamp's body as impact-ionisation current. The rest of the error there is not yet
located.

Layout
------

The clamp, the amplifier and the packet cell are drawn, each by one Magic script under
layout/ that places the PDK's device cells and draws its own wiring. Each passes DRC (KLayout
and Magic) and LVS (Magic and netgen) in its own configuration. The other cells stay
schematics. The frame controller is placed and routed by the PDK's OpenROAD flow on
sky130_fd_sc_hd.

============== ============ ============ ==================================================
Block          Area (um2)   Budget       Notes
============== ============ ============ ==================================================
stepic_clamp   78.0         600          two fingers of 10/1 um, p+ guard ring
stepic_ota     2130         4000         common-centroid input pair with dummies
stepic_packet  171          800          one 50 fF MIM plate, no phase line over TOP
stepic_frame   1983 (cells) none         157 cells on an 80 x 80 um die
============== ============ ============ ==================================================

.. figure:: stepic_core_layout.png

   The three drawn blocks, each at its own scale. Generated by doc/plots/curves.py from the
   layouts that ``make layout`` wrote in the CI run of commit c67382b.
