Design failures
===============

Each entry is a design failure met while the channel was built, with its cause and the fix that is now in the design.

Transmission gate injection
---------------------------

The first tgate used pass devices 4 um wide. A channel change at tt put a -63 mV step on ``muxout`` when ``sel0`` fell, and ``muxout`` took 6.4 ns to settle, because the wide devices add gate-overlap charge and junction capacitance. Both pass devices are now 2 um wide, which gives -42 mV and 4.9 ns, and the on-resistance stays below 2.2 kOhm at ss_cold.

Leakage of short pfets
----------------------

A minimum-length pfet_01v8 leaks about 74 nA/um with 1.38 V across it at ff, 125 C, and the tgate's inverter pfet leaked 146 nA with the full supply across it. The clamps therefore use L = 0.5 um and the inverter pfet L = 0.18 um (8 nA). This was found while the devices were characterised, before any row was run.

Mirror above node 1
-------------------

The first nfet_01v8_lvt mirror ran at gm/ID 10 with L = 3 um and W = 3.4 um. Its gate sat 85 to 124 mV above node 1, so the pair device on the diode side left saturation with 0.15 V in, and the systematic error reached -14 mV at ff_hot and -39 mV at ff, 125 C, 1.62 V. The mirror is now biased at the gate voltage of the second stage, so both sides of the pair see the same drain voltage.

Mirror offset
-------------

A mirror of W = 6.3 um and L = 2 um (12.6 um2) gave 11.1 mV of offset over 30 samples, too close to the 12 mV limit. It is now W = 9.6 um and L = 3 um (29 um2), which gives 8.8 mV in the ``offset`` bench. The mirror pole moves to about 4 GBW, and the nulling resistor places the zero over P2, so the phase margin holds.

Bias switch as a source follower
--------------------------------

An nfet_01v8 series switch in ``ibias`` (W = 2 um, L = 0.5 um) acted as a source follower at ss_cold. It dropped 0.69 V and lifted the pin to 1.42 V, so the reference left saturation and gave 3.06 uA instead of 4.25 uA, the active current fell to 31 uA and the wake-up grew to 318 ns. The switch is now an nfet_01v8_lvt.

Slow ibias pin
--------------

With a 2 um switch and a 3 um diode, the reopened ``ibias`` pin took about 150 ns to drain at ss_cold, the whole bias share of the wake-up. A minimum-length pfet in parallel helped, but leaked 0.42 uA in power-down at ff_hot and was dropped. An 8 um switch with an 11 um diode and mirror now drains the pin in about 50 ns.

XSPICE bridge ports
-------------------

A bridge written as ``aclock %vd(clk vss) dclk`` failed with "Missing [, an array connection was expected", because bridge ports are vectors even for one node. Every bridge port in ``bench/sequencer.spice`` is bracketed.

Handshake delay
---------------

The bench handshake's ``ack`` came about 1 ns later than set, because ``d_dff`` adds its default 1 ns output delay on top of ``clk_delay``. Both delays are now set explicitly.

vlnggen library name
--------------------

vlnggen names its library after a ``.v`` argument only, so a build from ``.sv`` files wrote a file called ``.so``. The Makefile renames it, and a missing library fails the build.

Clock and data race in co-simulation
------------------------------------

With equal bridge delays, an input that crossed together with ``clk`` was sampled on that same edge, a hold race that real flops would not show. The clock bridge is now faster (10 ps) than the data bridges (100 ps).

Unknown outputs after reset in Icarus
-------------------------------------

With ``rst_n`` set to 0 in its declaration, Icarus sees no falling edge, so the outputs stayed unknown until the first clock. The reset test that is still to be written must drive ``rst_n`` from unknown to 0, or run the clock during reset.
