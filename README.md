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
                       +---[packet subtractor: CLKD, FIRE latch, phases, <+
                            VG copy]  VREFP VREFN CLK FIRE_EN IBUF  |
                                                                     +--- FIRE o
```

The integrator output OUT ramps down as current arrives. At each rising CLK edge the
comparator decides whether OUT is below VTH, and if so the packet subtractor removes
(VREFP - VREFN) x 50 fF from the virtual ground and raises FIRE for that cycle. The frame
result in packets is

    D = N + (RES at the frame start - RES at the frame end) / RESIDUE_STEP

where N is the number of FIRE samples in the frame and RESIDUE_STEP is 0.2095 V. Full scale is
1 uA over one frame, 80 packets.

## Results

Every figure comes from the schematic (xschem netlists with estimated wire loads), run by
`signoff sim signoff/stepic.toml BENCH --corner CORNER` with the fixed seeds that signoff
supplies. The worst value over the temperatures -40, 27 and 85 C is given where the row asks
for them. Mismatch is five fixed-seed samples.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| count_tt, count | frame error, gain through zero (% FS) | 1.0 | 0.037 | 0.028 | 0.033 | transfer |
| inl | endpoint INL, five currents (% FS) | 1.0 | 0.045 | 0.037 | 0.044 | transfer |
| inl_mismatch | endpoint INL, worst of 5 samples (% FS) | 1.0 | 0.045 | 0.044 | 0.063 | transfer |
| power | power at 500 nA (mW) | 1.5 | 0.330 | 0.286 | 0.375 | transfer |
| vg_settle | VG within 5 mV after a packet at 1 uA (ns) | 35 | 11.8 | 13.9 | 10.8 | settle |
| phase_margin | integrator loop phase margin (deg) | 55 min | 79.2 | 79.9 | 78.6 | loop |
| surge_input | highest VG through the surge (V) | 1.3 | 0.893 | 0.783 | 0.990 | surge |
| surge_recovery | counting correct again at 100 nA (us) | 2.0 | 0.96 | 0.80 | 1.16 | surge |
| surge_charge | surge charge counted, error (% FS) | 1.0 | 0.39 | 0.57 | 0.14 | surge |
| noise (stretch) | input noise per frame at 10 nA (e- rms) | 500 | 961 | 757 | 1184 | noise |

surge_charge is a row of the project's own configuration: D from before the surge to the end of
the record, against the charge delivered into DET. The noise figure is an estimate from
`.noise`, shaped by the frame's two-sample difference, plus 2kT x 50 fF for each packet of
the frame. The bench replaces the clamp's term with 4kT/Ron from its operating point,
because the PDK's nfet_g5v0d10v5 thermal noise is wrong when fully on.

The project's own configuration adds rows for the block budgets that the design review relies
on: FIRE against the charge moved, FIRE with FIRE_EN low, the packet at tt and at cap low, the
non-overlap, the comparator's decision and kickback, the reset switch leakage and the follower's
sink. All are met at the three corners, with figures in [doc/blocks.rst](doc/blocks.rst).

Figures not yet met, rows without a bench and parts not built are listed in
[signoff/pending](signoff/pending), which CI prints.

## Running it

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), xschem, ngspice, GNU make,
Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off tool.
The last line that `signoff run` prints is its verdict, and only `SIGNOFF PASS` is signed off.

    python3 -m pip install -r requirements.txt && make sim    # main job: transfer bench at tt
    make test                                                  # pytest, then signoff run

`make sim` builds the netlists and prints D for each frame with the transfer figures. `make
test` runs the measurement tests and then `signoff run` on every configuration in signoff/.
CI runs `.ci/run`, which installs what is missing, calls `make test` and prints
signoff/pending.

On one core, the transfer bench (one 21 us transient) took 91 s at tt, run by
`signoff sim signoff/stepic.toml transfer --corner tt --samples 0`, and the surge bench
(12.2 us) took 51 s, run by `signoff sim signoff/stepic.toml surge --corner tt`. A 5 us channel
transient therefore takes about 21 s.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | the six leaf cells |
| spice/stepic_channel.spice | the channel, connecting the leaves |
| benches/ | channel benches (transfer, settle, loop, surge, noise) and their pin fixture |
| benches/blocks/ | block benches |
| stepic/ | measurement code for the channel benches |
| tests/ | pytest tests, and planted faults under tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | block reference, frame controller, design review and design failures |
