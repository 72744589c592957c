Design review
=============

The plan of the channel was reviewed before design work by reviewers who had only the requirements and the plan, and the plan was fixed where they showed a failing case. A second reading of the plan, against the specification alone, added the next two entries, the runs at the crossings, with the ADC's sampling network and on the drawn core added the next ones, and a review of the plan for the drawn channel and the inputs up to 3.3 V, with the runs of the drawn channel, added the next seven, a review of the plan for the variant's supply sequencing and its macro added the next five, the same review of the sequencer's scan modes added the next one, and runs of the drawn macros outside the project's testbenches added the last one. The table gives each case, its severity, the fix now in the design, and the run or test that covers it. Figures named in the last column are listed in the README with the runs that made them.

.. list-table::
   :header-rows: 1
   :widths: 22 12 33 33

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A 20 um2 input pair gives 3 sigma of 10.3 mV from the pair alone, and 12.5 to 13.6 mV with the mirror and systematic offset, against 12 mV.
     - serious
     - Input pair of 60 um2 or more, mirror of about 10 um2, 3 sigma budget of 7.5 mV.
     - ``offset`` row, 30 samples at vin 0.15 V and 0.6 V at tt.
   * - With its well on its source, the pfet_01v8_lvt pair puts the common source at 0.46 V at ff_hot with 0.15 V in, below the 0.63 V of an nfet_01v8 mirror diode, so the pair leaves saturation.
     - serious
     - Pair well on vdd, nfet_01v8_lvt mirror and second stage.
     - ``loop`` row at 0.15 V and 0.6 V at every corner, ``scan`` rows, and the headroom window that ``make sizing`` prints for every corner and for ff, 125 C, 1.62 V.
   * - With ``out`` at 0.15 V and 125 C, a second stage at gm/ID 14 enters triode, gm6 drops, and with C1 left out of P2 and Rz taken from the tt gm6 the zero returns to the right half-plane (phase margin near 54 deg).
     - serious
     - Second stage at gm/ID 20 or more at 27 C, P2 from the full expression with C1, Rz at least 1/gm6 at its smallest.
     - ``loop`` row at 0.15 V at every corner, ``scan`` rows.
   * - ``ibias`` has no defined state in power-down. An ideal source drives the open pin toward 100 V, and a pin shorted to vss draws the reference current all through power-down without being counted.
     - serious
     - A series switch opens ``ibias`` while ``en`` is low. The benches model the reference as a pfet_01v8 output with 0.5 pF, and ``supply`` counts the vdd and ``ibias`` currents together.
     - ``supply`` rows and the ``wake_up`` row.
   * - A count of 0 gives ``ready`` one cycle after ``en``, a missing ``ack`` leaves the buffer on, and a restart with ``sel7`` high moves to ``sel0`` with no break.
     - minor
     - A count of 0 means 256, ``ack`` missing for 256 cycles ends the scan, ``start`` is ignored while ``busy``, and ``sel`` is low whenever ``en`` is low.
     - ``logic_bench`` row: the zero_counts, ack_timeout, start_while_busy and sel_low_while_idle cases of ``bench/logic/whelkmux_seq_tb.sv``, and its monitor of the break between channels. The ``scan`` rows cover the normal sequence in transistors.
   * - The wake-up shares summed to 550 ns against the 0.5 us stretch goal.
     - minor
     - The bias share is 150 ns.
     - ``wake_up`` and ``wake_up_stretch`` rows.
   * - A bench that includes the schematic ``core`` while signoff supplies the extracted one simulates whichever definition ngspice keeps, so five rows could pass on the schematic while claiming the layout.
     - serious
     - No deck or level includes ``spice/core.spice``. ``core`` is a listed cell, so signoff alone supplies it, as its extraction now that it is drawn.
     - ``tests/test_netlists.py`` fails when a deck or level includes or defines ``core``.
   * - An ADC that holds ``ack`` high through a 1 us conversion acknowledges the next channel as soon as it is ready, before that channel is sampled.
     - serious
     - ``ack`` is synchronous to ``clk`` and means that the sample was taken. It is accepted only after it has been seen low while the current ``ready`` is high.
     - ``logic_bench`` row, its ack_held_long case (``ack`` high for 30 cycles against ``settle_cycles`` of 10). The ``scan`` bench holds ``ack`` for a 30-cycle conversion, and its ``sample_error`` row checks every held sample.
   * - The ADC empties its 2 pF during each conversion, so its switch closes onto ``out`` with the capacitor at 0 V and ``out`` dips by up to 0.52 V. A sample taken before the buffer recovers is wrong, however well the channel had settled at ``ready``.
     - serious
     - The ADC tracks for at least 5 cycles (250 ns) after it closes its switch before it samples. The buffer recovers to 1 mV in 226 ns at ss_cold. The scan bench drives the real switch, capacitor and reset switch, and tracks for 8 cycles.
     - ``sample_error`` row, every held sample of the ``scan`` bench at every corner.
   * - A one-cycle ``ack`` falls before the next ``ready`` rises, so the rule that an ``ack`` counts only once it has been seen low while ``ready`` is high is never exercised, and a sequencer that took a held ``ack`` would pass the scan with channels lost.
     - serious
     - The scan bench's ADC holds ``ack`` through a conversion of 30 cycles, longer than ``settle_cycles`` + 3, so every ``ready`` after the first of a scan rises while ``ack`` is still high.
     - ``sample_error`` row. ``bench/measure.py`` fails unless ``ack`` rises exactly once within each of the 16 ``ready`` pulses of the two scans.
   * - At fs, 125 C and 1.62 V, outside the four corners, the pair's drain had 118 mV against a saturation voltage of 170 mV with 0.15 V in, and the loop gain fell to 30 dB.
     - serious
     - Second stage deep in weak inversion (200/1 um), which lowers node 1, with a wider tail and a longer pair. ``make sizing`` prints the window at the fs and sf crossings.
     - ``make crossings`` (``doc/crossings.rst``, 53.1 dB there now against a 60 dB aim, every binding row met) and the window that ``make sizing`` prints.
   * - Once ``core`` is drawn, every bench simulates its extraction, so a slip planted in ``ota.sch``, ``bias.sch`` or ``precharge.sch`` alone changes nothing that is simulated, and a circuit fault there would be caught, if at all, only by LVS.
     - minor
     - Each circuit fault is made in the schematic and in the layout together, so that LVS still matches and the extraction carries it: every transmission gate's pass pfet with its gate on ``sel`` instead of ``sel_b`` (``tgate.sch`` and the gate table of ``layout/tgate.tcl``), and the mirror's output device M4 at 27 um against the 30 um of M3 (``ota.sch`` and the size table of ``layout/core.tcl``).
     - ``tests/faults/tgate_pfet_gate_on_sel.patch``, caught by the ``input_leakage`` row at ff_hot (1632 nA against 100 nA on the schematic tgate, 1638 nA on the extracted one in ``signoff sim`` on a patched copy), and ``tests/faults/mirror_output_narrow.patch``, caught by the ``model_budget`` row at every corner, both in ``signoff run signoff/whelkmux.toml``. The layout fault ``tests/faults/pair_well_on_source.patch`` is caught by LVS in ``signoff run signoff/core.toml``.
   * - A settling time constant taken as 1/(2 pi UGF) overestimates the follower's settling, because the loop settles near critical damping. Taken so, the model's wake-up comes out 25 % over its own at tt (0.203 against 0.162 us), 34 % at ss_hot, 12 % at ff_hot and 2 % at ss_cold.
     - serious
     - The model takes its time constant from small-step transients of the closed loop at the corner, and its slew rate from large steps.
     - ``model_agreement`` row at every corner, which compares the model's wake-up with the transistors' run in the same bench. The bench also prints the wake-up that 1/(2 pi UGF) would give.
   * - A model that takes a figure from a constant, or from a simulation of another design, is not moved by a fault in the circuit, so a slip that costs the channel its accuracy leaves the model's budget unchanged.
     - serious
     - Every parameter of the model comes from the corner's own block simulations of the netlist that signoff hands it, the extracted core included, and the mismatch term reads the gate areas from that netlist.
     - ``model_budget`` row at every corner and ``tests/faults/mirror_output_narrow.patch``, whose systematic offset of about 9.5 mV at tt moves the budget to 15.7 to 20.1 mV against 12 mV.
   * - The wake-up is held with 0.6 V in, but with 0.15 V in it is slower, because ``out`` rests near 0.53 V in power-down at ss_cold and must fall further: 0.372 us against 0.304 us on the extracted channel. A ``wake_cycles`` rule taken from the 0.6 V figure gave 17 cycles at 50 MHz, and the scan then read its first channel, at 0.15 V, 3.04 mV off at ``ready`` at ss_cold.
     - serious
     - The project's ``wake_up_low`` row holds the wake-up with 0.15 V in to the same 1.5 us at every corner, the model's wake-up is compared with the transistors' there too, and the rule for ``wake_cycles`` and the ADC contract take the worst over the input range.
     - ``wake_up_low`` and ``model_agreement_low`` rows of ``signoff/whelkmux.toml`` at every corner, and ``make contract`` (``doc/contract.rst``), whose 50 MHz scan at ss_cold with the rule's counts read 0.29 mV at worst.
   * - The kit's MIM generator brings Cc's top plate up to metal4 over nearly the whole 22 um square, and the core runs ``zero`` from Rz to it on metal4, so a ``vdd`` or ``vss`` strap on metal4 across the whole macro would short a supply to ``zero``.
     - moderate
     - The macro's metal4 straps run in two pairs of columns, one over the ``prot`` cells and one between the muxout trunk and the core, and none crosses the core. Metal5 is left to the chip's power grid.
     - LVS of ``signoff run signoff/macro.toml`` (a match of the whole macro against the SPICE levels over the leaves' LVS views).
   * - Once ``prot`` and ``tgate`` are drawn, their estimated loads of the wires between the cells (5 fF on each ``inner`` node for the run to the mux, and 2.5 fF each on ``muxout``) would drop out of every channel row, although only the macro draws those wires.
     - minor
     - The loads left the leaf schematics for ``spice/wire_loads.spice``, which ``spice/whelkmux.spice`` and ``bench/loop.sp`` instantiate and the macro's LVS view (``build/lvs/whelkmux.spice``) leaves out. In the macro's own row its extraction replaces them.
     - ``tests/test_netlists.py`` (every deck that joins the leaves carries ``wire_loads``, the values, no such load left in the leaves, none in the macro's LVS view) and every row of ``signoff/whelkmux.toml``.
   * - One input of the 1.8 V channel above the supply corrupts every channel. With channel 0 at 0.3 V and an off input swept to 3.3 V behind 10 kOhm, that input's ``inner`` node follows the pin above ``vdd``, the off gate's pfet turns on, and channel 0 moves by 681 mV at ff_hot with 90 uA into the pin. The selected channel stays within 1 mV only while the off input lies between 0 V and 1.92 V.
     - serious
     - The variant ``whelkmux33`` (``prot33`` and ``limbias``) takes inputs from 0 V to ``vddh``. The 1.8 V channel keeps its input range, and its datasheet gives the range of an off input over which the selected channel holds.
     - ``bench/neighbour.sp``: its run at ff_hot in ``signoff/whelkmux.toml`` (no row there) and the ``neighbour_shift`` row of ``signoff/whelkmux33.toml`` at every corner.
   * - A limiter referred to ``vdd`` lets the off gate's pfet move the selected channel by millivolts: the pfet passes 219 nA into ``muxout`` at ff_hot even with ``inner`` exactly at ``vdd``, and no replica current referred to ``vdd`` holds the neighbour row there.
     - serious
     - ``limbias`` refers its replica to a reference of 1.11 to 1.21 V made from a PNP and two density-ratio steps, not to ``vdd``, and the limiter is 40/0.5 um, so ``inner`` of a pin at ``vddh`` stays 0.2 V or more under ``vdd`` while 0.6 V passes with 1.03 kOhm at ss_hot.
     - ``neighbour_shift``, ``inner_headroom`` and ``limiter_ron`` rows of ``signoff/whelkmux33.toml``.
   * - ``vlim`` drives eight limiter gates, and at the replica's nanoamperes it would take about 0.3 ms after power-up to let any input pass.
     - moderate
     - A start-up in ``limbias`` lifts every mirror leg about fourfold and charges ``vlim`` until a copy of the replica finds it near its level. The replica itself runs at 14 to 23 nA.
     - ``limbias_startup`` row of ``signoff/whelkmux33.toml`` at every corner (``bench/startup.sp``, both supplies ramped from zero in 2 us).
   * - A pin above ``vddh``, or driven while ``vddh`` is off, forward-biases the pfet clamp into ``vddh``: 1.8 uA at ss, 125 C from 3.6 V behind 10 kOhm with ``vddh`` at 3.0 V, and about 0.2 mA a pin with ``vddh`` absent.
     - moderate
     - The input range is 0 V to ``vddh``, no pin is driven while ``vddh`` is off, and the datasheet states both cases from one run each.
     - ``pin_current`` row of ``signoff/whelkmux33.toml`` with the pin at ``vddh`` at every corner, and the runs that the datasheet names.
   * - With ``vddh`` up and ``vdd`` held at 0 V, ``limbias`` made ``vlim`` from ``vddh`` alone, so every limiter stayed on, a pin at ``vddh`` lifted its ``inner`` node to 0.69 to 0.98 V, and the off gate's pfet drain forward-biased into its n-well on the unpowered ``vdd``. Two pins pushed 57 to 144 uA into ``vdd``, and all eight 729 uA at ff_hot.
     - serious
     - A vdd sense of ``vddh`` devices in ``limbias``, which needs no bias, clamps ``vlim`` to ``vss`` while ``vdd`` is low and releases it once ``vdd`` is up.
     - ``vdd_off_current``, ``sense_release`` and ``sense_hold`` rows of ``signoff/whelkmux33.toml`` at every corner (``bench/vdd_off.sp``).
   * - Holding ``vlim`` at ``vss`` stops the start-up, which the ``vddh`` ramp kicked through a capacitor whose charge leaks away within milliseconds at 125 C. Released from ``vss`` with the start-up node at 0 V, ``vlim`` took 34.7 us at tt and more than 55 us at ss_cold to come within 10 mV.
     - serious
     - The release itself kicks the start-up: C1 now couples the rising edge of the sense's output into the start-up node, so the restart needs no stored charge.
     - ``release_startup`` row of ``signoff/whelkmux33.toml`` at every corner (``bench/release.sp``, the start-up node discharged by an initial condition), the ``release_time`` row of ``signoff/limbias.toml`` on the drawn cell, and the ``limbias_startup`` row with both supplies ramped together.
   * - A ``prot33`` drawn with the shared rail procedure would put ``vddh`` on the rail that the abutted ``tgate`` takes as ``vdd``, so every abutment and row tap would join ``vddh`` to ``vdd``. A metal4 strap over ``limbias`` would also short a supply to its start-up capacitor's top plate.
     - moderate
     - ``prot33`` carries ``vdd`` and ``vss`` rails through for its ``tgate`` and keeps ``vddh`` on a track of its own, away from its right edge and the ``tgate``'s n-well. The macro script stops with an error if a strap would cross any cell's metal4.
     - DRC and LVS of ``signoff/prot33.toml`` and ``signoff/macro33.toml``.
   * - Once ``prot33`` is drawn, the planted limiter fault in ``prot33.sch`` alone no longer reaches any bench, because every bench simulates the extraction.
     - moderate
     - The fault makes the same slip in ``layout/prot33.tcl`` and rebuilds the netlists and the layout, so LVS still matches and the extraction carries it.
     - The fault entry of ``signoff/whelkmux33.toml``, caught by ``neighbour_shift`` on the extracted ``prot33``.
   * - An off input below ground turns on its gate's nfet, whose gate is at 0 V: at -0.3 V the selected channel moved by 1.17 mV at ff_hot.
     - minor
     - The input range stays 0 V to ``vddh``, and the datasheet gives the lowest level of an off input that keeps the selected channel within 1 mV at ff_hot, for both variants.
     - ``quiet_from_v`` of the neighbour bench in the runs of ``signoff/whelkmux.toml`` and ``signoff/whelkmux33.toml`` that the datasheet names.
   * - If ``hold_on`` and ``repeat`` were sampled at ``start`` but acted on at a scan's end, a host that starts with ``hold_on`` high and mask 0x81 and drops it during the scan would find ``en`` and ``sel7`` still high after the scan, with ``busy`` low and no ``ready`` for the timeout to end. The buffer would draw its 44.9 uA until the next ``start``, against 3.2 nA powered down. The same split would run one more whole scan after ``repeat`` fell, and leave a repeated scan with a cleared mask "not started" with the buffer on.
     - moderate
     - Only ``mask`` is sampled, at ``start`` and at the start of each repeated scan. ``repeat_scan`` is read as a level at a scan's last ``ack``, ``hold_on`` as a level at a scan's end and on every idle cycle, and a repeated scan whose mask is 0 ends as any scan ends.
     - The logic bench's cases ``hold_on_dropped_during_scan`` (mask 0x81), ``hold_on_dropped_while_idle``, ``repeat_dropped`` and ``mask_cleared_while_repeating``, and its monitor, which fails any cycle on which the buffer is on while idle after an edge that saw ``hold_on`` low (``logic_bench`` row).
   * - The wake count rule, the ``ibias`` range and whelkmux33's start-up were stated without the pin capacitance, resistor corner and pin level that they need.
     - moderate
     - The README and the datasheet name those conditions.
     - No testbench.
