Channel blocks
==============

The channel contains eight analog leaf cells, xschem schematics under xschem/, connected by the
hand-written subcircuit in spice/stepic_channel.spice. Bias currents and references come from
the channel pins, so no block is self-biased. The clamp, the amplifier and the packet cell are
also drawn in Magic (layout/), and every bench of the main configuration simulates their
extracted netlists (capacitance only, the packet's MIM counted once). The other cells are simulated as schematics with
estimated wire loads. Each table names its bench and says whether its figures come from the
schematic or the extracted layout. Figures are run by ``signoff sim signoff/stepic.toml BENCH
--corner CORNER --samples 0`` unless another command is named.

Clamp (stepic_clamp)
--------------------

A single nfet_g5v0d10v5 of W/L = 20/1 um (two fingers of 10 um) sits between DET and VG
with its gate on VCLAMP. In normal operation it is a triode resistance. During a surge the
integrator saturates, VG rises until the clamp runs out of gate overdrive, and the clamp holds
VG near VCLAMP less a threshold while the surge charge is stored on the detector capacitance.

With 4 to 5 V from drain to source, while DET is held at vdet and during the first 0.2 us of
the recovery, a few percent of the clamp's drain current leaves through the body as
impact-ionisation current, and that charge is never counted. The kit's model puts 2.4 % of the
drain current into the body for fingers of 5 um at ss_cold and 4.5 V, against about 1 % for
fingers of 7 um and wider, so the fingers are 10 um wide. The length of 1 um keeps the gate
area of the earlier four 5/1 um fingers, and with it the input noise, and holds VG with DET at
vdet under 1.2 V at sf_hot_high, where the threshold's roll-off at 0.9 um did not (see the
design failures). In the CI run of commit c67382b the surge bench counts the surge charge within
0.38 % FS at ss_cold, 0.16 at tt and 0.06 at ff_hot at 100 nA (0.43, 0.14 and 0.19 % FS at
500 nA), against 0.70, 0.46 and 0.25 % FS with the four 5/1 um fingers. The surge deck reads
the delivered charge from the solver's own integral of the surge source's current.

``make surge_mismatch`` runs the surge bench at ss_cold with five mismatch samples at both rows'
currents. On commit cf9f508, whose circuits and benches are those of the CI run of commit
c67382b, it read:

=============== ======== ======== ======== ======== ======== ======== ==========
Current         nominal  sample 1 sample 2 sample 3 sample 4 sample 5 Budget
=============== ======== ======== ======== ======== ======== ======== ==========
100 nA (% FS)   0.383    0.400    0.431    0.379    0.400    0.326    0.6
500 nA (% FS)   0.434    0.457    0.486    0.427    0.442    0.356    0.6
=============== ======== ======== ======== ======== ======== ======== ==========

=============================== ======== ======== ======== ===============
Figure (clamp bench)            tt       ss_cold  ff_hot   Budget
=============================== ======== ======== ======== ===============
triode resistance (ohm)         1319     1481     1276     2000 at ss_cold
VG with DET at 5 V, 1 uA (V)    0.844    0.741    0.937
VG with DET at 5 V, 10 nA (V)   1.025    0.883    1.152    1.2 at ff_hot
=============================== ======== ======== ======== ===============

The clamp is drawn by the Magic script layout/stepic_clamp.tcl, which places the PDK's
nfet_g5v0d10v5 cell and draws the straps, labels and ports itself.

=================== ===========================================================================
Item                Layout
=================== ===========================================================================
device              two fingers of W/L = 10/1 um at a 1.29 um pitch
drain (DET)         the two outer diffusion columns, strapped on metal2, port on the left edge
source (VG)         centre column, strapped on metal2, port on the right edge
gate (VCLAMP)       top poly contacts strapped on metal1, port on the top edge
body (VSS)          p+ guard ring round the device, tied on metal1 on three sides, port on the
                    bottom edge
thick-oxide marker  one shape over the device and the guard ring, written by Magic
cell                5.82 x 13.4 um, 78.0 um2 (budget 600 um2)
=================== ===========================================================================

VG takes the centre column, so it carries the smaller junction (2.9 um2 against 5.8 um2 on
DET), with less leakage and capacitance at the virtual ground. The script takes the finger
width, length and count as parameters and places every strap from them. The top side of the guard
ring stays on li1 so that the gate strap can leave the ring on metal1.

.. figure:: stepic_clamp_layout.png

   Generated from build/layout/stepic_clamp.gds by doc/plots/layout_png.py (``make pictures``).

The drawn clamp is signed off on its own by ``signoff run signoff/stepic_clamp.toml``, with
zero DRC errors in the KLayout deck and in Magic's full rules, an LVS match (one device after
parallel fingers are merged, four ports) and 11.1 fF of extracted wiring capacitance. Its
row, clamp_guard, steps DET from 0.56 V to vdet through 1 kohm with 200 fF of detector
capacitance, feeds VCLAMP at 1.85 V through 1 kohm, and loads VG with a 200 fF cap_mim_m3_1
(standing in for Cfb to OUT, which the amplifier holds) and an nfet_01v8 mirror that sinks
about 10 nA. The figure is the highest VG over 40 us, by which time VG has settled. Without
the sink the clamp would sit deep in subthreshold and VG would climb past 1.3 V, which never
happens in the channel because the packets remove the detector current from VG.

The figures below come from the extracted layout. The clamp_guard figures are from the CI run
of commit c67382b, and the triode resistance from ``signoff sim signoff/stepic_clamp.toml clamp
--corner CORNER`` on the same layout.

=================================== ======== ======== ======== ===============
Figure (bench)                      tt       ss_cold  ff_hot   Budget
=================================== ======== ======== ======== ===============
VG with DET stepped to vdet,        1.023    0.882    1.149    1.2
10 nA drawn (clamp_guard, V)
sink current at 40 us               10.49    10.36    10.56
(clamp_guard, nA)
triode resistance (clamp, ohm)      1319     1481     1276     2000 at ss_cold
=================================== ======== ======== ======== ===============

A planted fault, clamp_unstrapped_drain, leaves the right-hand drain column without its via to
the DET strap. LVS reports the extra net and the unmerged finger, so the fault is caught.

Integrator amplifier (stepic_ota)
---------------------------------

A single-ended folded cascode with a pfet_01v8_lvt input pair (72/0.75 um, wells on the tail)
and a 56 uA tail. The differential-to-single-ended mirror is on the NMOS side, because a
low-threshold PMOS mirror at the top left its cascode in triode at ff_hot. Each fold sink
(10/0.5 um) has 3.3 kohm of res_high_po in its source, which cuts its noise current to about
4kT/R and hides its flicker noise. The folded branches carry 11 uA each, so most of the
current flows in the input pair.

The fold voltage is set by a replica. MB5 runs at the current density of the NMOS cascodes and
sits on RB (res_high_po, 54 um), so the folds stay near I x RB (0.33 to 0.36 V over the corners)
and track the drop across the sink resistors. A fixed diode let the folds drift from 0.34 V at
ss_cold to 0.46 V at ff_hot, which pushed the NMOS cascode out of saturation at OUT = 0.5 V.
The PMOS sources and the tail run at about 0.2 V of overdrive (L = 2 um) for low
transconductance, and a 1 pF PMOS capacitor on BIASP filters the bias chain. Every bias comes
from IBIAS through chains without a loop. The loop figures below use the integrator
configuration with the detector, a clamp and the packet in phase 1.

================================= ======== ======== ======== ===========
Figure (bench)                    tt       ss_cold  ff_hot   Budget
================================= ======== ======== ======== ===========
DC gain (ota_loop, dB)            70.5     71.6     68.4     60
lowest gain, OUT 0.50 to 1.15 V   62.5     65.2     60.3     60
(ota_swing, dB)
saturation margin, worst device   92       67       60       0
(ota_swing, mV)
loop unity gain, full load (MHz)  48.1     57.0     42.6     40
phase margin, full load (deg)     77.3     77.1     77.3     65
loop unity gain, 40 fF at OUT     87.4     107.5    74.8     70
(MHz)
phase margin, 40 fF at OUT (deg)  67.7     66.7     68.3     65
VG settle after 50 fC (ota_step,  12.4     15.1     8.5      25
ns)
supply current (uA)               84.4     81.1     86.5     120
================================= ======== ======== ======== ===========

Noise
~~~~~

The noise bench prints each device group's share of the frame noise at 10 nA, in electrons
with the frame's two-sample difference. The VG copy's own noise, sampled onto the packet's top
plate at the end of phase 1, is outside ``.noise`` at RES. The bench reads the copy devices'
density at VCOPY in a second ``.noise`` run and takes its integral from 100 Hz to 10 GHz as the
sampled variance, once for each of the 0.8 packets of a frame at 10 nA, and adds kT/C of the
copy's 200 fF hold capacitor, which the open hold switch keeps out of ``.noise``. It is printed
as ``noise_copy_sampled_e`` and is part of ``noise_e``, the row's figure.

The amplifier's thermal noise at the output does not depend on its transconductance. With the
loop bandwidth set by gm and the load, it comes to about 4kT x gamma x (1 + r) x C_VG x Cfb /
C_OUT, where C_VG is all the capacitance at VG (detector, Cfb, the input pair and the VG copy's
input), C_OUT the effective load and r the sinks' and sources' transconductance over the input
pair's. Only C_VG, r and flicker noise are free once the 70 MHz and 40 MHz loop budgets fix the
load. The input pair's own share (421 electrons at ff_hot) is therefore close to its floor
with 200 fF of detector and 200 fF of Cfb, and a 1 um pair gave 467.

The budget below sums to 500 electrons at ff_hot, the worst corner. The first cut and the
present design come from ``signoff sim signoff/stepic.toml noise --corner CORNER`` on the
schematic.

============================== ========= ======== ======== ======== ========
Group (electrons rms a frame)  first cut budget   tt       ss_cold  ff_hot
                               (ff_hot)
============================== ========= ======== ======== ======== ========
input pair (M1, M2)            421       330      338      257      426
fold sinks (M3, M4, R3, R4)    912       155      379      280      491
NMOS cascodes (M5, M6)         127       60       105      87       125
PMOS sources (M9, M10)         370       120      196      152      245
PMOS cascodes (M7, M8)         72        40       44       32       56
bias and tail                  255       90       122      80       170
clamp, 4kT/Ron                 96        96       82       73       93
packets, kT/C                  124       124      114      100      124
VG copy, sampled on the plate  126       80       110      88       127
rest of the channel            382       240      324      267      379
total, with the VG copy        1191      499      679      526      845
============================== ========= ======== ======== ======== ========

The rest of the channel is mostly the residue follower into 1 pF (345 electrons at ff_hot)
and the VG copy (150). Both lie outside this block, so the budget holds only if they fall to
240 together, the VG copy's sampled term falls to 80, and C_VG falls by about a third. Three
attempts on the amplifier alone, recorded in the design failures, left the row at 845
electrons. The design that meets every other row is the one drawn.

The table above predates the held VG copy. With the hold, the copy's input no longer sits on VG
in phase 1. The row's figure holds every term that the bench estimates, and the CI run of
commit c67382b (extracted core) reads 710, 563 and 872 electrons at tt, ss_cold and ff_hot. Of
that, the copy's sampled term with the hold's kT/C is 233, 210 and 263 electrons, mostly the
noise of its output stage and mirror at VCOPY (M8, M7, M6 and M9). The copy's 45 uA load, which
lets it settle within its budget on a real virtual ground, raised that term from 237 to 263
electrons at ff_hot, and the amplifier's term rose from 745 to 750 with the wiring estimates on
VG and OUT, which takes the row from 861 (CI run of commit 63e75ce) to 872 electrons at ff_hot.
The clamp's own term is 96 electrons there, as with the first four 5/1 um fingers.

Layout
~~~~~~

The amplifier is drawn by the Magic script layout/stepic_ota.tcl, which places the PDK's device
cells and draws every strap, label and port itself. The cell has three columns. The input pair
and its tail source sit on the left, the bias devices and resistors in the middle, and the
folded cascode on the right, with the PMOS sources and cascodes at the top and the NMOS cascodes
and fold sinks below them. Every unit of a matched pair is placed in the same orientation, and
every diffusion lies within 15 um of a tap of its well or of the substrate.

======================== ======================================================================
Item                     Layout
======================== ======================================================================
input pair (M1, M2)      two rows of eight 9/0.75 um fingers, ABBA in the lower row and BAAB in
                         the upper one, so that both devices share one centroid; one dummy
                         finger at each end of each row
pair well                on TAIL, with a TAIL tap row below and above the pair; the dummies'
                         gates, sources and drains are tied to TAIL and form metal1 rails from
                         tap to tap
tail (M11)               four 11/2 um fingers above the pair, drains straight down to the upper
                         TAIL tap, gates strapped under the VDD taps
PMOS sources (M9, M10)   ABAB, one 5/2 um finger each, sources up to the VDD taps
PMOS cascodes (M7, M8)   ABAB, two 5/1 um fingers each, with MIRROR and OUT on the middle
                         column
NMOS cascodes (M5, M6)   ABAB, two 6/1 um fingers each, with MIRROR and OUT on the middle
                         column
fold sinks (M3, M4)      ABAB, one 5/0.5 um finger each
resistors                R3 and R4 side by side; RB as four 13.5 um quarters in series beside
                         the replica MB5
bias                     MB1, MB3 and MB6 in one row on a common IBIAS gate strap; MC1, MP1,
                         MP2 and MP3 under the VDD taps
cell                     48.0 x 44.4 um, 2130 um2 (budget 4000 um2)
======================== ======================================================================

VG and VCM enter on metal3 at the left edge and reach the pair's gate straps on metal2 just
above each row. No part of VG comes within 10 um of a bias line. The cascodes' drain columns
on OUT are carried out of their diffusions into the gap between the two cascode rows, where two
short metal2 straps, one on each side of the tap rows, join them without crossing a gate. OUT
leaves at the right edge, and its straps stay at least 5 um from any bias line. BIASP, BIASPC
and BIASNC rise on metal3 through the middle column, which the folding nodes cross on metal2.

.. figure:: stepic_ota_layout.png

   Generated from build/layout/stepic_ota.gds by doc/plots/layout_png.py (``make pictures``).

The drawn amplifier is signed off on its own by ``signoff run signoff/stepic_ota.toml``, with
zero DRC errors in the KLayout deck and in Magic's full rules, an LVS match (22 devices after
parallel fingers are merged and the four shorted dummies dropped, six ports) and 284.1 fF of
extracted wiring capacitance (capacitance only). Most of it lies on the supplies and the TAIL
well. Each folding node carries about 28 fF, MIRROR 13 fF, VG 16 fF and OUT 8 fF, against the
2 to 5 fF that the schematic estimated before it was drawn. The first table of this section
was made with those estimates, which the schematic has since dropped.

The figures below come from the extracted layout, from that ``signoff run`` (bench ota_margin,
with the integrator's full load), against 77.3, 77.1 and 77.3 degrees on the schematic.

===================================== ======== ======== ======== ========
Figure (ota_margin, extracted)        tt       ss_cold  ff_hot   Budget
===================================== ======== ======== ======== ========
phase margin, full load (deg)         75.1     74.7     75.3     65
loop unity gain, full load (MHz)      46.4     55.0     41.0     40
===================================== ======== ======== ======== ========

With 40 fF at OUT alone the extracted amplifier falls below the 65 degree design budget at tt
and ss_cold (see Design failures, Light-load phase margin of the drawn amplifier). The
ota_swing bench reads each device's saturation margin by its schematic name, which the
extracted netlist does not keep, so it runs on the schematic only.

Feedback capacitor (stepic_feedback)
------------------------------------

Cfb is a 200 fF cap_mim_m3_1 with its top plate on VG. The power-up reset switch is a
0.42/0.3 um nfet_01v8 across Cfb. With RST low its gate sits 0.55 V below its source, so
its leakage is negligible. A 133 fF MIM load brings OUT to about 200 fF with the follower
and comparator inputs.

=============================== ======== ======== ======== ===========
Figure (feedback bench)         tt       ss_cold  ff_hot   Budget
=============================== ======== ======== ======== ===========
leakage at VG (nA)              0.0006   0.0006   0.0008   0.1
reset settling of OUT (ns)      21.2     50.8     13.5     100
=============================== ======== ======== ======== ===========

Comparator (stepic_comparator)
------------------------------

A StrongARM latch with an nfet_01v8 input pair (6/0.35 um) evaluates on the rising edge of
CLK. Each input reaches its gate through 20 kohm of res_high_po with 50 fF of MIM to VSS, and
dummy devices on CLK hand back the input pair's channel charge, so the kick at OUT stays small
on both edges. Only the latch outputs (OUTN_L, OUTP_L) have reset devices. The pair's drains
charge through the standard-Vt latch NMOS while CLK is low and stay about 0.3 V or more below
VDD. Two inverters with lvt pull-ups turn the falling output into SET_DEC or CLR_DEC, and a
latch holds DEC for the cycle. In that latch, SET_DEC (or CLR_DEC) pulls one node down through
an NMOS and lifts the other through an NMOS follower, and two minimum inverters keep the state
between decisions.

Every node of the cell stays within 0.1 V of the rails at every corner. The reset devices and
the pair's turn-on push charge into nodes that sit at VDD, and a fast edge next to a node that
only a weak device holds pushes that node past a rail. The circuit therefore keeps each such
node a threshold below VDD or drives it actively (see Design failures: Comparator nodes past the
rails). The highest nodes are the latch outputs and the inverter outputs beside them, lifted by
the reset devices as CLK rises and by the losing output's reset as CLK falls. The lowest are TAIL
and the pair's drains, which the tail device's charge and the input dummies pull below VSS as
CLK falls after a large overdrive. The decision bench saves every net of the cell and prints the
worst excursion past each rail, and a net that it cannot find fails the run.

Until it is drawn, the schematic carries a wire load on every net but the supplies, at
0.1 fF/um of metal1 over the length that the net needs in a cell about 17 um a side. That is
0.3 to 1.2 fF on each net of the cell and 3 fF on CLK, whose in-cell wiring reaches the tail,
the reset devices and the input dummies.

=============================== ======== ======== ======== ===========
Figure (bench)                  tt       ss_cold  ff_hot   Budget
=============================== ======== ======== ======== ===========
decision at 1 mV (ns)           0.58     0.82     0.49     1.5
kickback at OUT (mV)            3.3      3.3      3.5      7
offset, nominal (mV)            -0.09    -0.13    -0.07
supply current (uA)             1.6      1.1      2.9
highest node above VDD (mV)     56       50       59       100
lowest node below VSS (mV)      57       51       61       100
=============================== ======== ======== ======== ===========

The input filter's lag, read in the decision bench, is 7.0 mV at tt. Five fixed-seed mismatch
samples (``signoff sim signoff/stepic.toml comparator_offset --corner tt --samples 5``) gave
offsets from -3.8 to +3.9 mV (sigma 3.5 mV, against a 3 sigma budget of 30 mV) and at most
0.4 mV of hysteresis.

At the nine crossings of the crossed configuration (``signoff sim signoff/stepic_crossed.toml
comparator_decision --samples 0``) the decision took 0.49 to 0.83 ns, the latest at
ss_cold_passives_low, with no node more than 62 mV above VDD or 64 mV below VSS. At ss_cold
CLKD follows CLK by 3.86 ns (packet_timing bench), 3.0 ns after the decision.

A planted fault, comparator_latch_lvt, enters M3 and M4 as nfet_01v8_lvt where nfet_01v8 was
meant. The drains then settle within about 80 mV of VDD at ff_hot before the first edge, and the
pair's turn-on lifts them to 157 mV above VDD there, so row comparator_above_vdd fails (a faults
run of the comparator's rows and that fault alone).

Packet subtractor (stepic_packet, stepic_phases, stepic_vgcopy)
---------------------------------------------------------------

The packet subtractor is three leaf cells. The packet cell (stepic_packet) holds one 50 fF
cap_mim_m3_1 (4.85 x 4.85 um) with its top plate (TOP, the capm terminal) on the VG side, and
the seven switches that move its plates. It is drawn. The phase generator (stepic_phases) makes
CLKD from CLK with one slow inverter and a restoring inverter, holds FIRE (DEC and FIRE_EN) in a
latch that is open while CLKD is low, and drives each switch from the gate that decides it. The
VG copy (stepic_vgcopy) recharges TOP to the level VG had when the plate last left it. Both stay
schematics.

============ ============================= =================================================
Phase        When                          Switches
============ ============================= =================================================
phase 2      CLKD high and FIRE            TOP on VG, BOT from VREFP to VREFN
phase 1      CLKD low                      TOP on VCOPY, BOT on VREFP
============ ============================= =================================================

===== ============== ============ ====== ========= =====================================
Name  Device         Between      Gate   W/L (um)  Reason
===== ============== ============ ====== ========= =====================================
M1    nfet_01v8_lvt  TOP, VCOPY   PH1    0.42/0.15 small, for low injection
M7    pfet_01v8_lvt  TOP, VCOPY   PH1B   1.0/0.35  conducts with VG at 1.0 V after a surge
M2    nfet_01v8_lvt  TOP, VG      PH2    0.42/0.15 small, for low injection
M3    pfet_01v8_lvt  TOP, VG      PH2B   1.0/0.35  conducts with VG at 1.0 V
M4    nfet_01v8_lvt  BOT, VREFP   PH1L   1.0/0.15  source follows the gate ramp
M5    pfet_01v8_lvt  BOT, VREFP   PH1LB  2.0/0.35  settles BOT to VREFP at ss_cold
M6    nfet_01v8      BOT, VREFN   PH2L   0.42/0.5  limits the swing current
===== ============== ============ ====== ========= =====================================

NMOS bodies are on VSS and PMOS bodies on VDD. Each plate has its own non-overlapping pair,
and the bottom pair follows the top pair, so no plate floats while the other swings. The VG
switch opens while BOT is still on VREFN. The bottom plate returns to VREFP in phase 1 through
a ramped gate (PH1L) that takes about 1.5 ns at tt, so that the VG copy has most of phase 1 to
settle from the kick.

A packet removes (VREFP - VREFN) x Cpkt + (VG - VCOPY) x Cpkt from the virtual ground, with VG
read when the plate leaves it. In normal operation VG equals VCM, but after a surge VG sits near
0.8 to 1.0 V while packets fire, and a top plate recharged to VCM would remove 50 fF x (VG - VCM)
more than it counts. The VG copy below removes that term.

VG copy
~~~~~~~

The VG copy samples VG at the moment the plate leaves it and drives the plate to that level in
the next phase 1. A hold switch (an nfet_01v8_lvt of 0.84/0.15 um with a standard pfet of the
same size, each with a dummy on the opposite phase) joins VG to a 200 fF MIM hold capacitor
while PH2 is high, so it opens on the same edge as the plate's own VG switch. A two-stage
follower copies the held level to VCOPY. An lvt PMOS pair (32/1 um, wells on the tail) with a
10 uA tail drives an NMOS mirror, and an NMOS common-source stage nine times the mirror's size
drives VCOPY against a 45 uA PMOS load (90/1.25 um). Because the output device runs at the
mirror's own density, the first stage sees equal drain voltages and the copy has no built-in
offset. A 141 fF Miller capacitor with 8.6 kohm of res_high_po in series sets the loop, and
50 fF of MIM holds VCOPY through the switch edges. The feedback input (VSENSE) is a port tied to
VCOPY in the channel, so that the block bench can break the loop there. Bias comes from the
IBUF line (5 uA, half the follower's diode).

A second switch (nfet_01v8, 0.42/0.15 um) joins VG to the hold capacitor while RST is high.
No packet fires during the power-up reset, so without it the first packet after reset would find
the hold at whatever level it powered up to. With it, the hold leaves reset at VG's rest level.

Why a held level: a packet removes (VREFP - VREFN) x Cpkt + (VG2 - VPRE) x Cpkt from the
virtual ground, where VG2 is VG when the plate leaves it and VPRE the level the plate was
recharged to. While the integrator is saturated after a surge, the clamp refills VG after each
packet along a slow, subthreshold curve, so VG at the end of phase 1 stands several mV above
VG2. A copy that follows VG continuously therefore made every packet in the recovery smaller
than the charge it counts. With VPRE equal to the previous packet's VG2, the second term sums to
the difference between VG at the last and the first packet, which is zero once the channel is
back at rest. In normal operation VG2 is VG at rest and nothing changes.

The packet bench checks the copy on a real virtual ground at rest and after a surge (see
Packet figures). Its figure is VCOPY against the held level (the hold capacitor's node) where
phase 1 ends after a fired cycle, which is the level that the plate will take into the next
packet. The vgcopy bench holds the switch on, and carries the channel's wiring on VG and
VCOPY.

Figures from the CI run of commit c67382b (packet_charge and vgcopy benches), schematic copy,
phase generator and comparator with the extracted clamp, amplifier and packet, its MIM counted
once, and the wiring estimates:

========================================== ======== ======== ======== ===============
Figure (bench)                             tt       ss_cold  ff_hot   Budget
========================================== ======== ======== ======== ===============
loop phase margin, plate as load (vgcopy,  73.4     81.8     65.7     60
deg)
loop unity gain (vgcopy, MHz)              74.3     80.8     69.7
dc gain (vgcopy, dB)                       71.3     73.5     63.3
VCOPY less VG at 0.55 V, dc (vgcopy, mV)   0.23     0.15     0.64
VCOPY less VG at 0.45 V, dc (vgcopy, mV)   0.36     0.18     2.36
VCOPY less the held VG where phase 1 ends  0.49     1.10     0.17     2
after a fired cycle, at rest
(packet_charge, mV)
the same after the surge (packet_charge,   0.56     1.24     0.61     2
mV)
packet after a fired cycle less one after  0.024    0.008    0.052    0.1
a quiet cycle (packet_charge, fC)
supply current with the bias follower      85       76       89
(vgcopy, uA)
========================================== ======== ======== ======== ===============

The worst copy error is 1.24 mV at ss_cold (0.76 mV inside its budget), and the worst packet
difference 0.052 fC at ff_hot. Over the nine crossings of the same run they are 0.91 mV at
fs_hot_high and 0.088 fC at ss_hot_low, where 80 % of the rest cycles fire, and the loop keeps
61.8 degrees at ss_hot_low.

VG rests at VCM (0.55 V) and is back there when the plate leaves it, so 0.45 V is never a held
level in normal operation; at ff_hot the load's output conductance moves the copy 2.4 mV there.

The hold capacitor and the copy's input pair sit on VG through the switch during phase 2. They
deepen VG's load, so the packet's dip at VG falls from 73 to 57 mV and VG takes 15 ns rather than
11 ns to come within 5 mV at tt (settle bench). When the switches open at the end of phase 2 they
kick VG by about 3 mV for a moment, which takes it past the 5 mV band, so vg_settle now reads the
time of that edge: at most 18.5 ns over the corners and temperatures in the CI run of commit
c67382b, against 35 ns (12.8 to 15.0 ns before the hold).

Packet figures
~~~~~~~~~~~~~~

The packet deck (benches/blocks/packet_charge.sp) builds the integrator around the packet as the
channel does: the clamp with the detector's 200 fF, the amplifier with Cfb and the OUT load, the
comparator, the follower, the phase generator, the VG copy, the packet and the channel's wiring
between the cells. The comparator chooses the packets. The charge that the packet and the copy
take from VG passes an ammeter and is integrated by the solver on a capacitor of its own,
because ``meas integ`` of the current's samples was off by up to 0.1 fC at these steps. The deck
runs under the channel transients' integration settings with a 0.25 ns step limit.

Its record has three parts. Through cycle 0 the integrator is reset. From cycle 1, 0.85 uA fires
56 to 80 % of the cycles over the MIM's range and keeps OUT inside the integrator window, and
cycles 3 to 22 are read. In cycles 23 to 25 FIRE_EN is low, VTH stands above OUT and the
detector current is off. At edge 28 the channel's surge (100 uA for 100 ns, DET no higher than
vdet) saturates the amplifier, the clamp then holds VG, and every cycle fires. Cycles 31 to 36
are read there. The deck prints OUT's low end (where each ramp ends, just ahead of a clock edge)
and its highest level over cycles 3 to 27, and row packet_out_window fails when either leaves
0.56 to 1.05 V. The deck prints no packet figure when fewer than two packets at rest follow a
fired or a quiet cycle, or when a cycle after the surge is quiet, so every row on the deck then
fails. OUT goes on falling until the packet joins VG a few ns after the edge, and then dips
with VG before the amplifier answers, so its lowest level over the record (out_min_v, printed
apart) lies up to 66 mV below the low end (0.574 V at tt, 0.588 V at ss_cold and 0.582 V at
ff_hot in the CI run of commit c67382b, where the low end reads 0.635, 0.654 and 0.640 V).

q_fired and q_quiet are the means of the packets at rest after a fired and after a quiet cycle,
packet_history is their difference, and vgcopy_error is the worst of the rest and the surge.
After the surge VG climbs by about 40 mV over each cycle as DET's charge flows in through the
clamp, so it is not the level that the plate left. A packet after a quiet cycle there takes
about 2 fC more than one after a fired cycle (tt), but no cycle is quiet there in the channel,
because OUT stays below VTH until the surge is counted out.

The figures below come from the CI run of commit c67382b (main configuration), the extracted
core with the packet's MIM counted once. VREFP is set once to 1.000 V, which gives 49.8 fC at tt.
Magic's netlist, in the packet's own configuration, reads 52.4 fC there (see Packet layout).

=================================== ======== ======== ======== ==========================
Figure (bench)                      tt       ss_cold  ff_hot   Budget
=================================== ======== ======== ======== ==========================
packet charge (fC)                  49.80    57.69    42.51    50 within 2 % at tt,
                                                               42 at ff_hot
packet after a fired cycle (fC)     49.79    57.68    42.49
packet after a quiet cycle (fC)     49.81    57.69    42.55
packet after the surge (fC)         49.65    57.87    42.24    same as at rest
VG after the surge, where phase 1   0.874    0.765    0.974
ends (V)
spread of packets at rest (fC)      0.054    0.116    0.091    same every packet
largest charge of a quiet cycle     0.028    0.031    0.029
(fC)
FIRE against charge moved, errors   0        0        0        0
FIRE with FIRE_EN low               0        0        0        0
OUT's low end and highest level     0.635,   0.654,   0.640,   0.56 to 1.05
(V)                                 0.930    0.944    0.910
CLKD after CLK (packet_timing, ns)  3.03     4.15     2.39     0.5 after the decision
non-overlap, 1 to 2 (ns)            0.89     1.46     0.62     0.5 at ff_hot
non-overlap, 2 to 1 (ns)            1.01     1.74     0.70     0.5 at ff_hot
supply current with the bias        88       84       93
follower, no packet (packet_timing,
uA)
=================================== ======== ======== ======== ==========================

The packets after the surge differ from those at rest by 0.15 to 0.27 fC, because VG stands
0.2 to 0.4 V higher there and the switches' charge changes with it. Each of them is counted in
the surge rows. CLKD comes 2.65 ns after the decision at ss_cold (0.89 ns at ff_hot).

Packet layout
~~~~~~~~~~~~~

The packet cell is drawn by layout/stepic_packet.tcl, which places the PDK's device cells with
magic::gencell and draws every wire and label itself. ``make layout`` writes
build/layout/stepic_packet.gds and .mag. The device sizes are kept in one list at the top of the
script, and the placement and wiring are computed from the placed cells, so a resized switch
needs only that list changed. The cell is 7.75 x 22.10 um (171.2 um2, budget 800 um2).

The plate sits in the middle, turned so that the metal4 strip of its bottom plate faces up. The
top-plate switches are placed below it in two rows (M2 and M1, then M3 and M7 in one n-well),
and the bottom-plate switches above it (M4 and M6, with M5 over M4). Each transistor has its own
guard ring with the gate contact on one side only, and the rings of a row are joined in li.
TOP runs up the plate's axis on metal1 between the two switch pairs and is stacked to metal4
1.3 um below the plate, because capm.11 keeps other metal3 1.34 um away from the MIM. BOT runs
down the same axis from the bottom-plate switches to the plate's metal3. Every phase line leaves
its gate contact outwards to the nearer edge, so no clock or phase line crosses TOP or the
plate. VDD and VSS are metal2 rails beside the plate.

=================== ====================== ======
Ports               Place                  Layer
=================== ====================== ======
VG, PH2, PH2B       west edge, below plate metal1
VCOPY, PH1, PH1B    east edge, below plate metal1
VREFP, PH1L, PH1LB  west edge, above plate metal1
VREFN, PH2L         east edge, above plate metal1
VDD                 west rail              metal2
VSS                 east rail              metal2
=================== ====================== ======

``signoff run signoff/stepic_packet.toml`` finds no DRC error (the KLayout deck and Magic's full
rules) and an LVS match (Magic and netgen), and its capacitance-only extraction holds 20.9 fF of
wiring capacitance. The same configuration runs the packet_charge bench with the extracted packet
and every other cell of the deck as its schematic.

On Magic's netlist the packet misses the 49 to 51 fC of packet_trim at tt (52.4 fC in the CI run
of commit c67382b). Magic's
extraction with the PDK's rules puts 2.59 fF from TOP to BOT in parallel with the MIM device,
because it counts the metal4 contact plate over the bottom plate's metal3 as wiring overlap
(84 aF/um2 over the plate, plus fringe). The capm between them is TOP itself, and the MIM
model's area and perimeter terms already hold that capacitance, so it is counted twice and adds
2.6 fC to the packet. A lone 4.85 um plate extracted by Magic in the same way gives 2.47 fF, and
an 8 um plate 6.23 fF.

Every configuration that simulates the channel therefore runs the packet through a netlist
derived from Magic's. ``make layout`` extracts each drawn cell that holds a MIM with
``signoff extract`` and runs ``python3 -m stepic.mim`` on the result, which drops exactly the
capacitors whose two nodes are a cap_mim_m3_1's two nodes in the same subcircuit, prints each
one, and writes build/mim/CELL.spice. signoff's ``extracted`` key points the packet at it in the
main and crossed configurations, and signoff checks that it still matches the schematic and
holds at least half of Magic's capacitance (18.3 of 20.9 fF). Magic lumps all coupling between
two nets into one capacitor, so about 0.12 fF of real wiring between TOP and BOT goes with the
2.47 fF of the plate. The packet's own configuration keeps Magic's netlist and prints its raw
figure.

Residue follower (stepic_buffer)
--------------------------------

A native nfet_03v3_nvt follower (20/0.8 um) drives RES into 1 pF, with a 30 uA sink mirrored
three times from the IBUF diode. The native device keeps RES above ground at OUT = 0.50 V at
ss_cold. Its length stays inside the PDK's bins (0.5 to 0.908 um) and clear of the 0.5 um
bin's high threshold.

=============================== ======== ======== ======== =============
Figure (buffer bench)           tt       ss_cold  ff_hot   Budget
=============================== ======== ======== ======== =============
small-signal gain at 0.80 V     0.838    0.839    0.837
RES at OUT = 0.50 V (V)         0.412    0.334    0.483
sink current at 0.50 V over     0.980    0.976    0.983    saturated
0.80 V
settling to 1 mV after 0.25 V   8.6      7.3      9.5      10
(ns)
=============================== ======== ======== ======== =============

The follower gain sets RESIDUE_STEP (0.838 x 50 fC / 200 fF, 0.2095 V), a design constant in
stepic/design.py that no figure trims.

Crossed corners
---------------

Besides the three locked corners, every block bench was run once at nine crossings that the
specification's ranges allow, by ``make crossed`` (``signoff sim signoff/stepic_crossed.toml
BENCH --samples 0`` for each block bench; the drawn clamp and packet extracted, the other
blocks as schematics). The crossings are slow process hot at 1.62 V with passives low (ss_hot_low),
fast process at 1.62 V hot and cold with passives high (ff_hot_low, ff_cold_low), the skewed
processes at 1.62 V and -40 C and at 1.98 V and 85 C (sf_cold_low, sf_hot_high, fs_cold_low,
fs_hot_high), and the locked extremes with the passives at the other end (ss_cold_passives_low,
ff_hot_passives_high). signoff/stepic_crossed.toml keeps the rows that these cases bear on, and
CI runs it.

=========================================== ============ =========================== =========
Figure (bench)                              Worst        Where                       Budget
=========================================== ============ =========================== =========
clamp triode resistance (clamp, ohm)        1917         fs_cold_low                 2000
VG with DET at vdet, 10 nA drawn (clamp, V) 1.183        sf_hot_high                 1.2
VG copy loop phase margin (vgcopy, deg)     61.8         ss_hot_low                  60
VCOPY less the held VG where phase 1 ends   0.91         fs_hot_high                 2
(packet_charge, mV)
packet after a fired cycle less one after   0.088        ss_hot_low                  0.1
a quiet cycle (packet_charge, fC)
packet charge, MIM counted once             42.56        ss_hot_low                  42
(packet_charge, fC)
OUT's low end in the packet deck (V)        0.625        ss_hot_low                  0.56
FIRE against charge moved (packet_charge)   0            every crossing              0
non-overlap (packet_timing, ns)             0.61         fs_hot_high                 0.5
comparator decision at 1 mV (comparator_    0.83         ss_cold_passives_low        1.5
decision, ns)
comparator node past a rail (comparator_    64           sf_hot_high                 100
decision, mV)
reset settling of OUT (feedback, ns)        48.4         fs_cold_low                 100
follower settling to 1 mV (buffer, ns)      9.93         ss_hot_low                  10
amplifier gain over OUT 0.50 to 1.15 V      45.0         ff_hot_passives_high        60 at
(ota_swing, dB)                                                                      ss_cold
amplifier phase margin with 40 fF at OUT    65.6         sf_cold_low                 65
(ota_loop, schematic, deg)
=========================================== ============ =========================== =========

No block stopped working at a crossing. The clamp's, the VG copy's, the packet's, the phase
generator's and the comparator's figures above come from the CI run of commit c67382b (crossed
configuration), with the packet deck on a real virtual ground and the wiring estimates. Two of the copy's rows had missed
at crossings on the way to its final design (Design failures: Held copy slow at high VG at a
crossing; Load of the VG copy riding on its bias line). The amplifier's gain falls at the ends of the 0.50 to
1.15 V window away from the locked corners: to 45 dB at OUT = 0.50 V at ff_hot_passives_high,
where the high sink resistors lift the folds and the NMOS cascode nears triode, and to 53 dB at
OUT = 1.15 V at 1.62 V and 85 C, where the PMOS cascode runs out of headroom. The integrator
window is 0.56 to 1.05 V, where the gain stays above 56 dB, and a gain of 45 dB moves VG by
about 1.4 mV for a full packet step, far below what the count needs. The gain budget is set at
ss_cold, so this is listed here and not held as a row. The follower settles in 9.93 ns at
ss_hot_low against its 10 ns budget.

The transfer bench was also run at the three crossings that stress the amplifier and the FIRE
latch most (``signoff sim signoff/stepic_crossed.toml transfer --corner CORNER --samples 0``):

====================== ============ =========== ============================
Crossing               frame error  INL (% FS)  cycles with FIRE unlike DEC
                       (% FS)
====================== ============ =========== ============================
sf_cold_low            0.015        0.015       0
ff_hot_low             0.069        0.070       0
ff_hot_passives_high   0.060        0.084       0
====================== ============ =========== ============================

The sf_cold_low figures come from the CI run of commit c67382b (crossed configuration), with
the 48-device phase generator, the packet's MIM counted once, the wiring estimates and reltol 1e-4 (see Integration of
the channel benches). ff_hot_low and ff_hot_passives_high were run before the breakpoints, the
tolerance, the held VG copy and the present phase generator, and were not run again. The crossed configuration holds fire_dec_transfer and inl at
sf_cold_low.

Integration of the channel benches
----------------------------------

The channel transients (transfer, controller, surge and the agreement's channel) include
benches/channel_integration.spice: the gear method with a 0.5 ns step limit, a relative
tolerance (reltol) of 1e-4 and the KLU solver. The settle bench uses gear, KLU and a 20 ps step.
ngspice takes breakpoints only at the edges of sources, and CLKD is made inside stepic_phases,
so three pulse sources on nets of their own add breakpoints from 1.5 to 5 ns after every CLK
edge. Without them, a step of 0.5 to 1 ns across the CLKD edge let the solver settle the first
phase generator's FIRE flip-flop in the wrong state in a few cycles at the cold corners (11 cycles
at ss_cold with a 1 ns limit, one at sf_cold_low with 0.5 ns), so FIRE rose while DEC stayed
low. Each channel bench counts those cycles (rows fire_dec_transfer, fire_dec_controller,
fire_dec_settle and fire_dec_surge).

The step limit was checked by halving it on the transfer bench, with the breakpoints in place:
``signoff sim signoff/stepic.toml transfer --corner tt,ss_cold,ff_hot --samples 0 --at
step_limit=0.5n,0.25n`` and the same at the crossing sf_cold_low
(``signoff/stepic_crossed.toml``), on the extracted core with the packet's MIM counted once and
the 48-device phase generator. D is in packets for the frames at 10, 100, 500, 750 and 1000 nA.

=========== ========== ======= ======= ======== ======== ======== ===============
Corner      Step limit 10 nA   100 nA  500 nA   750 nA   1000 nA  Largest change
=========== ========== ======= ======= ======== ======== ======== ===============
tt          0.5 ns     0.79976 8.0204  40.107   60.213   80.288
tt          0.25 ns    0.79977 8.0209  40.108   60.213   80.285   0.003
ss_cold     0.5 ns     0.70539 6.9191  34.615   51.995   69.263
ss_cold     0.25 ns    0.70539 6.9189  34.614   51.994   69.261   0.002
ff_hot      0.5 ns     0.94199 9.3795  46.963   70.506   94.046
ff_hot      0.25 ns    0.94200 9.3792  46.964   70.506   94.047   0.001
sf_cold_low 0.5 ns     0.80190 8.0125  40.062   60.131   80.165
sf_cold_low 0.25 ns    0.80190 8.0127  40.064   60.132   80.166   0.002
=========== ========== ======= ======= ======== ======== ======== ===============

Halving the limit moves D by at most 0.003 packets, against 0.005, and FIRE never disagrees
with DEC. With reltol 3e-4 the same halving had moved D by 0.009 packets at tt, and by 0.013
from 0.25 to 0.125 ns (Design failures, Channel transients not converged with the latched
phase generator). With ngspice's default reltol of 1e-3 and the first phase generator it had
moved D by 0.017 packets at ss_cold (Design failures, Channel transients not converged in the
solver's tolerance).

Channel model
-------------

The channel model (model/stepic_model.sv) is a real-number SystemVerilog module that steps once
per clock cycle, for Icarus with ``iverilog -g2012``. It has the ports of the channel that the
frame controller sees, and a testbench sets the detector current and reads RES hierarchically.

=========== ========= ==========================================================================
Port        Direction Description
=========== ========= ==========================================================================
clk         input     25 MHz clock, the channel's CLK
int_reset   input     RST, holds Cfb shorted while high
fire_en     input     FIRE_EN
fire        output    FIRE, changes 3 ns after the rising edge of clk and holds for the cycle
idet        real      detector current in A, set by the testbench
res         real      RES in V, read by the testbench
=========== ========= ==========================================================================

At each rising edge of clk the model closes the cycle that has just ended and decides the next
one. With T the clock period and t_f the delay from the edge to FIRE and phase 2:

.. code-block:: text

   Q     = integral of (idet + I_leak) over the cycle
   s     = 1 / (1 + (1 + C_VG / Cfb) / A)
   OUT   = OUT - s Q / Cfb
   DEC   = OUT - u + s (idet + I_leak) t_lag / Cfb  <  VTH + V_os
   FIRE  = DEC and fire_en, from t_f after the edge
   OUT   = OUT + s q / Cfb at t_f, where q = q_fired after a fired cycle, else q_quiet
   u     = (s q / Cfb) exp(-(T - t_f) / tau)
   RES   = RES_0.8 + g (OUT - u + s idet t_res / Cfb - 0.80 V)

OUT is the integrator output once settled, and u is the part of the last packet's step that is
still missing at the next edge. The comparator sees OUT through its input filter, so while OUT
falls it sees a level t_lag earlier. RES is set at the rising edge to its value just ahead of
the edge. At the falling edge it is set to the value it will have at the end of the cycle with
the current that holds then, so a read anywhere in the second half of the cycle gives the
boundary value. RES also trails the detector current by t_res, so a frame whose current steps
reads a little of the step's charge in the next frame, as the transistors do. While int_reset is high, OUT is held at VCM plus the amplifier's offset and no
charge is integrated, but FIRE still follows DEC and fire_en as the FIRE latch does.

Every parameter has a design value and is replaced by a plusarg of the same name (for example
``+packet_fired_fc=49.881``). The model and agreement benches take them from the block decks,
run at the same corner within the same command. The tt column comes from the CI run of commit
c67382b.

==================== ========== ============================================ =========
Plusarg              Symbol     Source (bench, figure)                       tt
==================== ========== ============================================ =========
packet_fired_fc      q_fired    packet_charge, q_after_fired_fc              49.790
packet_quiet_fc      q_quiet    packet_charge, q_after_quiet_fc              49.814
cfb_ff               Cfb        feedback, cfb_ff (OUT to VG at 1 MHz)        200.0
leakage_na           I_leak     feedback, leak_vg_na (into VG, signed)       -0.0006
ota_gain_db          A          ota_loop, dc_gain_db                         70.74
ota_offset_mv        (VG level) ota_loop, offset_mv                          0.018
settle_tau_ns        tau        ota_step, vg_settle_ns / ln(vg_jump_mv / 5)  4.47
comparator_offset_mv V_os       comparator_offset, offset_mv                 -0.095
comparator_lag_ns    t_lag      comparator_decision, lag_ns                  1.408
follower_gain        g          buffer, gain_mid                             0.8377
follower_mid_v       RES_0.8    buffer, res_mid_v                            0.6622
vg_load_ff           C_VG       design value                                 300
vth_v, vcm_v         VTH, VCM   pin values                                   0.80, 0.55
fire_delay_ns        t_f        design value (CLKD and the FIRE latch)       3.0
res_lag_ns           t_res      integrator_lag, res_lag_ns                   6.11
==================== ========== ============================================ =========

q_fired and q_quiet are the means of the packets in packet_charge's pattern that follow a fired
cycle and a quiet cycle, with VG at rest on the real virtual ground of the packet deck.
Weighted by their counts they give q_fire_fc. Because the deck runs the same cells as the
channel, the packet's MIM counted once, both read 49.8 fC at tt (see Packet layout), and the
model's D at 1 uA is about 80 packets, as the transistor channel's is. The comparator's
lag is read in comparator_decision on a second comparator, with its own supply, clock and
threshold, whose OUT falls at 5 mV/ns (1 uA on 200 fF). It is the 20 kohm and 50 fF input
filter, 7.0 mV at tt. tau takes the ota_step response as one pole. t_res comes from the
integrator_lag deck, which
steps the detector current by 250 nA under the channel's clamp, amplifier, Cfb, comparator and
follower and finds where straight lines through OUT and RES, well after the step, meet their
levels ahead of it. OUT trails by VG's own error across the detector's capacitance while OUT
ramps, and RES by that and the follower's delay (5.0 and 6.7 ns at ff_hot, 4.6 and 6.1 ns at
tt). C_VG enters only through
the finite gain, where it changes a residue by about 0.1 %, so it keeps its design value.

The model bench (``model``) runs the eight block decks, then the model in one Icarus run: one
start-up of 25 cycles with int_reset high for the first five, then one frame at each of 201
currents from 10 nA to 1 uA, the current stepping at the frame boundaries. The currents are
spaced linearly (4.95 nA apart), so that every part of the scale weighs the same in an INL
given in percent of full scale. The bench prints the endpoint INL of D (inl_pct, rows
model_inl and model_inl_half) and writes sweep.csv (current_na, d_packets, inl_pct) in its run
folder. The agreement bench (``agreement``) runs the block decks and, beside them, the
transistor channel (benches/agreement.sp, extracted core) with one start-up and one frame each
at 100 nA, 500 nA and 1 uA, under the transfer bench's integration settings. The model runs the
same schedule, and the bench prints the largest difference of D in percent of full scale
(error_pct, row model_agreement) and writes agreement.csv (current_na, d_model, d_transistor).
Both benches are ``python3 -m stepic.model sweep`` and ``agreement``, and each run simulates the
block decks afresh.

The model's INL comes mostly from the packet differing from the 50 fC that RESIDUE_STEP assumes
(57.7 fC at ss_cold and 42.5 fC at ff_hot, with the MIM at the ends of its range). Each packet
counted then carries a part of a packet that the residue does not give back, so D follows a
sawtooth against the charge.

The figures below come from the CI run of commit c67382b, with the clamp, amplifier and packet
extracted and the packet's MIM counted once in the block decks and in the channel alike. D is in
packets.

====================================== ======== ======== ======== =============
Figure (bench)                         tt       ss_cold  ff_hot   Limit
====================================== ======== ======== ======== =============
endpoint INL of D, 201 currents        0.028    0.033    0.087    1.0, 0.5
(model, % FS)                                                     stretch
worst difference of D from the         0.080    0.090    0.107    1.0
transistors (agreement, % FS)
q_fired less q_quiet (packet_charge,   -0.024   -0.009   -0.052
fC)
t_res (integrator_lag, ns)             6.11     5.28     6.69
====================================== ======== ======== ======== =============

======== ================= ================= =================
Corner   100 nA            500 nA            1 uA
         (model, channel)  (model, channel)  (model, channel)
======== ================= ================= =================
tt       8.030, 8.031      40.100, 40.081    80.265, 80.200
ss_cold  6.932, 6.931      34.641, 34.599    69.300, 69.228
ff_hot   9.418, 9.422      46.919, 46.916    94.043, 93.958
======== ================= ================= =================

While the channel simulated Magic's raw packet and the packet deck counted its MIM twice as
well, the channel's D at ff_hot was 0.3 % below the model's at 500 nA and 1 uA, and the CI run
of commit c96fba3 read 0.357 % FS there. With the MIM counted once in both, the CI run of commit
63e75ce read 0.054, 0.088 and 0.037 % FS, but its packet deck held VG with an ideal source and
read the packet 0.05 to 0.1 fC high from the current's samples, which hid the lag of RES.

The frames at 500 nA and 1 uA start as the bench steps the current. Within the 1 uA frame at
ff_hot, the 80 to 90 cycles that follow the step by ten cycles or more agree with the packet
deck's charge within 0.05 packets (0.06 % FS), and the rest of the 0.085 packets comes with the
step. In copies of the lag deck at ff_hot, a 100 nA step fitted 275 to 445 ns after it read
5.1 ns, where the deck's own 250 nA step read 6.6 ns, so RES trails a larger current by more,
and one lag taken at 250 nA leaves part of the step from 500 nA to 1 uA to the next frame. The worst figure is therefore 0.107 % FS at ff_hot, a little over the
0.1 % that the packet deck on a real virtual ground was meant to reach.

A planted fault, feedback_plate_size, enters Cfb in the feedback schematic at the packet
plate's 4.85 um where 9.85 um was meant. The feedback deck then reads 50 fF, each packet moves
OUT by about 1 V, and the model bench reads an INL of 4.05 % FS at tt, so row model_inl fails
(``signoff sim signoff/stepic.toml model --corner tt`` on a patched copy).
