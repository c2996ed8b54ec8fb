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
