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

With ``rst_n`` set to 0 in its declaration, Icarus sees no falling edge, so the outputs stayed unknown until the first clock. The reset test (``bench/logic/reset_test.sv``) therefore drives ``rst_n`` from unknown to 0 before the first clock edge, and also runs the clock during reset.

Input pair out of saturation at fs, 125 C
-----------------------------------------

With 0.15 V in at fs, 125 C and 1.62 V, a crossing that the four corners skip, the input pair device on the node 1 side had 118 mV of source-drain voltage against a saturation voltage of 170 mV, and the loop gain fell to 30.3 dB (38.2 dB at 1.98 V, 45.2 dB at ff, 125 C, 1.62 V). The kit's fs corner pairs a fast pfet_01v8_lvt, whose VSG is small, with a slow nfet_01v8_lvt, whose VGS sets node 1 high. The pair was 30/2 um, the second stage 35.5/0.5 um at gm/ID 20 and the tail 14.5/1 um. The headroom window in ``make sizing`` was not computed at fs and sf, so it showed every case inside.

The second stage is now 200/1 um at gm/ID 23.4, which lowers node 1 by about 90 mV, the mirror 30/3 um, the pair 25/2.5 um and the tail 44/1 um, with a load and a nulling resistor to match. The window is printed at the fs and sf crossings too, and its narrowest margins are 34 mV at the bottom (fs, 125 C, 1.62 V) and 70 mV at the top (sf, -40 C, 1.62 V). Every device is saturated at every crossing, and every binding row is met at all of them (``doc/crossings.rst``).

Three attempts were made at the 60 dB aim for the loop gain with 0.15 V in at every crossing. Each result is from ``signoff run crossings/crossings.toml`` at fs, 125 C, 1.62 V, the worst crossing.

1. Attempt 0 was the sizes above before the change: 30.3 dB, with the pair out of saturation.
2. Attempt 1 took the new second stage and mirror, a 43.5 um tail, a 109 um load, a 21 um ``vbp`` diode and Rz of 45 um: 53.1 dB, lowest phase margin 59.1 deg (ss, 125 C, res low). This was kept as the fix.
3. Attempt 2 rounded the tail, load and diode to the sizing script's rule (44, 110 and 22 um): 53.3 dB, lowest phase margin 58.8 deg. This is the design now.

The 60 dB aim is still missed at fs, 125 C (53.3 dB at 1.62 V and 58.7 dB at 1.98 V), and met at every other crossing. With ``out`` at 0.15 V the second stage has about 4 UT of drain voltage when hot, and its output conductance sets the gain there.

Stretch gain of 80 dB
---------------------

Three attempts were made at the 80 dB stretch goal for the DC gain at tt with 0.15 V in, from 67.9 dB. Each was run with ``signoff sim signoff/whelkmux.toml loop --corner tt`` on an edited netlist. None was kept.

1. Second stage at L = 2 um and W = 400 um, the same VGS: 69.9 dB, and the phase margin fell to 39.1 deg at tt, because the gate doubled the capacitance of node 1.
2. Mirror at L = 6 um and W = 60 um: 69.2 dB, with the phase margin down from 66.3 to 58.7 deg at tt, which leaves no room at ss, 125 C with res low.
3. Load at L = 2 um and W = 220 um: 68.3 dB, phase margin 57.6 deg at tt.

No attempt gained 2 dB. With ``out`` at 0.15 V the second stage works at the edge of saturation, where a longer channel barely lowers its output conductance, and a cascode has no room. 80 dB would need a third gain stage or a boosted first stage, which the window at fs, 125 C can't hold.

vdd through the pair's guard ring
---------------------------------

The first drawing of the core fed ``vdd`` to the sources of the tail and of the load through the input pair's n-well guard ring: the left strap reached the ring, and the tail's and the load's source tracks were tapped off it. The ring then carried the 35 uA of the tail and the load through its tap diffusion, and a pair well tied anywhere but ``vdd`` would have moved the tail's and the load's supply with it, so a fault in the pair's well tie could not be told from a broken supply. ``vdd`` now runs on its own metal2 track from the strap past the ring to the tail and the load, and the ring is tapped onto that track at its two ends. The planted pair-well fault replaces those two taps by one onto the common source, and LVS reports the pair's and the tail's bodies off ``vdd``.

Nonblocking drives in a Verilator bench
---------------------------------------

Verilator runs a nonblocking assignment in an ``initial`` block as a blocking one (its INITIALDLY warning). A ``start`` driven on the clock edge then raced the sequencer's own flops. The logic bench drives every input 5 ns after the edge.

Bench cases reading the monitor early
-------------------------------------

The logic bench's case code and its monitor woke on the same falling clock edge, and the case code read the monitor's records before they were updated, so an 8-channel scan counted 7 acks. The cases now wait on an event that the monitor raises after each sample.

A figure in a crashed bench's log
---------------------------------

When the logic bench crashed, its runner quoted the tail of the log, which could contain ``failures = 0``, and that line would have been read as the bench's figure. The runner drops figure lines from any log that it quotes, and prints its two figures only after both programs have ended cleanly.

Clock period hidden from synthesis
----------------------------------

The stock flow reads the clock period for synthesis out of the SDC with a text match that knows only ``set clk_period N`` or a literal ``-period N``. An SDC that wrote ``-period $period`` passed the text ``$period`` on, and synthesis ran with no clock target. The SDC in ``flow/`` names its variable ``clk_period``.

Model wake-up started at the push-up peak
-----------------------------------------

The first channel model took the bias start at the peak of the push that ``out`` gets when ``en`` rises, and its wake-up was 23 to 29 % short of the transistors' at ss_cold. There ``out`` rests at 0.53 V in power-down, close to the input, so the push takes it past the input and turns the ``inn`` side of the pair off, which holds the mirror gate low until about 210 ns. The bias start is now the later of the peak and the moment the mirror gate first reaches 90 % of its level, and the error is 5.5 % at ss_cold.

Model time constant from the whole small step
---------------------------------------------

A time constant taken from the full 1 mV settling of a small step put the model's wake-up 7 to 12 % over the transistors' at tt, ss_hot and ff_hot. The first nanoseconds of a step, held back by the input's RC and the second pole, act as a delay that the wake-up doesn't have. The time constant is now taken from the 90 % point of each step to its 1 mV settling, over six steps of 30 to 50 mV up and down, and the wake-up errors are 0.8 to 5.5 %.

Mismatch share from gm
----------------------

The model's mismatch sigma, with each device's share taken from its gm ratio, came out 9 % above the sigma of 200 samples. In the kit's transistor model the threshold also enters the mobility term, so a threshold shift moves the current by less than gm times the shift. Each device's share is now found by moving its ``delvto`` by 1 mV, which lands within 1 % of the samples.

A circuit fault that went blind once its cell was drawn
-------------------------------------------------------

The planted fault that puts every pass pfet's gate on ``sel`` patched only ``tgate.sch``. Once ``tgate`` was drawn, every bench simulated its extraction, and the patched copy gave 0.218 nA at ff_hot, so the fault was no longer caught. It is now one slip made in the schematic and in the gate table of ``layout/tgate.tcl`` together, and the extraction carries it (1638 nA against 100 nA).

Tap implant inside the abutment margin
--------------------------------------

The first substrate tap of the leaves put its implant 0.475 um from the cell's side edge, inside the 0.5 um that abutted cells need between them. A check of the GDS against the margin found it, and the tap now starts 0.8 um in.

Supply columns of the macro left apart
--------------------------------------

The first macro tapped the rows' rails onto the straps over ``prot`` and the core's supply pins onto the straps beside it, and nothing joined the two pairs, so LVS found ``vdd`` in two pieces. The top row's ``vdd`` rail and the bottom row's ``vss`` rail now run on in metal2 to the core's straps, where nothing else crosses at their height.

Muxout trunk cut short
----------------------

The first trunk ran from the lowest gate output to the core's ``inp`` only, so the four rows above ``inp`` were left off ``muxout``. LVS found them, and their channel change ran at 1.58 us at tt. The trunk now spans every gate output and ``inp``.

Notches at the sel jogs
-----------------------

Each sel track ended at its jog's centre line, and the jog ended at the track's centre line, which left a notch narrower than metal3's 0.3 um at each corner. Both wires now run on by half their width.

Wake-up rule from the high input
--------------------------------

The rule for ``wake_cycles`` took the wake-up with 0.6 V in (0.31 us), so at 50 MHz it gave 17 cycles, and a scan at ss_cold read its first channel, at 0.15 V, 3.04 mV off at ``ready``. A low input wakes in 0.37 us there, because ``out`` must fall further from its 0.53 V power-down level. The rule now takes the worst over the input range, and the project's ``wake_up_low`` row holds the wake-up with 0.15 V in.

Model wake-up with a low input
------------------------------

The model's wake-up with 0.15 V in first missed the transistors' by 15.0 % at tt, 13.9 % at ss_hot and 14.9 % at ff_hot. It started the step where the mirror gate reached 90 % of its level, while ``out`` was still falling past the input and turned about 8 ns later, and it used one time constant for both directions, while rising steps settle slower (11.8 against 7.8 ns at tt). The step now starts where ``out`` turns, each direction has its own time constant, and the error is 5.9 % or less with either input.

Recovery judged at the sample itself
------------------------------------

The first recovery measurement of ``make contract`` stopped at tt, because the sampling switch's drivers start to move ``out`` a little before ``ack`` crosses half of vdd, and the check saw a 5 mV dip at the sample. Recovery is now judged up to 2 ns before each sample, and a test case holds that edge.

Reference of stacked nfet steps
-------------------------------

The first reference of ``limbias`` stacked nfet_g5v0d10v5 steps on a base-emitter voltage. The body effect of the upper devices made the steps 0.33 to 0.49 V and the reference 1.39 to 1.82 V over the corners, too close to ``vdd`` at ss_cold. Each step is now a pair of pfets, each in its own well, so that the step is set by their density ratio alone, and the reference lies at 1.11 to 1.21 V.

Mirror legs of other shapes
---------------------------

Legs of ``limbias``'s current mirrors drawn 1 um wide against the master's 5 um finger carried about three times their share, and pfet and nfet legs of different shapes put the dense-to-sparse current ratio of the reference anywhere from 2.3 to 7.8 at fs and sf. Every leg is now built of the master's own 0.5/4 um finger.

Master stalled when cold
------------------------

With only a device whose gate is on ``vdd`` to start it, ``limbias``'s current master stalled for about 25 us at ss_cold and fs_cold, because ``vlim`` rose to ``vdd`` less a threshold before the large mirror-gate node had fallen by a pfet's threshold. The mirror fingers are now smaller, and an injector held on by the start-up node starts the master.

Start-up boost that dragged the reference
-----------------------------------------

A boost switched straight onto ``vlim`` pushed its current through the replica into the reference, which rose to 2.2 V, so the detector, referred to that reference, never tripped, and ``vlim`` took 22 to 57 us to settle. The boost now cuts off half of the mirror diode, so every leg carries about four times its current, and the detector is a copy of the replica. ``vlim`` settles in 2.8 to 10.7 us.

Kick device left on
-------------------

A start-up transistor with its source on ``vss`` stayed on in operation and drew 0.5 to 1.7 uA, because the start-up node discharges only to the reference, about 1.2 V. Every device that the start-up node drives is now off with that node at the reference.

Variant simulated on the schematic core
---------------------------------------

The first configuration of ``whelkmux33`` listed the benches' channel and ``whelkmux33`` as cells, so that they replaced the decks' own. A listed parent hides its children's layouts, and every bench of the variant ran on the schematic ``core`` and ``tgate``. The variant now runs copies of the same decks that make writes with ``spice/channel33.spice`` in place of ``spice/channel.spice``, so only the leaves are listed and ``core`` and ``tgate`` are extracted.

Stress on the 1.8 V devices at ff_hot
-------------------------------------

The stress row of ``whelkmux33`` reads 2.017 V at ff_hot against 1.98 V. At ff_hot ``vdd`` is 1.98 V, so every device between the rails already sits at the limit. When channel 0's input falls back from ``vddh`` to 0.3 V in 1 ns, ``muxout`` falls by 1.07 V, and the off gate of channel 3, whose input is at 0 V, couples 37 mV of undershoot into its ``inner`` node, which puts 2.017 V across that gate's pfet. Three attempts were simulated and none was kept. 200 fF on each ``inner`` node gave 1.995 V, 1 pF gave 1.984 V and slowed the channel change at ss_hot from 0.225 to 0.231 us, and a 5 kOhm series resistor in place of 1 kOhm gave 2.016 V. The undershoot shrinks with the capacitance on ``inner`` but never vanishes, so the row stays in ``signoff/pending`` with its figure.

Limiters on while vdd is off
----------------------------

``limbias`` made ``vlim`` from ``vddh`` alone, so with ``vddh`` up and ``vdd`` held at 0 V every limiter stayed on. A pin at ``vddh`` then lifted its ``inner`` node and forward-biased the off gate's pfet drain into its n-well on ``vdd``. With all eight pins at ``vddh`` behind 10 kOhm, 729 uA flowed into the unpowered ``vdd`` at ff_hot (``bench/vdd_off.sp`` on the earlier ``limbias``). A vdd sense of ``vddh`` devices now clamps ``vlim`` to ``vss`` while ``vdd`` is low, and the same run reads nanoamperes.

Sense thresholds moved by the start-up
--------------------------------------

The first sense compared a long nfet with its gate on ``vdd`` against a mirror leg of the master. The start-up lifts every leg fourfold, so once ``vlim`` was released the leg pulled ``hold`` back up and the hold chattered on a slow ramp of ``vdd``. Enough hysteresis to ride over the fourfold step left ``vlim`` released down to 0.43 V of ``vdd`` at the hot corners. A comparator against the reference fared no better, because the replica current into ``vref`` and the start-up move the reference as ``vlim`` comes up. The sense now needs no bias at all: a long pfet with its gate on ``vdd`` against an nfet with its gate on ``vdd``, with feedback from ``arm``.

Release lost on a slow vdd ramp
-------------------------------

With the start-up kicked only by the edge of ``arm`` and a sense without feedback, a ramp of ``vdd`` over 1 ms raised ``arm`` so slowly that C1 never lifted ``start``, and with the master in its zero state ``vlim`` stayed near 0 V at tt and ss_cold. A second pfet, switched on by ``arm`` low, makes ``hold`` snap, and the same ramp now brings ``vlim`` to its level at every corner.

Generator cells of one name
---------------------------

Magic's device generator names each cell after a hash of its parameter values alone. While ``limbias`` was drawn, a pfet_g5v0d10v5 of 5/0.5 um in one finger and one of 2/0.5 um in two fingers got the same name, so the second device was drawn into the first one's cell. ``layout/limbias.tcl`` now works out each name before it asks for the cell, and writes the width with one more digit when two different devices would share a name.

Metal3 beside the MIM capacitor
-------------------------------

The first drawing of ``limbias`` joined the ``arm`` bus to C1's bottom plate on metal3 and ran the ``start`` bus 1.05 um from the capacitor. Metal3 other than the bottom plate must keep 1.34 um from the capacitor layer (capm.11), so both failed Magic's rules. Buses that reach C1's height now keep 1.64 um from it, and ``arm`` comes down on metal4 onto the strap that the cap cell has on its bottom plate.

High-voltage wells on one net
-----------------------------

Two rows of pfets on ``vddh`` 0.5 um apart failed hvnwell.8 and hvi.5, because separate high-voltage wells need 2.0 um between them even on one net. Wells on one net that lie closer than that are now merged by n-well drawn between them.

Wiring on the start-up node
---------------------------

In the first drawing of ``limbias``, ``start`` ran from M3 near the top of the cell down to M25 and C1 at the bottom, and the extraction put 24 fF on it besides its coupling to ``arm``. C1's kick then lifted ``start`` to 2.2 V rather than 2.76 V at tt. That leaves M3 partly on, so the mirror does not step up, and ``vlim`` took 12.3 us to settle after ``vdd`` came up, against 3.4 us from the schematic (17.2 against 9.2 us at ss_cold). M3, M10 and M27 now share the row next to M25 and C1, which saves 5 fF and gives 11.6 us at tt and 16.7 us at ss_cold, within the release row's 20 us. Most of the remaining 19 fF lies in the devices' own layout, chiefly the poly head of M10's 20 um gate and the coupling between M25's interleaved strips, so the drawn cell keeps the smaller margin. On the same extraction a 9 um square C1 would give 13.3 us at ss_cold.

Routing the sequencer with its scan modes
-----------------------------------------

The mask, ``repeat_scan`` and ``hold_on`` took the sequencer from 200 to 360 cells and from 20 to 30 input bits. At the flow's 40 % core utilisation the detailed router left seven violations beside the pins after its third iteration, and needed 27 iterations and 8.5 minutes to clear them. The flow ended clean, but a result reached on the router's 27th try is too close to a failure for a check that runs on every commit. At 30 % the die grows from 84.5 to 97.3 um square, and the router clears every violation in four iterations and the whole flow took 1 minute 43 seconds (``python3 flow/run.py``, two cores).
