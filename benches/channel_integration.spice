* stepic channel transients: integration method, tolerance, solver and breakpoints around CLKD

* gear with a 0.5 ns step limit and breakpoints around CLKD: without them, steps of 0.5 to 1 ns
* across the internal CLKD edge flipped the FIRE latch at the cold corners. The tolerance sets
* D's error: with the latched phase generator, reltol 3e-4 let D move by 0.013 packets between
* step limits at tt, and 1e-4 holds it within 0.005
.options method=gear reltol=1e-4

* KLU is for transients alone and breaks .noise, so no noise deck may include this file. Device
* bypass is left off because it moved D by 0.07 packets at 100 nA
.options klu

* ngspice takes breakpoints only at source edges, and CLKD is internal: these sources, on nets
* of their own, add breakpoints from 1.5 to 5 ns after every CLK edge, so no long step spans the
* FIRE latch's clock edge at any corner
vguard_a guard_a 0 pulse(0 1 11.6n 0.1n 0.1n 0.6n 40n)
vguard_b guard_b 0 pulse(0 1 12.8n 0.1n 0.1n 0.6n 40n)
vguard_c guard_c 0 pulse(0 1 14.0n 0.1n 0.1n 0.6n 40n)
rguard_a guard_a 0 1k
rguard_b guard_b 0 1k
rguard_c guard_c 0 1k
