# Stepic

Stepic is a charge-balancing CTIA readout channel for one pixel of a hybrid ultraviolet
avalanche-photodiode imager on SKY130. It integrates 10 nA to 1 uA of detector current without
ever resetting, and every 4 us frame (100 cycles of a 25 MHz clock) it gives a count of 50 fC
packets plus an analog residue. A 5 V NMOS clamp in series with the detector holds the
amplifier input below 1.3 V through avalanche surges, and the surge charge is counted out
afterwards.

```
             VCLAMP                    VCM                    VTH
               |                        |                      |
 DET o---+---[clamp]---+-- VG ----[- OTA +]---+-- OUT ---[StrongARM]--- DEC
         |             |    |                 |           (CLK)          |
      detector         |    +----[Cfb, RST]---+                          |
      (bench)          |                      +---[SF buffer]--- RES o   |
                       |                                                 |
                       +--[VG copy, hold]-- VCOPY                        |
                       |                      |                          |
                       +---[packet: MIM and switches]<--PH1,PH2--[phases: CLKD, FIRE latch]<+
                            VREFP VREFN                           CLK FIRE_EN     |
                                                                                  +--- FIRE o
```

The integrator output OUT ramps down as current arrives. At each rising CLK edge the
comparator decides whether OUT is below VTH, and if so the phase generator raises FIRE and the
packet cell removes (VREFP - VREFN) x 50 fF from the virtual ground, with its top plate
recharged to VCOPY, the level that VG had when the plate last left it. The frame result in
packets is

    D = N + (RES at the frame start - RES at the frame end) / RESIDUE_STEP

where N is the number of FIRE samples in the frame and RESIDUE_STEP is 0.2095 V. Full scale is
1 uA over one frame, 80 packets.

## Results

The clamp, the amplifier and the packet capacitor with its switches are drawn in Magic, and
every channel bench simulates their extracted netlists (capacitance only); the other blocks
are schematics with estimated wire loads. That mix is called the extracted core below. Every
figure in this table comes from one CI run, `.ci/run` on a clean clone of commit 1c925e4
(`signoff run signoff/stepic.toml`, with the fixed seeds that signoff supplies). The worst value over the temperatures -40, 27 and 85 C is given where the row asks
for them.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|---|
| count_tt, count | frame error, gain through zero (% FS) | 1.0 | 0.051 | 0.066 | 0.049 | extracted core | transfer |
| inl | endpoint INL, five currents (% FS) | 1.0 | 0.078 | 0.079 | 0.062 | extracted core | transfer |
| inl_mismatch | endpoint INL, worst of 5 samples (% FS) | 1.0 | | 0.081 | | extracted core | transfer, 5 samples |
| power | power at 500 nA (mW) | 1.5 | 0.309 | | | extracted core | transfer |
| vg_settle | VG within 5 mV after a packet at 1 uA (ns) | 35 | 18.6 | 18.9 | 19.0 | extracted core | settle |
| phase_margin | integrator loop phase margin (deg) | 55 min | 78.2 | 78.6 | 77.9 | extracted core | loop |
| surge_input | highest VG through the surge (V) | 1.3 | 0.887 | 0.777 | 0.989 | extracted core | surge |
| surge_recovery | counting correct again at 100 nA (us) | 2.0 | 0.96 | 0.76 | 1.16 | extracted core | surge |
| surge_charge | surge charge counted, error at 100 nA (% FS) | 1.0 | 0.39 | 0.94 | 0.37 | extracted core | surge |
| surge_charge_high | the same at 500 nA (% FS) | 1.0 | 0.57 | 0.72 | 0.30 | extracted core | surge, `idet=500n` |
| fire_dec_transfer, _settle, _surge | cycles with FIRE unlike DEC | 0 | 0 | 0 | 0 | extracted core | transfer, settle, surge |
| noise (stretch) | input noise per frame at 10 nA (e- rms) | 500 | **668** | **520** | **827** | extracted core | noise |
| packet_trim | packet charge with VREFP set once (fC) | 49 to 51 at tt | **52.6** | | | extracted core | packet_charge |

Figures in bold miss their limit and stand in the pending list with their reasons.

surge_charge and surge_charge_high are rows of the project's own configuration: D from before
the surge to the end of the record, against the charge delivered into DET, at 100 and 500 nA.
At ss_cold most of what is left is surge charge that the clamp passes to its body as
impact-ionisation current (about 29 fC of 1.1 pC), described in the design failures.
The noise figure is an estimate from `.noise`, shaped by the frame's two-sample difference,
plus 2kT x 50 fF for each packet of the frame. The bench replaces the clamp's term with 4kT/Ron
from its operating point, because the PDK's nfet_g5v0d10v5 thermal noise is wrong when fully
on. packet_trim reads 52.6 fC on the extracted packet because Magic counts the MIM's own
capacitance a second time as wiring. The packet's own configuration runs the same deck with
that one capacitor dropped (row packet_trim_plate, 50.0 fC at tt), and both packet_trim rows
are open in the pending list with a reason that starts with `tool:`.

The project's own configuration adds rows for the block budgets that the design review relies
on: FIRE against DEC in every cycle of every channel bench, FIRE against the charge moved, FIRE
with FIRE_EN low, the packet at cap low, the VG copy's loop margin and accuracy, the packet
after a fired cycle against one after a quiet cycle, the non-overlap, the comparator's decision
and kickback, the reset switch leakage and the follower's sink. Figures are in the Channel
blocks reference (doc/blocks.rst).

Each drawn block also has its own configuration of kind analog, with DRC, LVS, extraction and
one row on the block alone. A configuration of crossing corners (signoff/stepic_crossed.toml)
holds the block rows at slow and fast process at the other end of supply and temperature, the
skewed processes, and passives at the opposite extreme.

| Block | Area (um2) | Budget | DRC | LVS | Row on the block alone (extracted) | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|---|---|---|---|
| stepic_clamp | 70.6 | 600 | 0 errors | match | VG with DET at 5 V, 10 nA drawn (V, at most 1.2) | 1.035 | 0.890 | 1.164 | `signoff run signoff/stepic_clamp.toml` (CI) |
| stepic_ota | 2130 | 4000 | 0 errors | match | loop phase margin at full load (deg, at least 65) | 75.1 | 74.7 | 75.3 | `signoff run signoff/stepic_ota.toml` (CI) |
| stepic_packet | 171 | 800 | 0 errors | match | packet charge, MIM counted once (fC, 49 to 51 at tt) | 50.0 | | | `signoff run signoff/stepic_packet.toml` (CI), row packet_trim_plate |
| stepic_packet | | | | | packet charge as extracted (fC, 49 to 51 at tt, at least 42) | 52.6 | 60.5 | 45.2 | `signoff run signoff/stepic_packet.toml` (CI) |

Pictures of the three layouts, made by `make pictures` (doc/plots/layout_png.py), are
doc/stepic_clamp_layout.png, doc/stepic_ota_layout.png and doc/stepic_packet_layout.png.

Figures not yet met, rows without a bench and parts not built are listed in
[signoff/pending](signoff/pending), which CI prints.

## Running it

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), xschem, ngspice, Magic, Icarus Verilog, GNU
make, Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off
tool. The last line that `signoff run` prints is its verdict, and only `SIGNOFF PASS` is
signed off.

    python3 -m pip install -r requirements.txt && make sim    # main job: transfer bench at tt
    make test                                                  # pytest, then signoff run

`make sim` builds the netlists and the layouts and prints D for each frame with the transfer
figures. `make test` runs the measurement tests and then `signoff run` on every configuration
in signoff/: the main configuration on all cores, with its log printed when it ends, and the
block and crossed configurations one after another on two more cores beside it. CI runs
`.ci/run`, which installs what is missing, calls `make test` and prints signoff/pending.
`make crossed` runs every block bench at the crossing corners, outside CI, and `make pictures`
redraws the layout pictures.

With the 0.5 ns step limit, reltol 3e-4 and the breakpoints around CLKD, one transfer run (21 us
of channel transient) took about 7.5 minutes of wall time at tt, ss_cold and ff_hot while six
ran side by side on the eight cores (`signoff sim signoff/stepic.toml transfer --corner
ss_cold,tt,ff_hot --samples 0 --at step_limit=0.5n,0.25n -j 6`). The whole of `.ci/run` took
21.8 minutes on the eight cores, the main configuration's spec check 16.7 of them. No run was
timed on an idle machine.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | the eight leaf cells |
| spice/stepic_channel.spice | the channel, connecting the leaves |
| layout/ | Magic scripts of the drawn clamp, amplifier and packet cell |
| benches/ | channel benches (transfer, settle, loop, surge, noise, agreement) and their pin fixture |
| benches/blocks/ | block benches |
| model/ | the real-number channel model and its frame testbench (Icarus) |
| stepic/ | measurement code for the channel benches, the channel model's benches and the packet stand-in |
| tests/ | pytest tests, and planted faults under tests/faults |
| signoff/ | the main configuration, one for each drawn block, the crossing corners, the locked limits and the pending list |
| doc/ | block reference, frame controller, design review, design failures and layout pictures (doc/plots makes them) |
