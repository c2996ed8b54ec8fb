Design review
=============

The channel plan was reviewed before any circuit existed, and again later by reading the plan
against the requirements. Each finding below is a failing case that was shown, by hand
arithmetic or by simulation, together with its fix and the test or run that covers it. Figures
come from the schematic unless stated otherwise.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Phase 2 keyed to CLK while FIRE was latched 2.5 ns later, so a no-fire cycle after a
       fire moved about 45 fC that was never counted (13 % FS endpoint INL by cycle count).
     - breaks inl and count
     - Both phases are timed from CLKD. Phase 2 is CLKD high and FIRE, opened after FIRE
       settles. Phase 1 is CLKD low.
     - row packet_fire_match (packet_charge bench: fire and no-fire pattern, every cycle's
       charge checked against FIRE, three corners); transfer bench (count, inl)
   * - R2
     - FIRE_EN gated only phase 2, so during the reset cycles FIRE counted packets that moved
       no charge (10 % FS in the first frame).
     - breaks the function
     - The FIRE latch takes DEC and FIRE_EN together.
     - row packet_fire_enable (packet_charge bench with FIRE_EN low); row controller_count
       (controller bench, the controller co-simulated in the channel at every corner: FIRE_EN
       is low through the reset and the controller's count matches the FIRE samples of every
       frame)
   * - R3
     - Controller outputs reached RST and FIRE_EN through single inverters, so RST stayed
       high, FIRE_EN low, and every frame read 100.
     - breaks the function
     - Non-inverting kit buffers between the controller and the analog pins.
     - transfer bench, every corner: the controller in Icarus drives RST and FIRE_EN through
       sky130_fd_sc_hd__buf_2 from the PDK's cell netlists, and rows count, inl and
       controller_count hold
   * - R4
     - An nfet_01v8_lvt follower puts RES below ground at OUT = 0.50 V at ss_cold, and its
       sink leaves saturation below OUT = 0.75 V.
     - breaks inl at ss_cold
     - Native nfet_03v3_nvt follower. The PDK bins it only for L of 0.5 to 0.908 um, so
       L = 0.8 um.
     - row follower_sink (buffer bench, OUT swept 0.50 to 1.15 V, sink within 2.5 % at every
       corner); transfer bench at ss_cold
   * - R5
     - The settle rest level sat inside the comparator's kickback, so VG settled 5 to 6.5 mV
       away from its own reference.
     - breaks vg_settle
     - Rest level is VG 0.5 ns before the CLK edge of the packet's cycle, held until 0.5 ns
       before the next edge. Kickback budget of 7 mV at OUT on both edges.
     - row vg_settle at every corner and temperature; row comparator_kick (3.1 mV worst)
   * - R6
     - The leakage budget of 2 pA was computed wrongly and forced a thick-oxide reset switch.
     - degrades margin
     - 0.2 nA at VG, 0.1 nA for a thin-oxide reset switch with its gate at VSS.
     - row reset_leakage (under 1 pA at ff_hot); transfer frame error at 10 nA
   * - R7
     - At cap low one 50 fF plate falls to 42.8 fF, so 1 uA needs 94 of 100 cycles.
     - degrades margin
     - One plate, at least 42 fC at ff_hot, the channel converts up to about 1.07 uA there.
     - row packet_least (42.5 fC at ff_hot with the MIM counted once, CI run of commit
       c67382b); transfer at 1 uA at ff_hot (94 of 100 cycles in the same run)
   * - R8
     - A whole channel with a 20 ps step cap everywhere took about 200 s per 5 us, and CI
       overran its 30 minutes.
     - misses the CI aim
     - One transient per bench after one start-up, the step cap only in the settle bench,
       faults aimed at short benches.
     - the CPU table of every bench in the README, from a CI run (see Verification cost)
   * - R9
     - The sampled noise was about 600 electrons a frame with 60 fF at OUT, and .noise reads
       low or nan with a fully-on nfet_g5v0d10v5.
     - stretch row missed and misread
     - About 200 fF at OUT. The noise bench replaces the clamp's term with 4kT/Ron from its
       operating point and prints both terms.
     - noise bench (noise_clamp_raw_e and noise_clamp_e)
   * - C1
     - Packets fired during surge recovery, with VG near 0.9 V and the top plate recharged to
       VCM, each removed about 65 fC but counted 50. The surge bench at tt counted 35.7
       packets for 41.5 delivered, 7.3 % FS lost, while both surge rows passed.
     - breaks counting after a surge
     - The top plate is recharged to VCOPY, a copy of VG from a PMOS-input follower inside
       the packet subtractor, through a transmission gate that conducts at VG up to 1.2 V.
     - surge bench figure charge_error_pct, held to 1 % FS by the row surge_charge (0.35 %
       at tt); packet_charge bench q_fire_vg1_fc (51.2 fC at VG = 1.0 V, was 74 fC)
   * - C2
     - A residue strobe that starts at the frame boundary and tracks for a cycle holds RES
       40 ns late, so a packet fired in the first cycle of the new frame lands in the old
       frame's residue (1.25 % FS).
     - breaks count with the controller
     - residue_sample is high in the frame's last cycle and falls at the boundary. The sampler
       holds on its fall, which must precede phase 2 at every corner.
     - logic bench (residue_sample checked on every cycle, RTL and gates); the flow bounds the
       time from the rising edge to its fall at the pin. No residue sampler is built, so its
       arrival before phase 2 inside the channel is not simulated: the transfer bench reads
       RES 0.5 ns before each boundary itself.

Findings on the built channel
-----------------------------

The first schematic channel was reviewed again against a changed plan (packet split, layout,
model, controller, noise and power budgets), and run on cases that no bench of the first channel
used: seven other currents, skewed process corners, a surge in the middle of a frame at 500 nA
and a current ramp. The findings and what covers them now:

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - With the trapezoidal method and a 1 ns step limit, a 0.8 ns step across the CLKD edge
       flipped the FIRE latch at sf, 1.62 V, -40 C and 7 nA, so FIRE rose in cycles where DEC
       stayed low and the endpoint INL read 0.47 % FS.
     - breaks count and inl
     - The channel transients use the gear method with a 0.5 ns step limit, a reltol of 3e-4
       and breakpoints around the internal CLKD edge (20 ps steps in the settle bench). The
       step-halving runs are recorded in the Channel blocks reference (Integration of the
       channel benches): at most 0.0024 packets at tt, ss_cold and ff_hot, against 0.005. Each
       channel bench counts the cycles in which FIRE and DEC differ.
     - rows fire_dec_transfer, fire_dec_settle and fire_dec_surge (0 at every corner); the
       recorded step-halving run; the transfer bench at the crossing sf_cold_low in the crossed
       configuration
   * - R11
     - The VG copy is a feedback amplifier with a MIM load and no figure showed its stability.
     - requirement of the check
     - The copy's loop is broken at its sense input (VSENSE, tied to VCOPY in the channel) by
       Tian's method, with the packet plate in phase 1 as its load.
     - row vgcopy_margin (vgcopy bench, at least 60 degrees at every corner and crossing)
   * - R12
     - A surge in the middle of a frame at 500 nA at ss_cold counted 0.75 packets more than
       the charge delivered (0.94 % FS).
     - degrades margin
     - While the integrator is saturated, VG is not held: each packet pulls it down and the
       clamp refills it slowly, so VG at the end of phase 1 stood above VG when the plate had
       left it, and a plate recharged to a running copy of VG removed less than it counts (an
       ideal copy gave 1.2 % FS at 100 nA and 1.6 % at 500 nA, surge bench, tt). The VG copy
       now holds VG from the moment the plate leaves it (hold switch on the plate's own phase
       2), so over a recovery the error sums to VG at the last packet less VG at the first.
     - rows surge_charge (100 nA) and surge_charge_high (500 nA) at every corner
   * - R13
     - Noise was 757 to 1184 electrons against the stretch limit of 500.
     - stretch row missed
     - The noise bench prints each device group's share; a budget and three recorded
       redesigns of the amplifier (Design failures). The amplifier alone cannot reach 500,
       because its input pair and the residue follower already take most of it.
     - noise bench (stretch row, printed), noise_stretch in the pending list
   * - R14
     - The packet subtractor was one 110-device cell, so the drawn packet would have held the
       logic too.
     - misses the layout plan
     - Three leaves: stepic_packet (plate and switches, drawn), stepic_phases and
       stepic_vgcopy (schematics).
     - the packet's own configuration (signoff/stepic_packet.toml)
   * - R15
     - The clamp's own row measured with no current drawn put the clamp deep in subthreshold.
     - wrong failure of a row
     - The row draws 10 nA from VG into a 200 fF stand-in for the next stage.
     - clamp_guard row of the clamp's configuration
   * - R16
     - Controller outputs that change on the rising edge race CLKD in the co-simulated run.
     - breaks inl with the controller
     - int_reset and fire_en change on the falling edge; bridge delays near the PDK's
       clock-to-output delay. The rule is written into the frame controller description.
     - logic bench (the edge of every change of int_reset and fire_en); controller bench with
       the controller co-simulated at every corner, bridges 0.36 ns in all
   * - R17
     - A VG copy allowed 5 mV off leaves 0.25 fC between packets after fired and quiet cycles.
     - degrades margin
     - The VG copy is now a two-stage follower whose output stage sits at the mirror's own
       current density, so it has no built-in offset, with a Miller capacitor, fed from a
       200 fF hold that samples VG as the plate leaves it (R12). The plate's return in phase 1
       was made faster, and the copy's pair and tail were widened, so that the copy settles
       inside phase 1 at ss_cold and at the crossing sf_cold_low.
     - rows vgcopy_error (at most 2 mV) and packet_history (at most 0.1 fC) in the
       packet_charge bench, at VG at rest and at its level after a surge, every corner and
       crossing

Findings on the signed-off channel
----------------------------------

The channel that met every binding row was read again as netlists and waveforms from a clean
CI run, with its verification cost, and run on cases that no bench used. These findings are
fixed, and the rest of that review's findings are taken with the circuit repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - Every channel bench simulated the 2.59 fF that Magic puts between the packet's plates,
       which the MIM model already holds. At ff_hot the channel ran 45.3 fC packets where the
       plate gives 42.8 fC, so 1 uA used 88 cycles of 100 instead of about 93, and the margin
       of packet_least and the surge recovery read optimistic.
     - figures optimistic at ff_hot
     - stepic/mim.py derives each drawn MIM cell's netlist from Magic's, dropping exactly the
       capacitors in parallel with each cap_mim_m3_1, and signoff's ``extracted`` key points
       the packet at it in the main and crossed configurations. The packet's own configuration
       keeps Magic's raw netlist and its ``tool:`` row.
     - every channel and block bench on the derived netlist; tests/test_mim.py (known plates
       and parallel capacitors, several MIMs in either order, garbled and plate-less netlists).
       In the CI run of commit 63e75ce the packet reads 49.9 fC at tt and 42.6 fC at ff_hot, 1 uA
       uses 94 of 100 cycles there, and surge recovery at ff_hot is 1.28 us
   * - R19
     - The packet deck held VG with an ideal source, so the model's packet at ff_hot differed
       from the channel's by most of the model agreement's error there, and the VG copy's rows
       were read on the same ideal VG.
     - degrades margin
     - The packet deck builds the integrator around the packet as the channel does (clamp and
       detector capacitance, amplifier, Cfb and OUT load, comparator, follower, wiring), drives
       it with 0.85 uA and a real surge, and reads the charge through the solver's own
       integral. The model takes its packets from there, and RES's lag behind the detector
       current from a deck of its own.
     - row model_agreement at every corner (0.080, 0.090 and 0.107 % FS at tt, ss_cold and
       ff_hot in the CI run of commit c67382b, the gap at ff_hot explained in the Channel
       blocks reference); rows vgcopy_error and packet_history from that deck at every corner
       and crossing
   * - R20
     - In the channel at ss_cold and 1 uA, VCOPY ended phase 1 after a fired cycle 1.8 to
       2.1 mV from the held VG (budget 2 mV), and packets after a fired cycle differed by 0.10
       to 0.14 fC from those after a quiet one.
     - degrades margin
     - The copy's load runs at 45 uA (90/1.25 um) with a 141 fF Miller capacitor, so it settles
       from the bottom plate's kick sooner, and its rows are read on the real virtual ground
       with the wiring estimates.
     - rows vgcopy_error and packet_history at every corner and crossing, vgcopy_margin (in the
       CI run of commit c67382b, 1.24 mV at ss_cold and 0.91 mV over the crossings against
       2 mV, and 0.052 fC at ff_hot and 0.088 fC at ss_hot_low against 0.1 fC)
   * - R21
     - The VG copy carried no wiring estimates, and no line between cells did except CLKD,
       while undrawn schematics must be simulated with them.
     - breaks a requirement of the check
     - Every internal net of the undrawn phase generator, VG copy and comparator carries an
       estimate with its reason beside it, and spice/stepic_channel.spice carries one on every
       line between the cells (stepic_wires, with the length behind each). The follower's and
       the feedback cell's estimates on RES, VG and OUT moved there, since those are lines
       between cells.
     - every channel bench; the packet, vgcopy and integrator_lag decks, which instantiate
       stepic_wires; the netlists under build/netlists
   * - R22
     - surge_charge at ss_cold read 0.94 % FS against 1 %, and charge integrals put 27.6 fC of
       the surge into the clamp's body there, of which the kit's DC body current over the
       recovery explained only a quarter.
     - degrades margin
     - The solver's charge integrals at each terminal put the loss in impact ionisation, three
       quarters of it inside the 100 ns surge while DET is held at vdet with about 4.2 V across
       the clamp, where 5 um fingers sat on a peak of the kit's body-current fit. The clamp is
       two 10/1 um fingers, and the surge deck reads the delivered charge from the solver's
       own integral.
     - rows surge_charge and surge_charge_high at every corner (at most 0.38 and 0.43 % FS, at
       ss_cold, in the CI run of commit c67382b); ``make surge_mismatch`` (five mismatch samples
       at ss_cold, recorded in the Channel blocks reference)
   * - R23
     - CI took 326 CPU-minutes, about three hours on a 2-core machine, and the transfer bench
       half of it at about 425 time points a clock cycle with the controller cosimulated.
     - a 2-core machine could not land work
     - The controller is cosimulated in a bench of its own, the transfer bench starts from
       sources after 25 cycles, the channel transients use KLU, and the phase generator has 48
       devices in place of 96. A budget of 2.5 CPU-hours for the whole run, with the
       step-halving check kept and no row's definition changed.
     - the CPU table of every bench run printed by CI and given in the README (CI run of commit
       63e75ce: 8591 s of user time, 2.39 CPU-hours, 19.8 minutes on 8 cores; CI run of commit
       4324b2d: 9199 s, 2.56 CPU-hours, 21.5 minutes); the step-halving
       record in the Channel blocks reference
   * - R24
     - The loop's phase margin was taken with OUT at 0.80 V only, while OUT moves over 0.56 to
       1.11 V.
     - untested range
     - The loop bench sets OUT at 0.56, 0.80 and 1.11 V in turn, and phase_margin_deg is the
       worst of the three.
     - row phase_margin at every corner and temperature
   * - R25
     - The amplifier's planted circuit fault (cascodes at L = 10 um in the schematic) was
       caught only by LVS, because every bench simulates the drawn amplifier.
     - a fault class not covered
     - A second circuit fault is planted in the comparator, an undrawn leaf, whose latch NMOS
       pair is entered as lvt devices. The cascode slip stays with the amplifier's
       configuration as an LVS case.
     - the fault comparator_latch_lvt of the main configuration, caught by row
       comparator_above_vdd (157 mV at ff_hot in a faults run of the comparator's rows and
       that fault alone)
   * - R26
     - At ff_hot the comparator's latch nodes overshot to 2.13 V every cycle with VDD at
       1.98 V, across thin-oxide gates.
     - reliability
     - The pair's drains lose their reset devices and charge through standard-Vt latch NMOS,
       the output reset devices have the least width, the inverters after the latch have lvt
       pull-ups, and the output latch drives both of its nodes at once, so that every node of
       the comparator stays within 0.1 V of the rails.
     - rows comparator_above_vdd and comparator_below_vss at every corner, on every net of the
       cell; tests/test_comparator.py holds the decision bench's list of nets to the schematic
   * - R27
     - The noise row left out the VG copy's noise sampled onto the plate and the hold's kT/C,
       while the datasheet said they were in it.
     - figure misread
     - noise_e includes every term that the bench estimates.
     - row noise (stretch)
   * - R30
     - A packet deck with the amplifier in place but no detector current lifts OUT by 0.25 V a
       packet, so its pattern drives OUT out of the window by the third packet and the
       amplifier saturates.
     - packet figures misread
     - The detector current (0.85 uA) and the comparator choose the packets together, so OUT
       stays inside the window. The deck prints OUT's low end ahead of each clock edge and its
       highest level.
     - row packet_out_window (OUT inside 0.56 to 1.05 V) at every corner and crossing, and in
       the packet's own configuration
   * - R31
     - Two surges 3 us apart at 900 nA: counting at tt had not recovered 2.6 us after the
       second surge, because 900 nA leaves about 0.4 uA of packet rate to count out about
       1.5 pC, and the datasheet gave recovery at 100 nA only.
     - missing characterisation
     - The surge deck takes a second surge and a longer record as parameters, and the post
       times recovery after the last surge. The datasheet gives recovery time and counted
       charge against background current, and the count through two surges at 900 nA.
     - ``make surge_currents`` and ``make surge_twice``, recorded in the datasheet's surge
       section
