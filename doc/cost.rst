Verification cost
=================

CI must land a change on a 2-core machine within its two hours, so the whole of ``.ci/run`` is
held to 2.5 CPU-hours of user time, about 20 minutes on 8 cores. Every bench run prints its own
CPU seconds and time points, and CI prints the table of every bench and the user time of the
whole run. The README carries that table from a named CI run. The budget is a benchmark figure
and gates nothing, while a run whose CPU can't be read fails.

Measurement
-----------

Every deck ends with ``rusage accept``, which prints ngspice's accepted time points, and with a
shell command that runs stepic/cputime.py. The script finds the ngspice process above it and
prints ``cpu_s``, the user and system time of that process with every thread, the cosimulated
controller included. The channel decks also print ``time_points`` and ``cycle_points``, the
accepted points for each 40 ns clock cycle of the record. The command benches (model, agreement,
logic and flow) print ``cpu_s`` for themselves and every child they waited for, and the
agreement adds the CPU and points of its transistor channel. ``python3 -m stepic.cost`` reads
every run folder of a signoff run and fails on a folder without its ``cpu_s``. ``.ci/run``
takes the user time of the whole run from bash's ``times``.

Before
------

These figures were taken at tt on the benches of the signed-off channel, one run of each bench
by ``signoff sim`` on this machine while other work shared its cores. The transfer figure is the
user time of the ``signoff sim`` command (its post included). Runs in CI counts every run of the
main configuration and its planted fault.

====================================== =========== ============ ===================
Bench                                  Runs in CI  CPU-s at tt  Points a clock cycle
====================================== =========== ============ ===================
transfer, controller cosimulated,      8           984          425 (523 at 1 uA)
24.45 us
surge, 12.2 us, 100 and 500 nA         6           298, 342     242, 268
settle, 1.2 us at a 20 ps step         12          151 to 161   2012
agreement, transistor channel 13 us    3           273          261
agreement, with its block decks        3           461
model (block decks and sweep)          3, and 3 by 210
                                       the fault
packet_charge block deck               15          122 to 133
comparator_offset block deck           9           51
====================================== =========== ============ ===================

The transfer bench alone was about half of CI. Its transient took 259,792 accepted points, 425 a
cycle on average and 523 in the frame at 1 uA, where a packet is fired in most cycles. By
position in the cycle they fell as follows.

========================================== ========== ==========
Time after the rising CLK edge             At 100 nA  At 1 uA
========================================== ========== ==========
0 to 1.5 ns (comparator decision)          49         58
1.5 to 5 ns (CLKD, FIRE latch, phase 2     116        164
opening, the 12 guard breakpoints)
5 to 19.5 ns                               31         50
19.5 to 27 ns (falling CLK edge, the       135        209
comparator's reset, CLKD falling, phase 1
and the bottom plate's ramp, the
controller's sampling edge)
27 to 40 ns                                41         43
all                                        371        523
========================================== ========== ==========

About 80 points a cycle are the floor that the 0.5 ns step limit sets. Every node that switches
restarts the gear integrator at first order with short steps, so the edges of the phase
generator (six stages of delay line, a 22-device flip-flop, non-overlap gates and drivers), the
clock source's four breakpoints and the 12 breakpoints of the guard sources made most of the
rest. The cosimulated controller raised the points a cycle 1.65 times over the same channel with
sources on RST and FIRE_EN (425 against 257), and the CPU for each microsecond of record 1.56
times (984 CPU-s for 24.45 us against 543 for 21.02 us).

Levers
------

Each lever keeps every row's definition, corners, temperatures and samples, and no tolerance
was loosened. The attempts and their figures are recorded in the design failures (Verification
cost over its budget).

========================================= ================================================
Change                                    Effect
========================================= ================================================
controller cosimulated in a bench of its  transfer 984 to 543 CPU-s at tt, 425 to 257
own (controller), transfer started by     points a cycle
sources after 25 cycles, record 24.45 to
21.02 us
KLU for every channel transient, the      packet_charge 122 to 94 CPU-s at tt with the same
settle bench and the packet deck          figures; on the channel transients the same
                                          points, and about 2 to 3.5 % less CPU in the
                                          matrix factor and solve
phase generator redrawn with 48 devices   transfer 543 to 227 CPU-s at tt, 257 to 224
in place of 96 (one RC delay stage, a     points a cycle; settle 155 to 85 CPU-s a run
latch that settles before CLKD rises)
fire_dec_settle judged at the three       9 settle runs in place of 12
temperatures of vg_settle
reltol 3e-4 to 1e-4 in the channel        accuracy: D within 0.003 packets when the step
transients                                limit is halved; transfer 258 to 312 CPU-s at tt
controller bench cut from two frames to   controller 247 to about 160 CPU-s a run
its first frame at 1 uA
========================================= ================================================

KLU was tried on the comparator and timing decks as well, and left out there because they ran no
faster. The guard breakpoints were respaced and removed in trials, and stay as they were.

After
-----

The README gives the table of every bench run from the last CI run, with the user time of the
whole run. The CI run of commit 63e75ce took 8591 s of user time (2.39 CPU-hours) and 19.8
minutes on 8 cores. Against the per-run targets, the transfer bench took 337 CPU-s a run (300),
the surge 200 (200), the settle 72 (100), the agreement's transistor channel 212 to 227 (300)
and the crossed transfer 257 (300). The CI run of commit 4324b2d, which simulated the same
benches with the same time points, took 9199 s of user time (2.56 CPU-hours, 2 % over the
budget) and 21.5 minutes, so the total moves by about 7 % from run to run with the load on the
machine. A bench's CPU in CI is higher than the same run on a quieter machine, because eight
runs share the cores and their caches (the transfer bench at tt took 312 CPU-s beside three other
runs and 360 in CI).

The packet deck on a real virtual ground, with the solver integrating its charge, needs a
0.25 ns step limit where the ideal-VG deck ran at 20 ps, so it costs 24 to 36 CPU-s a run against
65. The CI run of commit c67382b, with that deck, the integrator_lag deck in the model's block
decks, the comparator's rail rows and their fault, took 8104 s of user time (2.25 CPU-hours)
and 20 minutes on 8 cores. The transfer bench took 323 CPU-s a run there, still over its target
of 300.
