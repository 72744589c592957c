whelkmux datasheet
==================

whelkmux is an 8-input analog multiplexer with a duty-cycled unity-gain buffer, built on SKY130 (sky130A) with 1.8 V devices. It drives the 2 pF sampling network of a SAR ADC from inputs of 0.15 to 0.6 V behind source impedances of up to 10 kOhm. A wake-and-scan sequencer in SystemVerilog powers the buffer up, steps break-before-make through the channels that its mask selects, once or scan after scan, and raises ``ready`` when the selected channel has settled to within 1 mV. Between scans the buffer is powered down and draws a few nanoamperes, unless the host holds it on.

Features
--------

- Eight inputs, each with a series res_high_po resistor and nfet_01v8 and pfet_01v8 clamps.
- Transmission-gate selection with one pass nfet and one pass pfet a channel.
- Two-stage Miller OTA in unity gain with a pfet_01v8_lvt input pair, a nulling resistor and a 1 pF cap_mim_m3_1.
- Wake-up to 1 mV within 0.38 us over the whole input range and a channel change within 0.25 us at every corner.
- 45 uA active at typical, 3.2 nA in power-down at ff, 125 C.
- Pre-charge of the OTA's internal nodes in power-down, so every wake-up starts from the same state.
- Programmable wake and settle counts, a held-``ack`` rule for ADCs with long conversions, and an ``ack`` timeout.
- Scan modes: a channel mask, repeated scans (one channel sampled continuously included), and the buffer held on between scans.

Block diagram
-------------

::

   in0 ──[prot]──┐
   in1 ──[prot]──┤  mux8                           core
    ...          ├──[tgate x8]── muxout ──┬────────────────────────────┐
   in7 ──[prot]──┘       ▲                │  ota: lvt pair, Miller Cc   ├── out ──/ 2 pF ADC
                         │ sel0..sel7     │  and Rz, lvt second stage   │
   ibias ─────────────── │ ───────────────┼── bias ── precharge ────────┘
                         │                     ▲ en
    whelkmux_seq: clk rst_n start mask[7:0] repeat_scan hold_on ack
                  ──► en sel[7:0] ready channel[2:0] busy

The channel is delivered as one macro, ``whelkmux``, 122.7 um by 88.2 um with its LEF (``lef/whelkmux.lef``), shown below. Eight rows of the drawn ``prot`` (195 um2) and ``tgate`` (60 um2) lie on the left, each with its pin ``inK`` on the left edge, and the drawn ``core`` (4940 um2), which holds the OTA, its bias and the pre-charge, lies on the right. ``out`` (2 um of metal3) and ``ibias`` leave on the right edge, ``sel0`` to ``sel7`` and ``en`` on the bottom edge, and ``vdd`` and ``vss`` on metal4 columns with a pin at each end. Metal5 is free for the chip's power grid. The sequencer is a standard-cell block of its own.

.. image:: layout.png
   :width: 60 %

Pins
----

The analog channel has these pins.

.. list-table::
   :header-rows: 1
   :widths: 18 14 18 50

   * - Pin
     - Direction
     - Range
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
     - one supply for every block
   * - ``in0`` to ``in7``
     - analog input
     - 0.15 to 0.6 V
     - source impedance up to 10 kOhm
   * - ``out``
     - analog output
     - 0.15 to 0.6 V
     - drives the ADC's 2 pF sampling network
   * - ``ibias``
     - analog input
     - 5 uA +-15 % with the resistor corner, sunk
     - from the chip's reference, opened while ``en`` is low, with 0.5 pF or more on the pin for the wake-up figures
   * - ``en``
     - digital input
     - 1.8 V CMOS
     - high: bias and OTA on, low: power-down and pre-charge
   * - ``sel0`` to ``sel7``
     - digital input
     - 1.8 V CMOS
     - one-hot channel select, all low allowed

The sequencer ``whelkmux_seq`` has these pins. Its outputs drive the channel's ``en`` and ``sel`` inputs through sky130_fd_sc_hd buffers.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - ``clk``
     - input
     - up to 50 MHz
   * - ``rst_n``
     - input
     - asynchronous assert, synchronous release
   * - ``start``
     - input
     - starts a scan on its rising edge, ignored while ``busy``
   * - ``mask[7:0]``
     - input
     - channels of a scan, visited in ascending order, read at ``start`` and at the start of each repeated scan
   * - ``repeat_scan``
     - input
     - high at a scan's last ``ack``: the next scan follows at once with the buffer on
   * - ``hold_on``
     - input
     - high at a scan's end and while idle: the buffer stays on with its last channel selected
   * - ``wake_cycles[7:0]``
     - input
     - cycles from ``en`` to the first ``ready`` (0 means 256)
   * - ``settle_cycles[7:0]``
     - input
     - cycles from a channel change, or from the ``ack`` of a channel sampled again, to ``ready`` (0 means 256)
   * - ``ack``
     - input
     - synchronous to ``clk``, the ADC holds its sample
   * - ``en``, ``sel[7:0]``
     - output
     - to the channel, ``sel`` all low whenever ``en`` is low
   * - ``ready``
     - output
     - the selected channel has settled
   * - ``channel[2:0]``
     - output
     - channel in use
   * - ``busy``
     - output
     - from ``start`` until the last scan ends

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply ``vdd``
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - Input voltage
     - 0.15 V
     - 
     - 0.6 V
   * - Source impedance
     - 
     - 
     - 10 kOhm
   * - ``ibias``, with the resistor corner
     - 4.25 uA (high)
     - 5 uA
     - 5.75 uA (low)
   * - Load on ``out``
     - 
     - 2 pF
     - 2 pF
   * - ``clk``
     - 
     - 20 MHz
     - 50 MHz

The figures below were simulated at four corners: tt (1.8 V, 27 C, 5 uA), ss_cold (1.62 V, -40 C, 4.25 uA), ss_hot (1.62 V, 125 C, 4.25 uA) and ff_hot (1.98 V, 125 C, 5.75 uA), with the kit's resistors and capacitors high at ss and low at ff. The bias reference in every testbench is a pfet_01v8 current source with 0.5 pF of pin capacitance, fed from its own supply, so that it saturates when the ``ibias`` pin opens.

The +-15 % of ``ibias`` is the spread of a reference set by the kit's poly resistor, so it follows the resistor corner as in the table above, and the figures hold for such a reference. A low ``ibias`` with low resistors, a pairing that no testbench of the project runs, was seen to bring the phase margin under the specification's 55 deg at ff, 125 C. A trimmed reference, or one set otherwise, needs its own loop run.

Operation
---------

After ``start`` the sequencer reads ``mask`` and raises ``en``, ``busy`` and the ``sel`` of the mask's lowest channel on the same ``clk`` edge. The bias and the OTA start, and ``ready`` rises ``wake_cycles`` edges later. The ADC takes its sample while ``ready`` is high and raises ``ack``. On the edge at which the sequencer sees that ``ack``, it drops ``ready`` and every ``sel``. One whole cycle later it selects the next channel of the mask, and ``ready`` rises again ``settle_cycles`` edges after that. After the ``ack`` of the mask's highest channel it drops ``busy`` and ``en`` with ``sel``, and the channel powers down. The diagram shows a scan with ``mask`` at 0xFF.

::

   clk      _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\
   start    ___/‾‾‾‾‾‾‾\________________________________________________
   en       _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   sel0     _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________________
   sel1     _____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   ready    _________________/‾‾‾‾‾‾‾\_______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   ack      _____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                 |   wake    |           |  settle   |
                                     break

The diagram has ``wake_cycles`` and ``settle_cycles`` of 3. ``ack`` is accepted only once it has been seen low on a ``clk`` edge while the current ``ready`` is high. An ADC can therefore hold ``ack`` high through a conversion longer than ``settle_cycles``, as in the diagram, and the next channel is never acknowledged by the previous channel's ``ack``. If ``ack`` does not come within 256 cycles of ``ready``, the scan ends and the channel powers down.

Scan modes
----------

A scan visits only the channels whose ``mask`` bits are set, in ascending order. ``mask`` is read at ``start``, so a change during a scan takes effect at the next scan, and a ``start`` with ``mask`` at 0 starts nothing.

``repeat_scan`` is read at the last ``ack`` of each scan. If it is high, the sequencer reads ``mask`` again and starts the next scan at once from its lowest channel, with ``en`` left high, through a break of one cycle and ``settle_cycles``. A break always separates two different channels, the last channel of one scan and the first of the next included. With one channel in the mask, that channel's ``sel`` stays high between samples, and each ``ready`` comes ``settle_cycles`` edges after the ``ack``. If the mask read for the next scan is 0, the scan ends as any scan ends. ``busy`` stays high from ``start`` until the last scan ends, and a ``start`` while ``busy`` is ignored.

``hold_on`` is read at the end of a scan and on every idle cycle. If it is high when a scan ends, ``en`` stays high with the scan's last channel selected, so that ``out`` keeps a defined level, and only ``busy`` falls. The next ``start`` then breaks to its first channel, or keeps that channel if it is already selected, and counts ``settle_cycles`` instead of ``wake_cycles``. On the first idle cycle with ``hold_on`` low, the sequencer drops ``en`` and ``sel`` and the channel powers down. A buffer held on draws the active current (45 uA at tt), against a wake-up of ``wake_cycles`` for each scan, so it pays to hold it on only between closely spaced scans.

The ``ack`` timeout ends the scan and powers the channel down in every mode, ``hold_on`` high included.

Registers
---------

The sequencer has no register file. Its counts and mode inputs are held by the chip in its own registers.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Input
     - Reset
     - Meaning
   * - ``wake_cycles[7:0]``
     - held by the chip
     - ``clk`` cycles from ``en`` to the first ``ready``, 1 to 255, and 0 for 256
   * - ``settle_cycles[7:0]``
     - held by the chip
     - ``clk`` cycles from the next ``sel``, or from the ``ack`` of a channel sampled again, to ``ready``, 1 to 255, and 0 for 256
   * - ``mask[7:0]``
     - held by the chip
     - channels of the next scan, bit K for ``inK``, read at ``start`` and at the start of each repeated scan
   * - ``repeat_scan``
     - held by the chip
     - level read at each scan's last ``ack``
   * - ``hold_on``
     - held by the chip
     - level read at each scan's end and on every idle cycle

A count of 0 means 256, so that a cleared register never gives an unsettled sample.

ADC contract
------------

The ADC samples ``out`` with its own switch into its 2 pF capacitor and empties the capacitor while it converts. When its switch closes again onto the empty capacitor, ``out`` dips by up to 0.52 V, and the buffer must recover before the next sample.

.. list-table::
   :header-rows: 1
   :widths: 30 44 26

   * - Item
     - Requirement
     - Scan testbench
   * - Sample (switch opens)
     - on a ``clk`` edge while ``ready`` is high, with ``ack`` raised on that edge
     - first edge after ``ready``
   * - ``ack``
     - synchronous to ``clk``, within 256 cycles of ``ready``, and low on at least one edge while ``ready`` is high
     - high for 30 cycles
   * - Switch closes
     - after the next channel's ``ready`` has risen
     - 30 cycles after ``ack``
   * - Tracking before the next sample
     - at least 235 ns (5 cycles at 20 MHz, 12 at 50 MHz)
     - 8 cycles
   * - ``wake_cycles``, ``settle_cycles``
     - by the rule under Application notes
     - 30, 20

These requirements come from ``make contract`` at commit b221c53, with the extracted core and the other cells from their schematics, and ``doc/contract.rst`` gives every figure at every corner with the input at which it was worst. The buffer recovers from the kick to within 1 mV in at most 233 ns (ss_cold, 0.6 V). With 4 cycles of tracking at 20 MHz the held sample moved by up to 4.4 mV (ss_hot, 0.6 V), against 1.94 mV with 8 cycles there. With ``settle_cycles`` at 3 the error at ``ready`` after a 64 mV step is at most 0.88 mV, and at 2 it is 2.53 mV (both at ss_hot and 20 MHz, offset and gain error included). These hold for an ADC whose switch stays open while the channel changes. An ADC that closes its switch before the next ``ready`` loads the channel change with 2 pF.

The contract is the same in every scan mode. A channel sampled again in a repeated scan is kicked like any other, so the tracking time holds before each of its samples, and its ``ready`` waits ``settle_cycles`` after the ``ack``.

The ``modes`` testbench (``bench/modes.sp``) holds the modes to the same contract on transistors. It drives the co-simulated sequencer and the channel into the scan testbench's ADC at every corner, first scanning mask 0x5A twice with ``repeat_scan``, then sampling channel 5 alone four times with its ``sel`` held, and then starting a scan of mask 0x81 from the buffer held on channel 5, which breaks to channel 0 and counts ``settle_cycles``. At every corner its worst error at ``ready`` and its worst held sample equal those of the plain scan (0.841 and 3.43 mV at ff_hot, run A), because the worst channels are the same ones (channel 7 at ``ready``, channel 0 held) and each sample sees the same settle count and tracking time. The plot of it at tt is under Plots.

Power-down
----------

While ``en`` is low the bias opens ``ibias`` with a series switch, pulls ``vbp`` to ``vdd`` and grounds its diode, and the pre-charge holds the OTA's first-stage output and mirror gate at ``vss``. No bias current flows, and the supply current is the leakage of the clamps, the OTA, the bias and the inverters. The chip's reference saturates toward its own supply while its pin is open and must recover when the pin closes, which is part of the wake-up. ``out`` is not driven in power-down. It rests where the leakage leaves it, near 0 V at tt, ss_hot and ff_hot and at 0.53 V at ss_cold, and the wake-up figures include the start from there. When ``en`` rises, the output load turns on before the second stage and pushes ``out`` up (to 0.99 V at ss_cold) before the loop takes over, which the wake-up plot below shows.

Application notes
-----------------

**Source impedance.** The channel change and the scan figures include a 10 kOhm source on every input. The selected input sees the leakage of the seven off channels and the input's own capacitance. The leakage into an off input at 0.6 V is under 1 nA at ff, 125 C, so 10 kOhm adds well under 0.1 mV. A source above 10 kOhm slows the channel change in proportion, because the on channel's input capacitance (see below) is charged through it.

**Settle counts against the clock.** Each count must cover the slowest case over the input range and the four corners, with one cycle more for the ``en`` and ``sel`` buffers. For clocks up to 50 MHz:

- ``wake_cycles >= ceil(t_wake * f_clk) + 1``, where t_wake = 0.373 us is the wake-up with 0.15 V in at ss_cold. A low input wakes slowest, because ``out`` rests near 0.53 V in power-down at ss_cold and must fall further. With 0.6 V in the wake-up there is 0.304 us.
- ``settle_cycles >= ceil(t_change * f_clk) + 1``, where t_change = 0.249 us is the channel change for a 0.45 V step through 10 kOhm at ss_cold.

The rule gives ``wake_cycles`` 9 and ``settle_cycles`` 6 at 20 MHz, and 20 and 14 at 50 MHz. A run of the scan testbench at 50 MHz at ss_cold with these counts and 12 cycles of tracking gave a worst error at ``ready`` of 0.29 mV over all sixteen channels, the first at 0.15 V included (``make contract`` at commit b221c53, extracted core, ``doc/contract.rst``). The testbenches otherwise run at 20 MHz with ``wake_cycles`` 30 (1.5 us) and ``settle_cycles`` 20 (1 us). Adjacent channels of the scan testbench differ by 64 mV, and for such small steps the settle count can be as short as the ADC contract gives.

t_wake and the counts hold for a reference like the testbenches', which saturates toward its own supply while ``ibias`` is open, with 0.5 pF or more on the pin. When ``en`` rises, the charge on the pin's capacitance starts the bias, so with less capacitance the bias starts later. With 0.05 pF at ss_cold and 50 MHz, a case that no testbench of the project runs, the rule's counts were seen to raise ``ready`` before ``out`` had settled. With less pin capacitance, set ``wake_cycles`` to cover the specification's 1.5 us, or take t_wake from a wake-up run with your own reference.

**Off inputs.** An off input of whelkmux must stay within its own range too. With channel 0 at 0.3 V and one off input swept behind 10 kOhm at ff_hot, where the off gate's pfet leaks most, channel 0 stays within 1 mV while that input lies between -0.28 V and 1.92 V. At 3.3 V it moves by 681 mV, with 90 uA into the pin (``signoff sim signoff/whelkmux.toml neighbour --corner ff_hot`` at commit d725162). Inputs that can reach the I/O supply need whelkmux33.

**Offset.** The offset is untrimmed. It is set by the pair's and the mirror's mismatch, with a systematic part under 1 mV. An ADC that needs better than 7.5 mV must calibrate it.

**Noise.** ngspice's devices are silent in transient, so the output noise is an estimate from ``.noise`` of the channel, with channel 0 selected behind its 10 kOhm source, and not a simulated sample. It is integrated from 10 Hz to 1 GHz. The upper limit lies a decade above the frequency where the closed-loop spectrum with the 2 pF load has fallen away, and at most 1.6 % of the power lies above 100 MHz. The ADC's sampling switch, which limits a real sample to about 80 MHz (0.96 kOhm into 2 pF), is left out of the deck for that reason. Noise slower than a scan acts as a drift of the offset, and at most 0.13 % of the power lies below 10 kHz, so the figure hardly depends on the lower limit. The sources add in power. Of the 254 uV rms at tt with 0.15 V in, the sensor's 10 kOhm gives 51 uV and everything else, which is what the IP adds, gives 248 uV. Most of that comes from the OTA (214 uV, led by its mirror, its second stage and Rz) and the bias (122 uV). The protection resistor gives 16 uV and the transmission gate 10 uV. The split at each corner is in the table under the error budget and, device by device, in ``doc/noise.rst`` (run E).

Electrical characteristics
--------------------------

Minimum and maximum are taken over the four corners, and typical is tt. Each figure names its view and the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 10 48

   * - Run
     - What was run
   * - A
     - ``signoff run signoff/whelkmux.toml`` at commit c6d7ae4 (``make plots``), SIGNOFF PASS. ``core``, ``prot`` and ``tgate`` are the capacitance-only extractions of their layouts, the wires between the leaves keep their estimated loads, and the kit's logic cells are netlists.
   * - B
     - ``signoff run signoff/core.toml`` at commit 61ca947, SIGNOFF PASS, on the extracted core alone, at tt, ss_hot and ff_hot.
   * - F
     - ``signoff run signoff/macro.toml`` at commit 61ca947, SIGNOFF PASS, on the extracted macro, at every corner.
   * - G
     - ``signoff run signoff/whelkmux33.toml`` at commit 131e519, SIGNOFF OPEN with the stress row open and marked out of reach. ``prot33``, ``limbias``, ``tgate`` and ``core`` are extracted.
   * - H
     - ``signoff run`` of ``signoff/prot33.toml``, ``signoff/limbias.toml`` and ``signoff/macro33.toml`` at commit 131e519, each SIGNOFF PASS, on the extracted block alone.
   * - C
     - ``signoff run crossings/mismatch.toml`` at commit c6d7ae4 (``make mismatch``, within ``make plots``), 200 samples at tt and ss_cold, with ``core``, ``prot`` and ``tgate`` extracted.
   * - D
     - ``signoff sim signoff/whelkmux.toml input_cap --corner C`` at commit 3ec39e9 for each corner, with the extracted core.
   * - E
     - ``make noise`` at commit c89759f, which runs ``signoff sim signoff/whelkmux.toml noise --corner C`` for each corner and writes ``doc/noise.rst``. ``core``, ``prot`` and ``tgate`` are the extractions of their layouts, and the wires between them keep their estimated loads.

Rows marked model come from the channel model's bench in run A, and its noise is an estimate from ``.noise``, because ngspice's devices are silent in transient.

.. list-table::
   :header-rows: 1
   :widths: 26 20 9 9 9 11 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - View, run
   * - Wake-up from ``en`` to 1 mV
     - 0.6 V in
     - 0.118 us
     - 0.161 us
     - 0.304 us
     - 1.5 us max (0.5 us stretch)
     - extracted, A
   * - Wake-up from ``en`` to 1 mV
     - 0.15 V in
     - 0.140 us
     - 0.178 us
     - 0.372 us
     - 1.5 us max
     - extracted, A
   * - Channel change to 1 mV
     - 0.15 to 0.6 V through 10 kOhm
     - 0.195 us
     - 0.215 us
     - 0.250 us
     - 1 us max
     - extracted, A
   * - Channel change to 1 mV, whole macro
     - 0.15 to 0.6 V through 10 kOhm
     - 0.195 us
     - 0.215 us
     - 0.251 us
     - 1 us max
     - extracted, F
   * - Phase margin
     - 2 pF, 0.15 and 0.6 V in
     - 59.8 deg
     - 65.9 deg
     - 69.1 deg
     - 55 deg min
     - extracted, A
   * - Phase margin of the core alone
     - 2 pF, tt, ss_hot, ff_hot
     - 62.3 deg
     - 67.9 deg
     - 68.8 deg
     - 55 deg min
     - extracted, B
   * - Unity-gain frequency
     - 2 pF, 0.15 and 0.6 V in
     - 5.54 MHz
     - 8.57 MHz
     - 8.80 MHz
     - 
     - extracted, A
   * - Open-loop DC gain
     - 0.15 V in
     - 63.2 dB
     - 67.9 dB
     - 69.1 dB
     - 80 dB min, stretch, missed
     - extracted, A
   * - Open-loop DC gain
     - 0.6 V in
     - 73.0 dB
     - 73.5 dB
     - 73.5 dB
     - 
     - extracted, A
   * - Offset, \|mean\| + 3 sigma
     - 30 samples, 0.15 and 0.6 V in
     - 6.40 mV
     - 6.77 mV
     - 6.96 mV
     - 12 mV max
     - extracted, A
   * - Offset, mean and sigma
     - 200 samples, tt, 0.15 / 0.6 V in
     - 
     - -0.05 / -0.12 mV, sigma 2.04 / 2.06 mV
     - 
     - 
     - extracted, C
   * - Offset, \|mean\| + 3 sigma
     - 200 samples, tt and ss_cold
     - 6.15 mV
     - 6.28 mV
     - 6.28 mV
     - 12 mV max
     - extracted, C
   * - Active supply current
     - ``vdd`` and ``ibias``, tt
     - 
     - 44.9 uA
     - 
     - 150 uA max
     - extracted, A
   * - Power-down supply current
     - ``vdd`` and ``ibias``, ff_hot
     - 
     - 
     - 3.2 nA
     - 2 uA max
     - extracted, A
   * - Leakage into an off input
     - 0.6 V, ff_hot
     - 
     - 
     - 0.22 nA
     - 100 nA max
     - extracted, A
   * - Input capacitance, on channel
     - 0.6 V, 100 kHz
     - 146 fF
     - 156 fF
     - 169 fF
     - 
     - extracted, D
   * - Input capacitance, off channel
     - 0.6 V, 100 kHz
     - 17.4 fF
     - 18.7 fF
     - 20.3 fF
     - 
     - extracted, D
   * - Scan, error at ``ready``
     - 8 channels, 2 scans
     - 0.287 mV
     - 0.433 mV
     - 0.841 mV
     - 12 mV max
     - extracted, A
   * - Scan, error of each held sample
     - 8 channels, 2 scans
     - 1.52 mV
     - 2.24 mV
     - 3.43 mV
     - 12 mV max
     - extracted, A
   * - Scan modes, error at ``ready``
     - ``bench/modes.sp``, 14 samples
     - 0.287 mV
     - 0.433 mV
     - 0.841 mV
     - 12 mV max
     - extracted, A
   * - Scan modes, error of each held sample
     - ``bench/modes.sp``, 14 samples
     - 1.52 mV
     - 2.24 mV
     - 3.43 mV
     - 12 mV max
     - extracted, A
   * - Model wake-up against transistors
     - 0.6 V in
     - 1.57 %
     - 4.34 %
     - 4.34 %
     - 15 % max
     - model, A
   * - Model wake-up against transistors
     - 0.15 V in
     - 1.21 %
     - 5.03 %
     - 5.82 %
     - 15 % max
     - model, A
   * - Error budget, sum of worst terms
     - 10,000 scans of 8 channels
     - 7.89 mV
     - 8.36 mV
     - 9.15 mV
     - 12 mV max
     - model, A
   * - Output noise, estimate
     - ``.noise``, 10 Hz to 1 GHz, 0.15 and 0.6 V in
     - 208 uV rms
     - 271 uV rms
     - 342 uV rms
     - 
     - model, A
   * - Output noise added by the IP, estimate
     - all but the 10 kOhm sensor, 10 Hz to 1 GHz, 0.15 and 0.6 V in
     - 202 uV rms
     - 266 uV rms
     - 336 uV rms
     - 
     - extracted, E
   * - kT/C of the 2 pF
     - -40 to 125 C
     - 40 uV rms
     - 45 uV rms
     - 52 uV rms
     - 
     - model, A
   * - Core area and wiring
     - drawn core
     - 
     - 4940 um2, 462 fF
     - 
     - 
     - extracted, B
   * - Macro size, area and wiring
     - drawn channel
     - 
     - 122.7 by 88.2 um, 10821 um2, 709 fF
     - 
     - 
     - extracted, F

The error budget at each corner, in mV, is the worst and the rms contribution of each term over the model's scan. The mismatch term is 3 sigma and sigma of one die, and the noise and kT/C terms are fresh draws at every sample.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Term
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Offset, systematic
     - 0.31 / 0.30
     - 0.15 / 0.15
     - 0.48 / 0.45
     - 0.74 / 0.65
   * - Offset, mismatch
     - 6.50 / 2.17
     - 6.44 / 2.15
     - 6.49 / 2.16
     - 6.50 / 2.17
   * - Finite gain
     - 0.13 / 0.10
     - 0.13 / 0.10
     - 0.13 / 0.11
     - 0.13 / 0.12
   * - Settling with slew
     - under 0.001
     - under 0.001
     - under 0.001
     - under 0.001
   * - Leakage through 10 kOhm
     - under 0.001
     - under 0.001
     - 0.002 / 0.001
     - 0.003 / 0.002
   * - kT/C, 2 pF
     - 0.20 / 0.05
     - 0.18 / 0.04
     - 0.23 / 0.05
     - 0.23 / 0.05
   * - Noise, estimate
     - 1.23 / 0.27
     - 0.99 / 0.22
     - 1.30 / 0.29
     - 1.55 / 0.34
   * - Sum
     - 8.36 / 2.21
     - 7.89 / 2.17
     - 8.63 / 2.23
     - 9.15 / 2.29

The budget leaves out the charge that the ADC's own switch puts on the held sample when it opens, which is most of the held-sample error of the scan testbench.

The output noise by source, in uV rms with 0.15 / 0.6 V in, is taken from ``doc/noise.rst`` (run E, every block extracted). The protection clamps, the pre-charge and the testbench's ``en`` and ``sel`` drivers each give 1 uV or less. The row of what the IP adds holds everything but the sensor, the testbench's reference and drivers too, since they stand in for the chip's own. The IP's blocks alone give at most 2.5 uV less. ngspice integrates the spectrum in its own way, so the totals differ from the model's figures of run A by at most 0.3 %.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Source
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Sensor, 10 kOhm
     - 51.1 / 51.2
     - 44.4 / 43.1
     - 47.0 / 48.1
     - 58.2 / 60.9
   * - Protection resistor
     - 16.1 / 16.2
     - 14.7 / 14.3
     - 16.2 / 16.6
     - 17.5 / 18.3
   * - Transmission gates
     - 9.7 / 13.8
     - 8.6 / 18.2
     - 11.9 / 20.4
     - 11.3 / 14.5
   * - OTA
     - 214.0 / 228.0
     - 174.1 / 181.7
     - 223.0 / 240.4
     - 256.7 / 284.2
   * - Bias
     - 122.0 / 131.6
     - 99.1 / 105.1
     - 129.9 / 141.4
     - 153.6 / 172.1
   * - ``ibias`` reference (testbench)
     - 25.8 / 27.9
     - 20.7 / 22.2
     - 31.0 / 33.8
     - 36.4 / 40.7
   * - All but the sensor, added by the IP
     - 248.4 / 265.6
     - 202.1 / 212.4
     - 260.7 / 282.2
     - 302.1 / 335.5
   * - Total
     - 253.6 / 270.5
     - 206.9 / 216.7
     - 264.9 / 286.2
     - 307.6 / 341.0

whelkmux33, inputs up to vddh
-----------------------------

whelkmux33 is the same channel for inputs that may reach the chip's I/O supply ``vddh``. Each input passes a ``prot33`` cell, the 1 kOhm series resistor of ``prot`` with 5 V clamps to ``vss`` and ``vddh`` and a 40/0.5 um nfet_g5v0d10v5 limiter in series to ``inner``, whose gate ``vlim`` comes from one ``limbias`` cell. ``limbias`` holds ``vlim`` one replica gate voltage above a reference of about 1.2 V, so a pin at ``vddh`` leaves its ``inner`` node under ``vdd`` and the off transmission gate stays off, while the signal range passes with about 1 kOhm or less. While ``vdd`` is off, ``limbias`` holds ``vlim`` at ``vss``, so no pin can back-power ``vdd``. ``mux8``, ``core`` and every other pin are those of whelkmux.

whelkmux33 is delivered as one macro, ``whelkmux33``, 137.3 um by 119.9 um with its LEF (``lef/whelkmux33.lef``), shown below. The rows of ``prot33`` and ``tgate`` lie on the left and ``core`` on the right, with ``limbias`` above it. Every pin of whelkmux leaves on the same edge as in whelkmux, and ``vddh`` runs on a metal4 column of its own with a pin at each end. Metal5 is free for the chip's power grid.

.. image:: layout33.png
   :width: 60 %

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 40

   * - Pin
     - Direction
     - Range
     - Description
   * - ``vddh``
     - supply
     - 3.0 to 3.6 V
     - the chip's I/O supply, on whenever ``vdd`` is on, and no later; it may stay on while ``vdd`` is off; ``limbias`` draws up to 0.54 uA from it at the four corners, active and in power-down, and 0.72 uA at ff, 125 C with ``vdd`` at 1.62 V and ``vddh`` at 3.6 V (``doc/crossings33.rst``)
   * - ``in0`` to ``in7``
     - analog input
     - 0 V to ``vddh``
     - the signal range is 0.15 to 0.6 V as for whelkmux; no pin may be driven while ``vddh`` is off

Power-up and power-down
~~~~~~~~~~~~~~~~~~~~~~~

``vddh`` may come up before ``vdd`` and stay up while ``vdd`` is off. A sense of ``vddh`` devices in ``limbias``, which needs no bias, holds ``vlim`` at ``vss`` while ``vdd`` is low, so every limiter is off and every ``inner`` node is cut off from its pin. When ``vdd`` rises through about 1 V, the sense releases ``vlim`` and kicks the start-up of ``limbias``. The table below gives the start-up time with every pin at ``vddh``. With the pins in the signal range the eight limiters are on, and their gates load ``vlim`` while the start-up charges it, so the start-up is slower. After ``vdd`` dips to 0 V and returns with ``vddh`` kept and the pins in the signal range, a case that no testbench of the project runs, ``vlim`` was seen to take longer than the 20 us of the table below to come within 10 mV at ss_cold. Allow for this before the first conversion after ``vdd`` returns. When ``vdd`` falls, ``vlim`` is held again before ``vdd`` drops below 0.6 V. The figures come from run G.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
   * - Current into ``vdd``
     - ``vdd`` held at 0 V, ``vddh`` on, every pin at ``vddh`` behind 10 kOhm
     - 
     - 0.003 nA
     - 7.27 nA
     - 1 uA max
   * - ``vdd`` at the release
     - ``vdd`` rising at 50 mV/us
     - 0.868 V
     - 0.982 V
     - 1.068 V
     - 0.6 to 1.62 V
   * - ``vdd`` at the hold
     - ``vdd`` falling at 50 mV/us
     - 0.758 V
     - 0.875 V
     - 0.957 V
     - 0.6 to 1.62 V
   * - ``vlim`` within 10 mV
     - after ``vdd`` reaches 1.62 V with ``vddh`` already on, every pin at ``vddh``, start-up node discharged
     - 5.36 us
     - 5.81 us
     - 9.76 us
     - 20 us max
   * - ``vlim`` within 10 mV
     - after both supplies rise together in 2 us, every pin in the signal range
     - 3.98 us
     - 7.19 us
     - 15.9 us
     - 20 us max

Characteristics
~~~~~~~~~~~~~~~

Every figure below comes from run G, and the specification's rows hold for whelkmux33 with the figures of whelkmux within a few percent, except the leakage into an off input at 0.6 V, which is 1.35 nA at ff_hot against 100 nA.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
   * - Selected channel's shift
     - one off input at 3.3 V behind 10 kOhm
     - 
     - 0.0003 uV
     - 0.28 uV
     - 1 mV max
   * - ``vdd`` less ``inner``
     - off pin at ``vddh``
     - 162 mV
     - 250 mV
     - 432 mV
     - 0 mV min
   * - Pin current
     - pin at ``vddh``
     - 
     - 0.06 nA
     - 4.83 nA
     - 1 uA max
   * - Voltage across a 1.8 V device
     - an off, then the selected input at ``vddh``
     - 1.646 V
     - 1.832 V
     - 2.015 V
     - 1.98 V max, missed at ff_hot
   * - Channel change after a fault
     - selected input at ``vddh``, then 0.15 V
     - 0.247 us
     - 0.251 us
     - 0.297 us
     - 1 us max
   * - Limiter on-resistance
     - 0.15 to 0.6 V, ss_cold and ss_hot
     - 
     - 
     - 1.13 kOhm
     - 2 kOhm max
   * - ``vddh`` current
     - active and power-down, ff_hot
     - 
     - 
     - 0.538 uA
     - 2 and 1 uA max

The voltage across the 1.8 V devices reaches 2.015 V at ff_hot, where ``vdd`` is itself 1.98 V. When the selected input falls back from ``vddh`` in 1 ns, ``muxout`` falls by 1.07 V and couples about 35 mV of undershoot for a few nanoseconds into the ``inner`` node of an off input held at 0 V. Three recorded attempts did not close the gap, and the row is held as out of reach. Keep inputs that may fail at ``vddh`` from falling faster than the rest of the system needs, and expect the same few tens of millivolts on a neighbour's ``inner`` node.

Each drawn block is signed off on its own in run H: ``prot33`` (317 um2) with its limiter's on-resistance at ss_hot of 1.22 kOhm with ``vlim`` held at 1.60 V, ``limbias`` (2459 um2) with ``vlim`` within 10 mV 3.42 to 16.7 us after ``vdd`` reaches its range with eight limiter gates passing 0.3 V, and the macro (16465 um2) with the selected channel's shift of 0.28 uV at most for an off input at 3.3 V.

Outside its input range, from the ``neighbour`` bench of run G, which sweeps one off input from -0.5 V to 3.6 V behind 10 kOhm beside channel 0 at 0.3 V:

- An off input below ``vss`` turns on its gate's nfet, whose gate is at 0 V. At ff_hot channel 0 stays within 1 mV for an off input from -0.29 V up to 3.6 V, and at tt down to -0.39 V, where a pin at -0.5 V draws 1.72 uA through the nfet clamp's junction.
- A pin above ``vddh`` (3.6 V with ``vddh`` at 3.0 V, ss_hot) drives 1.36 uA through the pfet clamp into ``vddh``, and the selected channel holds.
- A pin driven while ``vddh`` is off (3.3 V at tt, ``signoff sim signoff/whelkmux33.toml neighbour --corner tt --at vddh=0`` at commit d725162) drives 204 uA into ``vddh``, and with the limiters off no channel passes.

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so ``.noise`` through the limiter reads low, and the model's output noise for whelkmux33 (270.4 uV rms at tt with 0.6 V in, run G) leaves the limiter's own channel noise out. Taken as a resistor of its on-resistance beside the sensor's 10 kOhm, it adds 8 uV at tt and 16 uV at ss_hot in power, under 0.5 uV on the total.

The sequencer
-------------

The sequencer passes its self-checking Verilator testbench, around a real-number model of the channel timed from the channel model's slow-corner parameters, with 0 failures over its 21 cases, and its Icarus reset test with 0 unknown output bits (run A). Nine cases run the plain scan of all eight channels, and twelve the scan modes: a mask with gaps, one channel repeated with its ``sel`` held, a mask of 0, ``repeat_scan`` dropped during a scan, a mask changed during a scan, a mask cleared while repeating, ``hold_on`` dropped during a scan and while idle, a ``start`` from a buffer held on, a ``start`` while repeating, and the ``ack`` timeout while repeating and with ``hold_on``. On every cycle its monitor checks the break between two channels, the channel order against the mask that the scan read, ``busy``, ``sel`` all low while ``en`` is low, the buffer never on while idle with ``hold_on`` low, and each ``wake_cycles`` and ``settle_cycles`` count. The real-number model starts its bias after 283.8 ns, its slowest start (0.15 V in at ss_cold). The sequencer goes through the kit's stock OpenROAD flow for sky130_fd_sc_hd at a 20 ns clock. Timed with a 5 % derate, its worst setup slack is 10.50 ns at the slow corner (ss, 100 C, 1.60 V) and its worst hold slack 0.103 ns at the fast corner (ff, -40 C, 1.95 V), with no routing or antenna violation (run A). It has 360 cells of 3317 um2, fill and taps aside, on a die of 97.3 by 97.3 um (9464 um2) at 30 % utilisation.

Plots
-----

Each plot was drawn by ``doc/plots/plots.py`` from the runs that ``make plots`` made, and names its run in its footer.

.. image:: plots/wakeup.png
   :width: 80 %

.. image:: plots/loop.png
   :width: 80 %

.. image:: plots/offset.png
   :width: 80 %

.. image:: plots/budget.png
   :width: 80 %

.. image:: plots/modes.png
   :width: 80 %
