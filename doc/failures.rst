Design failures
===============

Each entry is a design failure met while the channel was built, with its cause and the fix that is now in the design.

Transmission gate injection
---------------------------

The first tgate used pass devices 4 um wide. A channel change at tt put a -63 mV step on ``muxout`` when ``sel0`` fell, and ``muxout`` took 6.4 ns to settle, because the wide devices add gate-overlap charge and junction capacitance. Both pass devices are now 2 um wide, which gives -42 mV and 4.9 ns, and the on-resistance stays below 2.2 kOhm at ss_cold.

Leakage of short pfets
----------------------

A minimum-length pfet_01v8 leaks about 74 nA/um with 1.38 V across it at ff, 125 C, and the tgate's inverter pfet leaked 146 nA with the full supply across it. The clamps therefore use L = 0.5 um and the inverter pfet L = 0.18 um (8 nA). This was found while the devices were characterised, before any row was run.
