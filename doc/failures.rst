Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from
the schematic, in the bench and corner named.

Residue follower outside the native device's model bins
-------------------------------------------------------

The first follower used an nfet_03v3_nvt of L = 1 um, and ngspice stopped with "could not find
a valid modelname". The PDK bins this device only for L from 0.5 to 0.908 um, with fingers of
at least 4 um for the long bin. The follower now uses L = 0.8 um (clear of the 0.5 um bin's high
threshold) and fingers of 5 um.

Residue follower too slow into 1 pF
-----------------------------------

With a 20 uA sink and W = 10 um, RES took 13.7 ns at tt and 15.1 ns at ff_hot to settle to 1 mV
after a 0.25 V step at OUT (buffer bench), against a 10 ns budget. The follower's
transconductance was too low for 1 pF. The sink was raised to 30 uA and W to 20 um, which gives
7.3 to 9.5 ns over the three corners at a cost of 18 uW.

Reset settling close to its budget
----------------------------------

With a 0.42/0.5 um reset switch, OUT took 77 ns to settle onto VG at ss_cold (feedback bench),
close to the 100 ns budget. The switch length was cut to 0.3 um, which gives 51 ns. Leakage is
unaffected because the open switch sees its gate 0.55 V below its source.

Surge charge undercounted
-------------------------

After a surge, VG sits near 0.9 V while packets fire every cycle. With the top plate
recharged to VCM, each packet removed 50 fF x (VG - VCM) more than the 50 fC it counts, and
the surge bench at tt counted 35.7 packets against 41.5 delivered (7.3 % FS). The surge rows
passed, because they look only at VG and at windows that start after recovery. The top plate
is now recharged to VCOPY, a copy of VG. The surge bench prints the counting error, and the
row surge_charge holds it to 1 % FS.

Native follower for the VG copy
-------------------------------

The first VG copy was a native nfet_03v3_nvt pair with a PMOS mirror. Its output device ran
with Vds equal to its own Vgs, about 0.1 V, and the copy sat 46 mV above VG (packet_charge,
tt). It was replaced by a pfet_01v8_lvt pair with an NMOS mirror whose diode sits near VG at
rest, so both sides of the mirror see the same drain voltage.

Recharge switch off at VG = 1.0 V
---------------------------------

With VG at 1.0 V the packet was still 43 fC where 50 was meant (packet_charge, tt). The NMOS
recharge switch, with its source near 1 V and body effect, stopped conducting once the bottom
plate lifted TOP, and TOP ended phase 1 at 1.43 V. A pfet_01v8_lvt on PH1B was added in
parallel, as on the VG switch.

VG copy too slow for the recharge kick
--------------------------------------

The bottom plate's return to VREFP kicks VCOPY by about 0.15 V. With a 10 uA tail the copy
recovered with a 5.3 ns time constant and was still 23 mV high when phase 1 ended, so a packet
after a fired cycle was 0.55 fC smaller than one after a quiet cycle. At ss_cold, where the
bottom plate ramps over 9 ns, this put the surge counting error at 0.999 % FS. The pair was
widened to 32/0.5 um and the tail raised to 40 uA. The spread is now 0.02 to 0.05 fC and the
surge error 0.57 % FS at ss_cold.

Noise above the stretch limit
-----------------------------

The noise bench gives 757 to 1184 electrons per frame against 500. About 60 % comes from the
OTA's NMOS fold sinks (M3, M4), whose transconductance at 48 uA exceeds that of the input
pair. Less sink transconductance (longer devices or degeneration) must
fit the 0.23 V fold headroom at ss_cold. The three redesign attempts are below.

Clamp row refused without a supply
----------------------------------

The first sign-off run of the drawn clamp ended with an error on its clamp_guard row, because
the bench never uses {vdd} while the corners set it. The clamp has no supply pin, and its gate
bias of 1.85 V comes from the bench at every corner. The row now gives that as its reason, and
the run passes.

Fold bias drifting with the corner
----------------------------------

With the sinks degenerated, the folds were first biased from a long diode-connected NMOS (L = 7
um). The folds then sat at 0.34 V at ss_cold and 0.46 V at ff_hot, because the cascode's
weak-inversion Vgs moves with temperature while the long diode's does not, and at ff_hot the
NMOS cascode left saturation at OUT = 0.5 V (ota_swing, 27.6 dB). The fold bias is now a
replica, a diode at the cascodes' current density on 54 um of res_high_po, which holds the
folds at 0.33 to 0.36 V and tracks the sink resistors.

Noise attempt 1: degenerated fold sinks
---------------------------------------

The sinks (8/0.5 um) got 3.3 kohm of res_high_po in their sources, the folded branches went
from 16 to 11 uA and the tail from 48 to 64 uA, with the replica fold bias above. The noise
bench gave 660 electrons at tt, 511 at ss_cold and 823 at ff_hot, against 961, 757 and 1184
before. The lowest gain over the output window fell to 58.4 dB at ff_hot (ota_swing, limit 60),
because the shorter sinks and the higher fold lowered the output resistance.

Noise attempt 2: bias filter and larger sinks
---------------------------------------------

A 1 pF PMOS capacitor on BIASP and 12/0.75 um sinks were added to attempt 1. Noise was 651 at
tt, 505 at ss_cold and 811 at ff_hot, but the larger sink gates slowed the mirror pole and the
phase margin with 40 fF at OUT fell to 58.4 to 60.9 degrees (ota_loop, budget 65). Lengthening
the input pair to 1 um, to raise the gain instead, raised the noise to 894 at ff_hot, because
the pair's gate capacitance multiplies the amplifier noise.

Noise attempt 3: less tail current
----------------------------------

The tail went back to 56 uA with 10/0.5 um sinks and the BIASP filter kept. Every block and
channel row is met, with noise at 670 at tt, 519 at ss_cold and 836 at ff_hot (845 with the VG
copy's sampled noise). The input pair alone gives 426 at ff_hot and the rest of the channel
outside the amplifier about 430, so the limit of 500 is out of reach by changes to the
amplifier alone. This design is kept and drawn.

First DRC of the drawn packet
-----------------------------

The first packet layout failed capm.11 and capm.2b, because TOP's metal3 landing under the
plate sat 0.4 um from the bottom plate where 1.34 um from the MIM is needed. The stack now sits
1.3 um below the plate. The unused second gate contact of each switch was below the metal1
minimum area (met1.6), so each device is placed with its gate contact on one side only. With one
contact the PDK's cell moves the diffusion off the ring's centre, and source and drain bars
drawn at the ring's centre came within 0.085 um of the gate pad (met1.2), so the script now
reads every terminal from the placed cell before it draws a wire.

Packet over its limit on the extracted layout
---------------------------------------------

The extracted packet gave 52.68 fC at tt against 49 to 51 (packet_charge bench in the
signoff run of the packet's own configuration), where the schematic gives 50.10. Magic's extraction with the PDK's
rules adds 2.59 fF from TOP to BOT, counting the metal4 contact plate over the bottom plate's
metal3 as wiring although the capm plate between them is TOP and the MIM model already holds
that capacitance. The same decks with that one capacitor removed give 50.11 fC at tt and
42.85 fC at ff_hot. The layout is unchanged. Fix: every configuration that simulates the channel now runs the
packet through a netlist that stepic/mim.py derives from Magic's at build time, dropping
exactly the capacitors in parallel with each cap_mim_m3_1, and packet_trim there reads 49.97 fC
at tt. The packet's own configuration keeps Magic's netlist, so its packet_trim stays missed
there while Magic counts that capacitance.

Pair rows beyond the latch-up tap distance
------------------------------------------

The amplifier's placement before wiring had one TAIL tap row, under the lower pair row, so the
upper row lay up to 22 um from an n-tap. Magic's full rules, which the sign-off DRC runs,
reported 13 LU.3 errors (at most 15 um). The drawn layout has a TAIL tap row below and above the
pair, a VDD tap row under the PMOS cascodes and a substrate tap row above the NMOS cascodes, and
its DRC is clean.

Light-load unity gain of the first drawn amplifier
--------------------------------------------------

The first wired layout gave 68.9 MHz of loop unity gain with 40 fF at OUT at ff_hot (ota_loop
bench run by ``signoff sim`` with the amplifier's layout key set), against the 70 MHz budget.
The single-finger PMOS cascodes doubled the drain junction on OUT and MIRROR, and the OUT straps
crossed the cascode gates. The cascodes are now two-finger units with the drain in the middle,
and OUT runs outside the diffusions, which gives 82.7, 101.4 and 70.9 MHz at tt, ss_cold and
ff_hot.

Light-load phase margin of the drawn amplifier
----------------------------------------------

On the extracted layout the loop phase margin with 40 fF at OUT is 64.3, 62.8 and 65.3 degrees
at tt, ss_cold and ff_hot (ota_loop bench run by ``signoff sim`` with the amplifier's layout key
set), against 67.5, 66.6 and 68.1 on the schematic and the design budget of 65. Each folding
node carries about 28 fF and MIRROR 13 fF, mostly the fingers' own contact columns and the
straps across the interdigitated rows, and removing those capacitances from the extracted
netlist restores about 3 and 2 degrees at ss_cold. Spreading the two folding lines by 2 um gained
0.3 degrees. The block's own row, at full load, holds at 74.7 degrees or more, and the light-load
margin is left to the amplifier's design.

VG copy offset
--------------

The first VG copy, a five-transistor follower, sat 7 mV above VG at rest and up to 15 mV below
it at VG = 1.0 V (packet_charge, tt), against the 2 mV that keeps a packet after a fired cycle
within 0.1 fC of one after a quiet cycle. Its gain of about 30 was too low for the drain
voltages of its mirror, which differ as VG moves. The copy is now a two-stage follower. Its
NMOS output device runs at the mirror's own current density, so the first stage sees equal
drains and the copy has no built-in offset. The error is now under 0.1 mV at rest and 0.6 mV at
VG = 1.0 V at tt (vgcopy bench).

VG copy still settling when phase 1 ends
----------------------------------------

With the two-stage copy, VCOPY was still 5.3 mV off when phase 1 ended at ss_cold, and a packet
after a fired cycle differed by 0.28 fC from one after a quiet cycle (packet_charge). The
bottom plate's return to VREFP was ramped over 9 ns at ss_cold by a long PMOS driver, so the
copy had only 6 ns left to settle. The ramp driver in stepic_phases was shortened to L = 0.5 um
with 9 fF of ramp load, and the copy's Miller capacitor was set to 150 fF. The error is now
1.5 mV and 0.07 fC at ss_cold.

VG copy above its headroom
--------------------------

At ss_cold the copy could not follow VG = 1.0 V: its lvt input pair needs 0.6 V of gate drive at
-40 C, which left 15 mV across the tail device at 1.62 V. VG never reaches 1.0 V at that corner,
because the clamp holds it near 0.79 V while packets fire after a surge. The packet bench
therefore raises VG to the clamp's own level (its source with vdet on the drain and 1.1 uA drawn)
plus 50 mV, at most 1.0 V, and checks the copy there.

VG copy disturbing the virtual ground
-------------------------------------

With a 32/1 um input pair in the copy, vg_settle grew from 11 to 24 ns at tt (settle bench).
When the plate's return kicks VCOPY in phase 1, the copy's tail node moves and couples into VG
through the gate of the input device on VG, 22 ns after the packet. The pair was narrowed to
16/1 um and its VG input now reaches the gate through 20 kohm of res_high_po with 50 fF of MIM
to VSS. vg_settle is back to 10 to 14 ns at tt. The held copy later replaced both: its hold
switch is open in phase 1, so the tail's kick cannot reach VG, and its pair is 32/1 um again
(see Held copy slow at high VG at a crossing).

Loop bench operating point lost at 85 C
---------------------------------------

The loop bench set OUT near 0.80 V with 10 Gohm across Cfb and 25 pA drawn from VG. With the
drawn clamp, VG leaks tens of pA at 85 C, OUT went to the rail and the loop crossover was not
found at tt and 85 C. The bench now uses 100 Mohm and 2.5 nA, which hold OUT at 0.80 V within
1 mV, with the pole at 8 kHz far below the crossover.

Noise post on the drawn blocks
------------------------------

Once the amplifier and the clamp were drawn, the noise post failed: the extracted clamp's
devices appear as separate fingers and the amplifier's devices are numbered x0, x1 and so on,
so the schematic groups were not found. The post now sums every clamp term and, for a drawn
amplifier, reads the amplifier as one group.

Surge charge counted at 500 nA
------------------------------

After the VG copy was made accurate, a surge at 500 nA counted 0.99 packets more than the charge
delivered at tt (1.24 % FS, surge bench, row surge_charge_high), and the surge at 100 nA 0.95
packets more at ff_hot (1.20 % FS, row surge_charge, 0.14 % FS on the first cut). With
an ideal VG copy in a test deck the error grows to 1.2 % FS at 100 nA and 1.6 % at 500 nA, so
the copy's accuracy is not the cause. While the integrator is saturated, VG is not held by the
amplifier: each packet pulls it down, and the clamp refills it along a slow, subthreshold curve,
so VG at the end of phase 1 stood several mV above VG at the end of phase 2, when the plate left
it. A packet removes (VREFP - VREFN) x Cpkt + (VG when the plate leaves - the plate's recharge
level) x Cpkt, so a copy that followed VG continuously made every recovery packet smaller than
the charge it counts. The first-cut copy sat 15 mV below VG at 0.9 V, which cancelled part of it.
Making the copy accurate was recorded as the first attempt; it made the error larger, because
the copy was right and the level it copied was not.

Fix: the VG copy now holds VG as it was when the plate left it. A hold switch on the plate's
own phase 2 joins VG to a 200 fF hold capacitor, and the follower copies the held level. Over a
recovery the second term then sums to VG at the last packet less VG at the first, zero once the
channel is back at rest. Surge bench, extracted core, final design, in the CI run: 0.39 % FS at
tt, 0.94 at ss_cold and 0.37 at ff_hot at 100 nA; 0.57, 0.72 and 0.30 % FS at 500 nA. Now the
count falls short of the charge rather than above it (see Surge charge lost in the clamp).
The figure's own resolution is
about 0.4 % FS at 100 nA: the post takes the packet's size from the one 4 us frame before the
surge, where the residue's few hundredths of a packet weigh against only 7 to 9 packets.

Hold switch outside the lvt PMOS model bins
-------------------------------------------

The first hold switch used a pfet_01v8_lvt of L = 0.15 um, and ngspice stopped with "could not
find a valid modelname": the PDK bins that device from L = 0.35 um. The hold switch's PMOS is a
standard pfet_01v8 of 0.15 um, which conducts near VG = 1.0 V, where the NMOS is weak.

Held copy slow at high VG at a crossing
---------------------------------------

With the hold in place and the 16/1 um input pair, a packet after a fired cycle differed by
0.146 fC from one after a quiet cycle at sf_cold_low with VG at 0.88 V (packet_charge, crossed
configuration, against 0.1). At 1.62 V and -40 C with slow PMOS, the pair's gate drive and the
tail's saturation voltage left the tail in triode near VG = 0.9 V; the copy lost gain, was kicked
8 mV below VG when the plate returned and recovered with a 5 ns time constant, while after a
quiet cycle it sat 2 mV above VG. Widening the tail and its mirror alone (32/2 um) gave
0.121 fC. Widening the pair to 32/1 um as well gave 0.042 fC but cut the copy's phase margin to
54.7 degrees at ss_hot_low; a 200 fF Miller capacitor restored 65.7 degrees but slowed the copy
back to 0.094 fC. The copy now has the 32/1 um pair, a 32/2 um tail, a 173 fF Miller capacitor
and 8.6 kohm in series with it: 0.071 fC at sf_cold_low and 65.2 degrees at ss_hot_low with the
96/2 um load of that step (0.070 fC and 67.2 degrees with the final load, CI run).

Load of the VG copy riding on its bias line
-------------------------------------------

With the wider tail and mirror, the copy's 30 uA load was a 96/2 um PMOS, and the packet after
a fired cycle differed by 0.105 fC from one after a quiet cycle at ff_hot_passives_high with VG
at 0.99 V (packet_charge, crossed configuration, against 0.1). The plate's return kicked VCOPY,
the load's gate-drain capacitance carried the kick onto PBIAS, and PBIAS, with about 1.6 pF of gates
on a 5 uA diode, took two cycles to come back, so the copy sat 0.6 mV lower one cycle after a
packet than two cycles after. A 1 pF MIM from PBIAS to VDD left it at 0.105 fC. A 48/1 um load,
a quarter of the gate area, gave 0.076 fC, but its output conductance moved VCOPY 5.2 mV off VG
at VG = 0.45 V and ff_hot (vgcopy bench, dc). The load is now 72/1.5 um: 0.086 fC at
ff_hot_passives_high, 2.1 mV dc at VG = 0.45 V at the fast hot crossings (0.56 mV at the rest
level, 0.55 V), and 67.2 degrees of phase margin at ss_hot_low.

Surge charge lost in the clamp
------------------------------

After the hold was in place, the surge bench still counted fewer packets than the charge
delivered, most at ss_cold: 0.75 packets fewer at 100 nA (0.94 % FS against 1.0) and 0.58 at
500 nA. A deck with a zero-volt source between the clamp and VG, and the currents of DET and of
that source integrated by the solver itself, showed 28.8 fC of the 1.1 pC surge entering DET and
never reaching VG at ss_cold and 500 nA, while DET and VG returned to the same voltages; in the
quiet frames before and after, the two agreed within 0.1 fC. The lost charge leaves through the
clamp's body while its drain sits 3 to 4 V above VG, as impact-ionisation current, which is
strongest at -40 C. (Integrating that spiky source current with the trapezoidal rule instead
gave a false 1 % loss in the quiet frames as well.) Not changed: a longer or slower clamp costs
noise and surge voltage, and the row is met at every corner. The rest of the error is the
figure's own resolution at 100 nA (see Surge charge counted at 500 nA).

Channel transients not converged in the solver's tolerance
----------------------------------------------------------

Halving the transfer bench's 0.5 ns step limit moved D by up to 0.017 packets at ss_cold,
against the 0.005 that the channel benches are held to. A one-frame deck at 1 uA and ff_hot
showed why: with ngspice's default reltol of 1e-3, D read 88.230, 88.215 and 88.151 packets at
0.5, 0.25 and 0.125 ns, so the step limit was not what set the error. With reltol = 1e-4 the
same deck read 88.1640 to 88.1644 at 1, 0.5, 0.25 and 0.125 ns, and with 3e-4 it read 88.155 at
0.5 ns and 88.154 at 0.25 ns. The transfer and surge benches now set reltol = 3e-4, which costs
about 1.4 times the CPU of the default.

First packet after power-up
---------------------------

With the frame controller co-simulated, FIRE_EN stays low through the 8 reset cycles and the
first frame starts one cycle after it rises, so the first packet falls in the first counted
frame. In the transfer bench at tt that packet moved OUT down by about 0.2 V instead of up by
0.25 V, and D in the 10 nA frame read 2.48 packets against 0.80 (inl 1.99 % FS). The VG copy's
hold capacitor is joined to VG only during phase 2, so before the first packet it held its
power-up level. In the earlier benches RST fell after 5 cycles with FIRE_EN already high, and
the start-up packets that set the hold came before the first frame. Fix: a small switch joins
the hold to VG while RST is high, so the first packet after reset finds VG's rest level. The
same deck then read a first step in RES of 0.219 V, one packet.

Start-up packets in the first frame
-----------------------------------

With the hold fixed, the 10 nA frame still read 0.10 packets low at tt and ss_cold (frame error
0.086 and 0.149 % FS). After reset OUT sits at VG's level, below the window, and the first
frame holds the two start-up packets that lift it in. The count weighs each of them as one
packet, while the residue term converts the same rise of OUT at the nominal RESIDUE_STEP. The
drawn packet is 52.6 fC at tt, so the two disagree by 2 x 0.05 packets. In later frames OUT
starts and ends inside the window and the residue term is small. The transfer bench now lets
the controller's first frame pass as start-up and measures the five frames after it.

Phase generator's edges in the channel transients
-------------------------------------------------

The first phase generator had 96 transistors: a four-inverter delay line with two buffers, a
master-slave FIRE flip-flop, and cross-coupled NOR pairs whose outputs and feedback each passed
through two or three inverters. A 2.2 us channel deck at 1 uA (five reset cycles, then FIRE_EN
high, the transfer bench's integration settings) took 286 accepted time points a cycle at tt and
279 at ss_cold, in 69 and 63 s of analysis. About 80 of those points are the 0.5 ns step
limit's own floor, and most of the rest fall within 6 ns of each clock edge. CLKD also came only
1.91 ns after CLK at ff_hot (packet_timing), 0.41 ns after the decision limit where 0.5 ns is
needed.

The generator was redesigned with 48 transistors, so that each phase line is driven by the
gate that decides it. The delay line is one slow inverter (an nfet of 0.42/7 um into 9 fF of
MIM) and one restoring inverter. FIRE is held by a latch that is open while CLKD is low, with
DEC and FIRE_EN in its clocked NAND, instead of a flip-flop. DEC changes only after a rising
edge of CLK and CLKD stays high through phase 2, so FIRE cannot change during a packet, and the
latch's state is settled before CLKD rises instead of being resolved on that edge. PH2B is a
NAND of CLKD, FIRE and PH1B, and PH1 a NOR of CLKD and PH2. The bottom plate's pair follows
the top pair: PH1L is driven from a NAND of PH2B and PH2LB, and PH2L from a NOR of PH1 and a
delayed PH1LB. The long devices of these gates set the non-overlaps. The PH1L and PH1LB drivers
and their 9 fF ramp loads are unchanged.

The first cut (slow-stage nfet 0.42/8 um, pfet 0.42/4 um, feedback devices 0.3 to 0.5 um long)
held CLKD high 9.2 ns after CLK fell and gave 0.22 to 0.53 ns of non-overlap at tt. With longer
feedback devices the second cut gave 0.60 to 0.73 ns at ff_hot and CLKD 2.16 ns after CLK
there, but at ss_cold the bottom plate's return started 1.6 ns later in phase 1 than before,
and packet_history rose to 0.099 fC (vgcopy_error 1.79 mV), because the slow stage's 0.6 um
pull-up held CLKD high 3.1 ns after CLK fell. The final design shortens that pull-up to
0.3 um, the NOR devices of PH1 to 0.55 um, and widens PH2L's pull-down.

====================================== ============= ============= ====================
Figure (bench)                         Before        After         Corner
====================================== ============= ============= ====================
CLKD after CLK (packet_timing, ns)     2.51, 3.67,   2.79, 3.86,   tt, ss_cold, ff_hot
                                       1.91          2.12
non-overlap 1 to 2 (packet_timing, ns) 0.61          0.62          ff_hot
non-overlap 2 to 1 (packet_timing, ns) 0.63          0.59          ff_hot
lowest non-overlap over the nine       0.62          0.62          crossings
crossings (packet_timing, ns)
vgcopy_error (packet_charge, mV)       1.48          1.55          ss_cold
packet_history (packet_charge, fC)     0.068         0.070         ss_cold
packet_history (packet_charge, fC)     0.071         0.093         sf_cold_low
time points a cycle (channel deck)     286, 279      241, 238      tt, ss_cold
analysis time (channel deck, s)        69, 63        33, 36        tt, ss_cold
====================================== ============= ============= ====================

The packet at VG after a surge moved against the packet at rest: it reads 0.12 fC less at tt,
0.26 at ss_cold and 0.24 at ff_hot (packet_charge), where it read 0.07 fC more, 0.05 less and
0.11 more before, and the charge injection into VG grew from -0.04 to -0.07 fC at tt. Faster
PH2B and PH1B edges did not bring it back, so the cause is not yet located, and the surge rows
must be run again on this design. packet_timing's fire_delay_ns now reads 201.5 ns, because the
latch is open at the operating point and FIRE starts high, so the bench's second rising edge of
FIRE is that of cycle 9. The bench's nodeset on the flip-flop's S1 node is ignored. Neither is a
row.

Verification cost over its budget
---------------------------------

The whole of ``.ci/run`` took 326 CPU-minutes of user time, about three hours on a 2-core
machine, against a budget of 2.5 CPU-hours. The transfer bench took half of it, at 984 CPU-s a
run and 425 accepted time points a clock cycle with the controller cosimulated (figures at tt,
Verification cost).

The first attempt moved the cosimulated controller into a bench of its own (controller, its
reset and first frame) and let the transfer bench start from sources after 25 cycles, as the
other channel benches do, so its record fell from 24.45 to 21.02 us. The transfer bench then took
543 CPU-s at tt and 257 points a cycle, with D within 0.001 packets of the earlier frames at the
same currents. KLU was switched on for the channel transients and the packet deck. It gave the
same figures and took the packet deck from 122 to 94 CPU-s. On the channel transients it left
the iterations and points as they were and shortened only the matrix factor and solve, about 2
to 3.5 % of the CPU, because most of their time is spent loading the devices.

The second attempt redrew the phase generator with 48 devices in place of 96 (Phase generator's
edges in the channel transients). With KLU the transfer bench took 227 CPU-s at tt and 224
points a cycle, the surge bench 109 and 126 CPU-s at ss_cold, and the settle bench 85 CPU-s a
run at tt. Judging fire_dec_settle at the three temperatures of vg_settle removed one
duplicate settle run at every corner.

The third attempt was aimed at the guard breakpoints. Two sources with 0.9 ns edges, which put a
breakpoint every 0.45 ns from 1.5 to 4.65 ns after each CLK edge, cut the iterations by 5 to 8 %
on the first phase generator, but at sf_cold_low one packet moved from the 500 nA frame of the
agreement deck to the 100 nA frame against the old spacing. Removing the guards with the latched
phase generator cut the points a cycle at tt from 224 to 177, but D at 1 uA moved by 0.010 packets
against the guarded run, and the CPU did not fall measurably (237 against 227 CPU-s at tt, with
other runs sharing the cores). On the first phase generator the same removal had cut the points
by 15 % and raised the rejected steps by 12 %. The three guard sources stay.

The accuracy check then asked for a tighter tolerance (Channel transients not converged with the
latched phase generator), and the CI run of commit 33ffff1 took 9466 s of user time (2.63
CPU-hours) and 22.6 minutes on 8 cores, with the controller bench at 247 CPU-s a run over two
frames. That run failed at its last step, because the cost report took a planted fault's own
log for a bench run, and the report was mended. The controller bench was then cut to its reset
and first frame, at 1 uA, which still checks the count of a whole frame and reaches the count's
high bits. The CI run of commit 63e75ce took 8591 s of user time (2.39 CPU-hours, within the
budget) and 19.8 minutes on 8 cores. The CI run of commit 4324b2d, with the same benches and
time points, took 9199 s (2.56 CPU-hours, 2 % over) and 21.5 minutes, so the budget is met only
within the run-to-run spread of the shared machine. The transfer bench still takes more than its
300 CPU-s a run, and each bench against its target is given in Verification cost.

Channel transients not converged with the latched phase generator
-----------------------------------------------------------------

With the 48-device phase generator, KLU and reltol 3e-4, halving the transfer bench's step
limit moved D by 0.009 packets at 1 uA and 0.008 at 500 nA at tt, and by 0.013 between 0.25 and
0.125 ns, against 0.005. The FIRE pattern was the same but for one packet moved by a cycle in two
places, and RES drifted apart steadily within each frame, by 1.7 mV over the 500 nA frame, so
each packet's charge carried an integration error of about 0.01 fC. Its sign changed with the
current, and a smaller step limit alone did not remove it. Its cause was not located further.
With the same tolerance the first generator had moved D by at most 0.0024 packets, and the new
one drives its phase lines from the NAND and NOR gates that decide them, with slower edges than
the first generator's inverter chains. With reltol 1e-4 the same halving moved D by
at most 0.003 packets at tt, and D at 0.5 ns agreed with the 0.125 ns run at reltol 3e-4 within
0.003 packets. Every channel transient now uses reltol 1e-4, which costs about 1.2 times the CPU
of 3e-4 (312 against 258 CPU-s for the transfer bench at tt).

Comparator nodes past the rails
-------------------------------

The first comparator took its nodes up to 227 mV above VDD and 174 mV below VSS (decision
bench, 227, 220 and 201 mV above at tt, ss_cold and ff_hot, and 114, 174 and 89 mV below).
Four mechanisms did it. The reset devices on the pair's drains and on the latch outputs put
their channel and overlap charge into nodes that sat at VDD as CLK rose, and the pair's own
channel, forming as the tail fell, drew charge from the drains and lifted them further, 187 to
218 mV above VDD. The NOR latch's stacked pull-ups left their middle node floating at VDD
whenever DEC was already low, and CLR_DEC rising lifted it by up to 196 mV. DECB falling fast
pulled DEC below VSS through the NOR's gate-drain capacitance before DEC rose (116 mV at tt), and
the latch outputs' fast fall did the same to the inverters after them. The figures after the
first sentence come from the decision bench's stimulus, run on each schematic in turn.

The first attempt removed the drain reset devices, so that the drains charge through the latch
NMOS to about a threshold below VDD, and replaced the NOR latch by cross-coupled inverters that
NMOS pull-downs set and clear against them. With lvt latch NMOS the drains still settled within
about 80 mV of VDD at ff_hot before the first edge, and the pair's turn-on lifted them 116 mV
above VDD. A ratioed latch needs weak keepers, and a weak keeper whose input falls fast lets its
output dip: DECB reached 113 mV and CLR_DEC 103 mV below VSS at ss_cold.

The second attempt made the latch NMOS standard Vt, which keeps the drains at least 0.29 V
below VDD at ff_hot, and slowed the latch's edges with weaker set devices and keepers. The dips
grew, because a weaker keeper answers later: DECB went 125 mV below VSS at ss_cold with set
devices of W 0.5 and keepers of L 0.3, and 138 mV with W 0.42 and L 0.5, where the decision took
1.51 ns at ss_cold.

The third attempt went back to NOR gates, with the feedback PMOS at the top of each stack. The
middle node then floats at VDD as DECB rises after a clear, and it was lifted 163 to 211 mV above
VDD.

The latch now drives both of its nodes at once. SET_DEC pulls DECB down through an NMOS and lifts
DEC through an NMOS follower, and CLR_DEC does the opposite, so neither node is left to a keeper
while the other moves, and the keepers are minimum inverters. With standard-Vt pull-ups in the
inverters that make SET_DEC and CLR_DEC, CLR_DEC still went 81 to 91 mV below VSS at ss_cold
for several sizes, because the latch output falls faster than the pull-up turns on. Pull-ups
of lvt devices start sooner and leave 52 mV. With the tail device at W 2 rather than 4, TAIL
dips 61 mV below VSS at ff_hot where it dipped 75 mV. Every node now stays within 64 mV of the
rails at the three corners and the nine crossings, and the decision takes 0.82 ns at ss_cold.

Packet charge read from the current's samples
---------------------------------------------

With VG driven by the integrator, the packet deck first read each cycle's charge with ``meas
integ`` of the ammeter's current, as the deck with an ideal VG had. At tt the same transient read
49.811 fC at a 20 ps step, and 49.918 fC under the channel's gear integration at a 0.1 ns step.
The same cycles integrated by the solver itself, through a current-controlled source into a
capacitor of its own, read 49.799 and 49.795 fC. The trapezoids through the sampled current do
not follow the solver's own update across the packet's fast edges, and the error moved with the
step from 0.01 to 0.1 fC, more than the packet_history budget allows. The deck now reads the
solver's integral. Step limits of 0.5, 0.25, 0.1 and 0.05 ns then agree within 0.010 fC on the
packet and 0.0012 fC on packet_history at tt (``signoff sim`` runs of the packet deck at commit
c60d9e0 and their copies with the step limit changed), and the deck runs at 0.25 ns.

Packets after a quiet cycle at the level that VG keeps after a surge
--------------------------------------------------------------------

The first version of the packet deck with a real surge set FIRE_EN low for two cycles after it,
to take packets after a quiet cycle at that level as the ideal-VG deck had. They took 1.98 fC
more than the packets after a fired cycle at tt. After a surge the amplifier is saturated and
the clamp holds VG, which climbs by about 40 mV over each cycle as DET's charge flows in, so a
held level one cycle older is 40 mV below VG when the plate next joins it. In the channel no
cycle after a surge is quiet until the surge has been counted out, because OUT stays below VTH,
so the deck reads only packets after a fired cycle there, together with the copy's error.
packet_history is the difference at rest.

VG copy still settling with a real virtual ground and wire loads
----------------------------------------------------------------

On the packet deck with VG driven by the integrator and the wiring estimates of every undrawn
cell and of the lines between cells, VCOPY stood 1.58 mV from the held level where phase 1
ended after a fired cycle at ss_cold, and 1.86 mV after the surge, against 2 mV. About 2 ns
into phase 1 the bottom plate's return to VREFP kicks VCOPY by 40 mV, and the copy had 15 ns to
settle from it. Cutting the Miller capacitor from 173 to 120 fF gave 0.90 and 1.18 mV, but left
54 degrees of margin at ff_hot against 60. Raising the load from 30 to 45 uA at L = 1 um with a
141 fF Miller capacitor gave 0.79 and 0.96 mV and 70 degrees, but the short load's current then
moved with VCOPY, and the copy's dc offset at VG rest grew to 1.46 mV at ff_hot (5.2 mV at
0.45 V). The same current at L = 1.5 um removed the offset, but its larger drain slowed the
copy to 1.24 and 1.37 mV. At L = 1.25 um (90/1.25 um) the copy reads 1.06 and 1.16 mV at
ss_cold with 67 degrees at ff_hot and at most 0.35 mV of dc offset at rest. These figures are
from ``signoff sim`` runs of the packet and vgcopy decks with the first comparator. With the
comparator that keeps its nodes inside the rails the worst figure is 1.25 mV at ss_cold and
0.92 mV over the nine crossings.

Model agreement behind a step of detector current
-------------------------------------------------

With the packet read by the solver on a real virtual ground, 0.05 to 0.1 fC below the ideal-VG
deck's figure, model_agreement read 0.136 % FS at tt, 0.129 % at ss_cold and 0.177 % at ff_hot
(``signoff sim`` runs of the agreement bench), where the CI run of commit 63e75ce had read 0.054,
0.088 and 0.037 %. The frames at 500 nA and 1 uA start as the bench steps the current, and the
error grew with the step: at ff_hot D was 0.089 packets low at 500 nA, 0.142 low at 1 uA and
0.002 at 100 nA, whose frame starts at its own current. Over the 1 uA frame less its first ten
cycles the channel and the packet deck agreed within 0.03 packets. RES trails the detector
current, because VG stands a little higher while OUT ramps and that charge waits on the
detector's capacitance, and the follower adds its own delay. The higher packet of the ideal-VG
deck had hidden this. The model now takes that lag (res_lag_ns) from the integrator_lag deck,
7.0 ns at ff_hot, and the agreement there reads 0.077 % FS.

Surge charge lost while DET is held at vdet
-------------------------------------------

The surge bench counted less than the charge delivered: 0.70 % FS at ss_cold, 0.46 at tt and, at
500 nA, 0.77 at ss_cold (rows surge_charge and surge_charge_high, extracted clamp, amplifier and
packet, commit 859bf6c). To see where the charge goes, copies of the bench's run decks at 100 nA
(tt, ss_cold, ff_hot) and 500 nA (ss_cold) put a zero-volt source at each terminal of the
extracted clamp's four fingers, with the wiring capacitance left outside, and each source's
current fed a 1 pF capacitor, so that the solver integrated the terminal charges with its own
method. The fingers' DC body currents (impact ionisation, GIDL and the junctions) were saved as
well, and the rest of the body's charge is displacement. Over the record the body takes 19.7 fC
at tt, 27.0 at ss_cold and 15.8 at ff_hot, and 27.8 at ss_cold and 500 nA. Impact ionisation is
all of it but 0.06 to 0.09 fC of junction leakage, and GIDL is zero. The gate and the junctions
carry tens of fC while DET swings but return them, so the gate nets -0.03 fC over the record and
the body's displacement 0.05 fC.

============================== ======== ======== ======== ================
Charge (fC)                    tt       ss_cold  ff_hot   ss_cold, 500 nA
============================== ======== ======== ======== ================
body, whole record             19.7     27.0     15.8     27.8
impact ionisation, surge       14.7     20.3     11.9     18.4
impact ionisation, recovery    5.0      6.6      3.8      9.0
body displacement, surge       23.3     23.5     22.4     23.4
body displacement, recovery    -24.1    -24.2    -23.1    -24.2
gate, surge                    -45.0    -38.6    -50.9    -38.5
gate, recovery                 46.1     39.8     52.1     39.6
============================== ======== ======== ======== ================

Three quarters of the loss falls inside the 100 ns surge itself. DET reaches vdet within 11 ns,
and for the remaining 90 ns the detector's source supplies what the clamp draws while VG climbs
and the packets fire: 282 fC at ss_cold with about 4.2 V from drain to source, where 7 % of the
drain current leaves through the body (19.5 fC). The recovery adds the last quarter, nearly all
of it in the first 0.2 us, while DET is still more than 3 V above VG. A DC estimate of the body
current over the recovery alone therefore explains only a quarter of the loss.

The extracted clamp is simulated as four separate 5/1 um devices, and that geometry sits at a
peak of the kit's body-current fit. At ss_cold, with 4.5 V on the drain, VCLAMP at 1.85 V and
the current density of 1.25 uA in a 20/1 um clamp, the body takes 2.4 % of the drain current for
5/1 um fingers against 0.9 to 1.2 % for fingers of 7 um and wider at any length from 1 to 3 um,
and 0.9 % for 10/0.9 um fingers (DC sweep of one finger). The schematic's single
W = 20 um, nf = 4 device is binned by its total width and gives less than half the body current
of the extraction at the same bias, so the schematic cannot judge this loss.

The surge figure itself repeats to about 0.1 % FS at ss_cold. The post integrates i(vdetector)
with the trapezoidal rule, and through the 90 ns at vdet, where the surge source throttles
against each packet's kick, that integral fell 4.5 fC short of the solver's own on the same run.
Two runs of the same circuit, one with the zero-volt sources, whose time points differed by
0.06 %, read 0.61 and 0.70 % FS at ss_cold, and 0.36 and 0.25 % FS at ff_hot. With two surges
at 900 nA and tt, halving the step limit to 0.25 ns left D over the record within 0.01 packets
and recovery unchanged, but moved the figure from 0.08 to 0.25 % FS through that integral alone
(make surge_twice against the same run with step_limit=0.25n, commit ba08a1c).

Clamp attempt 1: longer fingers raise the input noise
------------------------------------------------------

The first redesign kept four fingers and W/L = 20 but made them 8/1.6 um, on the plateau of the
body-current fit. The surge rows fell to 0.19, 0.41 and 0.12 % FS at tt, ss_cold and ff_hot at
100 nA, and 0.12, 0.36 and 0.19 % FS at 500 nA (surge bench, extracted clamp), with the triode
resistance at 1528 ohm at ss_cold and VG with DET at 5 V and 10 nA at 1.128 V at ff_hot. The
gate area grew from 20 to 51 um2, and its channel capacitance, tied to VCLAMP, is input
capacitance for the amplifier. The noise bench at ff_hot read 930 electrons against 861, the
amplifier's term 821 against 745 and the clamp's 115 against 96. Fix: keep the gate area and
widen the fingers instead (next entry).

Clamp attempt 2: wider end diffusions at DET
---------------------------------------------

Two fingers of 10/1 um keep W, L and the gate area of the four 5/1 um fingers and move the
device to the plateau of the fit (DC sweep: 1.0 % of the drain current through the body at
ss_cold and 4.5 V, against 2.4 %). But DET takes the two outer diffusion columns, 5.8 um2
against 4.35 um2 on the three columns of the four-finger layout, and the noise bench at ff_hot
read 862.7 electrons against 860.8 (clamp term 96.0 against 95.6). Fix: L = 0.9 um, which takes
the gate area to 18 um2 and the triode resistance down by a tenth. The noise bench then read
859.0 electrons at ff_hot, with the clamp term at 89.4, and the surge rows 0.16, 0.31 and
0.08 % FS at tt, ss_cold and ff_hot at 100 nA and 0.15, 0.35 and 0.16 % FS at 500 nA (surge
bench, extracted clamp).

Clamp attempt 3: the short channel at a crossing
------------------------------------------------

The two 10/0.9 um fingers met every row at the three corners, but in the crossed configuration
VG with DET at vdet and 10 nA drawn reached 1.2025 V at sf_hot_high against 1.2 V (CI run of
commit 7454652, extracted clamp). At L = 0.9 um the threshold has already rolled off: on the
schematic at sf_hot_high the same row read 1.2017 V at 20/0.9 um, 1.1825 V at 20/1, 1.1846 V at
21/1 and 1.1865 V at 22/1, while the triode resistance at fs_cold_low, the worst crossing, read
1909, 1816 and 1732 ohm for 20, 21 and 22 um at L = 1 um. Two fingers of 9/1 um left 2137 ohm
there, over the 2000 ohm limit, and two of 11/1 um raised the noise at ff_hot by 1 %. The clamp
is now two 10/1 um fingers, the gate area of the first four 5/1 um fingers: 1.183 V at
sf_hot_high and 1917 ohm at fs_cold_low on the extraction (``signoff sim`` of the crossed clamp
bench), and the surge rows at 100 and 500 nA stay under 0.44 % FS at the three corners.

Surge charge read from the current's samples
--------------------------------------------

The surge post took the charge delivered into DET from trapezoids through the sampled
i(vdetector). While DET is held at vdet the surge source throttles against each packet's kick,
and that integral differed from the solver's own by up to 4.5 fC a surge, so identical circuits
read surge figures up to 0.16 % FS apart. The surge deck now integrates the surge source's
current on a 1 pF capacitor of its own, and the post adds the detector's steady current to it.
At ss_cold with the 10/1 um clamp the rows moved from 0.381 to 0.383 % FS at 100 nA and from
0.359 to 0.434 % FS at 500 nA (``signoff sim`` runs of the surge bench before and after).

Packet deck's pattern on the larger packets
-------------------------------------------

With 0.8 uA and fourteen rest cycles, the packet's own configuration (Magic's netlist, 60.4 fC
at ss_cold) fired 53 % of the cycles at ss_cold and gave only one packet after a fired cycle, so
the deck printed no figure (CI run of commit 7454652). Above half the cycles the comparator
fires twice in a row only as often as the rate exceeds one half, and at the cap-high corners of
the main configuration the count was two. The deck now runs twenty rest cycles at 0.85 uA,
which fires 56 to 80 % of the cycles over the MIM's range. At ss_hot_low, where 80 % of the
cycles fire, the packets after a quiet cycle read 0.07 to 0.09 fC above the others, which
puts packet_history at 0.089 fC against 0.1 there, where 0.8 uA had read 0.058 fC.
