# whelkmux

whelkmux is an 8-input analog multiplexer with a duty-cycled unity-gain buffer on SKY130 (sky130A, 1.8 V devices). It drives the 2 pF sampling capacitor of a SAR ADC in an industrial sensor hub, from a 1.62 to 1.98 V supply over -40 to 125 C, with inputs from 0.15 to 0.6 V. A SystemVerilog sequencer wakes the buffer, steps break-before-make through the channels that its mask selects, once or scan after scan, and raises `ready` when the output has settled. Between scans the buffer is powered down unless the host holds it on, and a pre-charge holds the OTA's internal nodes so that it wakes in a fraction of a microsecond.

```
 in0 ──[prot]──┐
 in1 ──[prot]──┤  mux8                           core
  ...          ├──[tgate x8]── muxout ──┬────────────────────────────┐
 in7 ──[prot]──┘       ▲                │  ota: lvt pair, Miller Cc   ├── out ──/ 2 pF ADC
                       │ sel0..sel7     │  and Rz, lvt second stage   │
 ibias ─────────────── │ ───────────────┼── bias ── precharge ────────┘
                       │                     ▲ en
  whelkmux_seq (SystemVerilog): clk rst_n start mask[7:0] repeat_scan hold_on ack
                                → en sel[7:0] ready channel busy
```

## Results

The figures below come from one whole run of `signoff run signoff/whelkmux.toml` in ngspice 45 on 2026-12-25 at commit c6d7ae4 (by `make plots`), which ended SIGNOFF PASS. Every analog block of the channel is simulated from Magic's capacitance-only extraction of its layout: `core` (ota, bias and pre-charge), `prot` and `tgate`. The wires between the leaves, which only the macro draws, keep their estimated loads (`spice/wire_loads.spice`), and the kit's logic cells that drive the controls are simulated from their netlists. signoff therefore labels the rows "met on the schematic". The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C), with res and cap high at ss and low at ff.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Wake-up from `en`, 0.6 V in, to 1 mV | at most 1.5 us (stretch 0.5 us) | 0.161 us | 0.304 us | 0.183 us | 0.118 us |
| Wake-up from `en`, 0.15 V in, to 1 mV | at most 1.5 us | 0.178 us | 0.372 us | 0.172 us | 0.140 us |
| Channel change 0.15 to 0.6 V through 10 kOhm, to 1 mV | at most 1 us | 0.215 us | 0.250 us | 0.232 us | 0.195 us |
| Phase margin, 2 pF, vin 0.15 V | at least 55 deg | 66.5 | 68.6 | 67.4 | 62.4 |
| Phase margin, 2 pF, vin 0.6 V | at least 55 deg | 65.9 | 69.1 | 65.9 | 59.8 |
| Unity-gain frequency, vin 0.15 V | | 8.57 MHz | 8.43 MHz | 5.54 MHz | 8.17 MHz |
| Offset, \|mean\| + 3 sigma of 30 samples, vin 0.15 V | at most 12 mV | 6.77 mV | 6.96 mV | 6.64 mV | 6.40 mV |
| Offset, \|mean\| + 3 sigma of 30 samples, vin 0.6 V | at most 12 mV | 6.72 mV | 6.86 mV | 6.62 mV | 6.43 mV |
| Active supply current, vdd and `ibias` | at most 150 uA | 44.9 uA | | | |
| Power-down supply current, vdd and `ibias` | at most 2 uA | | | | 0.0032 uA |
| Leakage into an off input at 0.6 V | at most 100 nA | | | | 0.22 nA |
| Scan of eight channels, worst error at `ready` | at most 12 mV | 0.433 mV | 0.287 mV | 0.561 mV | 0.841 mV |
| Scan of eight channels, error of each held sample | at most 12 mV | 2.24 mV | 1.52 mV | 1.94 mV | 3.43 mV |
| Scan modes, worst error at `ready` | at most 12 mV | 0.433 mV | 0.287 mV | 0.561 mV | 0.841 mV |
| Scan modes, error of each held sample | at most 12 mV | 2.24 mV | 1.52 mV | 1.94 mV | 3.43 mV |
| Open-loop DC gain (stretch), vin 0.15 V | at least 80 dB | 67.9 dB | 69.1 dB | 65.3 dB | 63.2 dB |
| Channel model's wake-up against the transistors, 0.6 V in | at most 15 % | 4.34 % | 1.80 % | 1.57 % | 2.20 % |
| Channel model's wake-up against the transistors, 0.15 V in | at most 15 % | 5.03 % | 1.21 % | 2.99 % | 5.82 % |
| Channel model's error budget, sum of each term's worst | at most 12 mV | 8.36 mV | 7.89 mV | 8.63 mV | 9.15 mV |

The specification holds the wake-up with 0.6 V in, the offset at tt and the model's wake-up with 0.6 V in. The project's own rows hold the wake-up and the model's wake-up with 0.15 V in, where `out` has furthest to fall from its power-down level, and the offset at the other three corners. The channel model's rows come from its own bench, which runs its block simulations on the same netlists. The scan modes' rows come from `bench/modes.sp`, which takes the co-simulated sequencer and the channel through a mask with gaps scanned twice, one channel sampled four times with its `sel` held, and a scan started from the buffer held on, into the scan bench's ADC. Their worst channels are those of the plain scan, so the figures are the same. In the same run the sequencer's logic bench passes its 21 cases with 0 failures and its reset test gives 0 unknown outputs, and the stock OpenROAD flow gives a worst setup slack of 10.50 ns and a worst hold slack of 0.103 ns at a 20 ns clock with a 5 % derate, with no routing, antenna net or antenna pin violation. `doc/datasheet.rst` gives every figure with its minimum, typical and maximum. The DC gain is a stretch row, gating nothing, and is missed; it reaches 73.5 dB with 0.6 V in at tt. The scan runs at 20 MHz with `wake_cycles` of 30 and `settle_cycles` of 20, so each `ready` comes 1.5 us after `en` or 1 us after a channel change.

### Layout

The channel is one macro, `whelkmux`, 122.7 um by 88.2 um (`doc/layout.png`). `layout/whelkmux.tcl` places eight rows of `prot` with `tgate` abutted on its right at an 11.0 um pitch, the pin `inK` on the left edge of each row, and `core` beside the rows, and draws only the wires between them. A metal3 trunk joins the eight gate outputs to `core`'s `inp`, 3 um clear of the `sel` tracks, which rise from the bottom edge over the gates. `out` leaves on the right edge in metal3 2 um wide, with `ibias` beside it, and `sel0` to `sel7` and `en` leave on the bottom edge. `vdd` and `vss` run on metal4 in two pairs of columns, one over the `prot` cells and one between the trunk and the core, each with a pin at both ends. No metal4 crosses the core, whose Cc top plate and the run from Rz are metal4, and metal5 is left to the chip's grid. Magic writes the macro's LEF (`lef write -hide`) into `lef/whelkmux.lef`, which is committed and compared with the built one by `[[rebuilt]]`.

Each drawn block has a configuration of kind analog with one row on that block alone. The figures below come from `signoff run` of each configuration at commit 61ca947, and every one ended SIGNOFF PASS with no DRC violation in the KLayout deck or Magic.

| Configuration | Area | Wiring | LVS | Row | Limit | Figure |
|---|---|---|---|---|---|---|
| `signoff/core.toml` | 4940 um2 | 462 fF | 19 devices, 7 ports | phase margin, 2 pF, vin 0.15 and 0.6 V, tt, ss_hot and ff_hot | at least 55 deg | 62.3 to 68.8 deg |
| `signoff/prot.toml` | 195 um2 | 11.6 fF | 3 devices, 4 ports | leakage of both clamps, pad at 0.6 V through 10 kOhm, ff_hot | at most 2 nA | 0.226 nA |
| `signoff/tgate.toml` | 60 um2 | 8.3 fF | 4 devices, 5 ports | on-resistance from 0.15 to 0.6 V, ss_cold and ss_hot | at most 2.2 kOhm | 2.10 and 2.06 kOhm |
| `signoff/macro.toml` | 10821 um2 | 709 fF | 75 devices, 21 ports | channel change 0.15 to 0.6 V through 10 kOhm, to 1 mV, every corner | at most 1 us | 0.195 to 0.251 us (0.215 at tt) |

The macro's LVS compares its flattened extraction with the SPICE levels over the leaves' LVS views (`build/lvs/whelkmux.spice`, without the estimated wire loads), and its LEF passes signoff's `lef` check. The channel's own configuration keeps listing the leaves, since a listed parent hides its children's layouts, so the macro's extraction is simulated only in its own row. `prot` and `tgate` are 10.0 um high, with `vss` along the bottom edge and `vdd` along the top on metal1 and metal2 across the full width, their signal pins on metal2 at one height on the side edges, and nothing above metal2. `doc/layout.png` and `doc/core.png` are drawn from the built GDS by `make layout-png` (`layout/png.py`).

An off input of whelkmux must stay within its own range too. With channel 0 at 0.3 V and one off input swept behind 10 kOhm at ff_hot, where the off gate's pfet leaks most, channel 0 stays within 1 mV while that input lies between -0.28 V and 1.92 V, and at 3.3 V it moves by 681 mV with 90 uA into the pin (`signoff sim signoff/whelkmux.toml neighbour --corner ff_hot` at commit d725162). Inputs that can reach the I/O supply need whelkmux33, below.

`doc/crossings.rst` gives every bench figure at the crossings of process, supply and temperature that the four corners skip, and `doc/mismatch.rst` the offset over 200 samples at tt and ss_cold. Both were made with `core`, `prot` and `tgate` extracted, and each names its run. Every binding row holds at every crossing, and the 200 samples give at most 6.28 mV of \|mean\| + 3 sigma. The DC gain's stretch goal stays in `signoff/pending` with its best figure. Only a last line of SIGNOFF PASS is signed off.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V | one supply for every block |
| `in0` to `in7` | analog input | 0.15 to 0.6 V | source impedance up to 10 kOhm |
| `out` | analog output | 0.15 to 0.6 V | drives the ADC's 2 pF sampling network |
| `ibias` | analog input | 5 uA +-15 % with the resistor corner, sunk | from the chip's reference, opened while `en` is low, with 0.5 pF or more on the pin for the wake-up figures |
| `en` | digital input | 1.8 V CMOS | high: bias and OTA on; low: power-down and pre-charge |
| `sel0` to `sel7` | digital input | 1.8 V CMOS | one-hot channel select, all low allowed |

The +-15 % of `ibias` is the spread of a reference set by the kit's poly resistor, so it follows the resistor corner: 4.25 uA with the resistors high and 5.75 uA with them low, as at every corner and crossing of the testbenches. The figures hold for such a reference. A low `ibias` with low resistors, a pairing that no testbench of the project runs, was seen to bring the phase margin under the specification's 55 deg at ff, 125 C, so a trimmed reference or one set otherwise needs its own loop run.

The sequencer `whelkmux_seq` has these ports.

| Port | Direction | Description |
|---|---|---|
| `clk` | input | up to 50 MHz |
| `rst_n` | input | asynchronous assert, synchronous release |
| `start` | input | starts a scan on its rising edge, ignored while `busy` |
| `mask[7:0]` | input | channels of a scan, visited in ascending order, read at `start` and at the start of each repeated scan |
| `repeat_scan` | input | high at a scan's last `ack`: the next scan follows at once with the buffer on |
| `hold_on` | input | high at a scan's end and while idle: the buffer stays on with its last channel selected |
| `wake_cycles[7:0]` | input | cycles from `en` to the first `ready` (0 means 256) |
| `settle_cycles[7:0]` | input | cycles from a channel change, or from the `ack` of a channel sampled again, to `ready` (0 means 256) |
| `ack` | input | synchronous to `clk`, the ADC has taken its sample |
| `en`, `sel[7:0]` | output | to the channel, `sel` all low whenever `en` is low |
| `ready` | output | the selected channel has settled |
| `channel[2:0]` | output | channel in use |
| `busy` | output | from `start` until the last scan ends |

After `start` the sequencer reads `mask`, raises `en` and `busy` with the lowest channel of the mask selected, counts `wake_cycles` and raises `ready`. An `ack` counts only once it has been seen low while `ready` is high, so an ADC that holds `ack` through a long conversion never releases the next channel early. After the `ack` it drops `sel` for one whole cycle, selects the next channel of the mask, counts `settle_cycles` and raises `ready` again. After the `ack` of the highest channel of the mask the scan ends, and `busy` and `en` fall. A `start` with `mask` at 0 starts nothing, and a change of `mask` during a scan takes effect at the next scan. With `mask` at 0xFF and `repeat_scan` and `hold_on` low, a scan is the plain scan of all eight channels.

`repeat_scan` is read at the last `ack` of each scan. If it is high, the sequencer reads `mask` again and starts the next scan at once from its lowest channel, with `en` left high, through a break of one cycle and `settle_cycles`. If the new mask is 0, the scan ends as any scan ends. With one channel in the mask, that channel's `sel` stays high between samples and each `ready` comes `settle_cycles` after the `ack`. `busy` stays high from `start` until the last scan ends.

`hold_on` is read at the end of a scan and on every idle cycle. If it is high when a scan ends, `en` stays high with the scan's last channel selected, so that `out` keeps a defined level, and only `busy` falls. The next `start` then breaks to its first channel, or keeps it if it is the channel already selected, and counts `settle_cycles` instead of `wake_cycles`. An idle cycle with `hold_on` low powers the buffer down. A buffer held on draws the active current of the channel (44.9 uA at tt), and a wake-up costs `wake_cycles`, so hold it on only between closely spaced scans.

An `ack` that has not come 256 cycles after `ready` ends the scan and powers the channel down in every mode. A break always separates two different channels, the last channel of one scan and the first of the next included.

### ADC contract

The ADC samples `out` with its own switch into its 2 pF capacitor, and empties the capacitor while it converts. It opens its switch only while `ready` is high, and raises `ack` on the `clk` edge at which it opens it, so `ack` means that the sample is held. When the switch closes again onto the empty capacitor, `out` dips by up to 0.52 V, so the ADC must track for the recovery time below before it samples again. The testbench's ADC converts for 30 cycles, longer than `settle_cycles` + 3, so the next `ready` rises while `ack` is still high, and the sequencer waits until it has seen `ack` low.

The contract is the same in every scan mode. A channel sampled again in a repeated scan is kicked like any other, so the tracking time holds before each of its samples, and its `ready` waits `settle_cycles` after the `ack`.

| Item | Requirement | Scan testbench |
|---|---|---|
| Sample (switch opens) | on a `clk` edge while `ready` is high, with `ack` raised on that edge | first edge after `ready` |
| `ack` | synchronous to `clk`, within 256 cycles of `ready`, and low on at least one edge while `ready` is high | high for 30 cycles |
| Switch closes | after the next channel's `ready` has risen | 30 cycles after `ack` |
| Tracking before the next sample | at least 235 ns (5 cycles at 20 MHz, 12 at 50 MHz) | 8 cycles |
| `wake_cycles`, `settle_cycles` | by the rule below | 30, 20 |

The buffer recovers from the kick to within 1 mV in at most 233 ns (ss_cold), and with 4 cycles of tracking at 20 MHz a held sample moved by up to 4.4 mV (ss_hot). With `settle_cycles` at 3 the error at `ready` after a 64 mV step is at most 0.88 mV, and at 2 it is 2.53 mV (both at ss_hot and 20 MHz, offset and gain error included).

For clocks up to 50 MHz, `wake_cycles >= ceil(t_wake * f_clk) + 1` and `settle_cycles >= ceil(t_change * f_clk) + 1`, where t_wake = 0.373 us and t_change = 0.249 us are the worst wake-up and channel change over the input range, both at ss_cold. The wake-up is slowest with a low input, because `out` rests near 0.53 V in power-down at ss_cold and must fall further to 0.15 V. At 50 MHz the rule gives 20 and 14, and a scan at ss_cold with these counts and 12 cycles of tracking gave a worst error at `ready` of 0.29 mV.

t_wake and the counts hold for a reference like the testbenches', a pfet_01v8 current source from its own supply that saturates toward that supply while `ibias` is open, with 0.5 pF or more on the pin. When `en` rises, the charge on the pin's capacitance starts the bias, so with less capacitance the bias starts later. With 0.05 pF at ss_cold and 50 MHz, a case that no testbench of the project runs, the rule's counts were seen to raise `ready` before `out` had settled. With less pin capacitance, set `wake_cycles` to cover the specification's 1.5 us, or take t_wake from a wake-up run with your own reference.

These figures come from `make contract` at commit b221c53, with the extracted core and the other cells from their schematics, and `doc/contract.rst` gives them at every corner. They hold for an ADC whose switch stays open while the channel changes. An ADC that closes its switch before the next `ready` loads the channel change with 2 pF and needs its own run.

## whelkmux33: inputs up to vddh

whelkmux33 is the same channel for inputs that may reach the chip's I/O supply. Any pin may sit anywhere from 0 V to `vddh` without harm and without moving the selected channel, so one broken or shorted sensor costs only its own channel. The signal range of every row is still 0.15 to 0.6 V.

```
 in0 ──[prot33]──┐
  ...            ├──[tgate x8]── muxout ── core ── out
 in7 ──[prot33]──┘
          ▲ vlim
 vddh ── limbias ◄── vdd (sense)
```

Each input passes a `prot33` (`blocks/prot33/prot33.sch`): the 1 kOhm res_high_po series resistor of `prot`, a gate-grounded nfet_g5v0d10v5 clamp to `vss` and a gate-tied pfet_g5v0d10v5 clamp to `vddh`, and then a 40/0.5 um nfet_g5v0d10v5 limiter in series to `inner`, with its gate on `vlim`. One `limbias` (`blocks/limbias/limbias.sch`) makes `vlim` from `vddh` as a replica of the limiter at 14 to 23 nA on a reference of 1.11 to 1.21 V, built from a PNP and two pfet density steps, with its own current source and start-up. A pin at `vddh` therefore leaves its `inner` node 0.16 V or more under `vdd`, where the off transmission gate stays off, while 0.6 V passes with 1.13 kOhm at ss_hot. `limbias` stays on in power-down and draws up to 0.54 uA from `vddh`. `mux8` and `core` are those of whelkmux, `spice/whelkmux33.spice` joins the blocks, and `doc/sizing.rst` gives the reasons for the sizes.

| Port | Direction | Range | Description |
|---|---|---|---|
| `vddh` | supply | 3.0 to 3.6 V | the chip's I/O supply, present whenever `vdd` is, and no later; it may stay up while `vdd` is off |
| `in0` to `in7` | analog input | 0 V to `vddh`, signal 0.15 to 0.6 V | no pin may be driven while `vddh` is off |

Every other port is as in whelkmux.

### Supply sequencing

`vddh` also supplies the sensors, so it may be up while the core domain and `vdd` are off. `limbias` then holds `vlim` at `vss`, so every limiter is off and no pin can reach an `inner` node and forward-bias the off gate's pfet into the unpowered `vdd`. A sense of `vddh` devices, which needs no bias, releases `vlim` once `vdd` has risen to about 1 V, and the release itself kicks the start-up, so `vlim` comes back whatever state the cell was left in.

| Case | Result, from the run below |
|---|---|
| `vdd` held at 0 V, `vddh` up, every pin at `vddh` behind 10 kOhm | at most 7.3 nA into `vdd` (ff_hot), and `vlim` at `vss` |
| `vdd` rising | `vlim` released at 0.87 to 1.07 V of `vdd` |
| `vdd` falling | `vlim` held again at 0.76 to 0.96 V of `vdd` |
| `vdd` rising after `vddh`, every pin at `vddh`, start-up node discharged | `vlim` within 10 mV 5.4 to 9.8 us after `vdd` reaches 1.62 V |
| both supplies rising together in 2 us, every pin in the signal range | `vlim` within 10 mV 4.0 to 15.9 us after the ramps |

With the pins in the signal range the eight limiters are on, and their gates load `vlim` while the start-up charges it, so the start-up after `vdd` rises is slower than with every pin at `vddh`. After `vdd` dips to 0 V and returns with `vddh` kept and the pins in the signal range, a case that no testbench of the project runs, `vlim` was seen to take longer than the 20 us of the release row below to come within 10 mV at ss_cold. Allow for this before the first conversion after `vdd` returns.

### Results

The figures below come from `signoff run signoff/whelkmux33.toml` at commit 131e519, which ended SIGNOFF OPEN with only the stress row open. Every analog block is simulated from its extraction: `prot33`, `limbias`, `tgate` and `core`. Every locked row of the specification holds for whelkmux33 as well, with the figures of whelkmux within a few percent: for example a wake-up of 0.304 us (0.6 V in) and 0.372 us (0.15 V in) at ss_cold, a channel change of 0.196 to 0.249 us, a phase margin of 59.8 deg or more, an offset of 5.63 mV at tt, and a leakage into an off input of 1.35 nA at ff_hot.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Selected channel's shift, one off input at 3.3 V behind 10 kOhm | at most 1 mV | 0.0003 uV | under 0.0001 uV | 0.28 uV | 0.23 uV |
| `vdd` less `inner` of a pin at `vddh` | at least 0 mV | 250 mV | 162 mV | 207 mV | 432 mV |
| Current into a pin at `vddh` | at most 1 uA | 0.06 nA | 0.04 nA | 1.06 nA | 4.83 nA |
| Highest voltage across a 1.8 V device, an off and then the selected input at `vddh` | at most 1.98 V | 1.832 V | 1.649 V | 1.646 V | 2.015 V, missed |
| Channel change to 0.15 V after the selected input was at `vddh` | at most 1 us | 0.251 us | 0.297 us | 0.290 us | 0.247 us |
| `vlim` within 10 mV after both supplies ramp up in 2 us, every pin in the signal range | at most 20 us | 7.19 us | 15.9 us | 11.7 us | 3.98 us |
| `vlim` within 10 mV after `vdd` reaches its range with `vddh` already up, every pin at `vddh` | at most 20 us | 5.81 us | 9.76 us | 6.49 us | 5.36 us |
| Current into `vdd` held at 0 V, every pin at `vddh` | at most 1 uA | 0.003 nA | under 0.001 nA | 2.41 nA | 7.27 nA |
| `vdd` at which `vlim` is released, rising at 50 mV/us | 0.6 to 1.62 V | 0.982 V | 1.068 V | 0.890 V | 0.868 V |
| `vdd` at which `vlim` is held again, falling at 50 mV/us | 0.6 to 1.62 V | 0.875 V | 0.957 V | 0.763 V | 0.758 V |
| Limiter on-resistance, 0.15 to 0.6 V | at most 2 kOhm | | 0.144 kOhm | 1.13 kOhm | |
| `vddh` current, active and in power-down | at most 2 and 1 uA | | | | 0.538 uA |

The start-up with both supplies rising is slower than on the schematic (11.0 us at ss_cold), because the wiring on the start-up node in the drawn `limbias` divides the kick of its capacitor (`doc/failures.rst`).

The stress row is missed at ff_hot, and at the two crossings with `vdd` at 1.98 V (`doc/crossings33.rst`). At 1.98 V every device between the rails already sits at the limit, and when the faulted input falls back from `vddh` in 1 ns, the 1.07 V fall of `muxout` couples about 35 mV of undershoot into the `inner` node of an off input held at 0 V, which puts 2.015 V across that gate's pfet for a few nanoseconds. Three attempts on `inner`'s capacitance and the series resistor reached 1.984 V at best and were not kept. The row is marked out of reach in `signoff/whelkmux33.toml`, with the records of the three attempts in `signoff/attempts/`, and it stays printed as missed and in `signoff/pending`. `make crossings` ran whelkmux33's shortest benches at commit c89759f with `prot33`, `limbias`, `tgate` and `core` extracted, with `vddh` at 3.6 V against `vdd` at 1.62 V and 3.0 V against 1.98 V, and at fs, 125 C, 1.62 V (`doc/crossings33.rst`). The stress row is missed at the two crossings with `vdd` at 1.98 V (2.009 and 2.010 V), and every other row holds there. The largest `vddh` current there is 0.72 uA, at ff, 125 C with `vdd` at 1.62 V and `vddh` at 3.6 V.

The planted fault `tests/faults/limiter_gate_on_vddh.patch` ties the limiter's gate to `vddh` instead of `vlim`, in the schematic and in the layout's gate table together, so that LVS still matches and the extraction carries it. The `neighbour_shift` row catches it at tt, ss_hot and ff_hot (492 mV at ff_hot). At ss_cold, where the off gate's pfet has its highest threshold, `inner` sits 0.40 V above `vdd` but the shift is only 0.10 mV, so only the `inner_headroom` row would see it there.

### Layout

whelkmux33 is one macro, `whelkmux33`, 137.3 um by 119.9 um (16465 um2, `doc/layout33.png`), with its LEF in `lef/whelkmux33.lef`. `layout/whelkmux33.tcl` builds it from the procedures of `layout/macro.tcl`, as `layout/whelkmux.tcl` builds whelkmux: eight rows of `prot33` with `tgate` abutted on its right at an 11.0 um pitch, the `sel` tracks, the muxout trunk, and `core` beside the rows with its wires and pins as in whelkmux. `limbias` is placed above the core, 2.5 um clear of it for the spacing of the 5 V n-wells. `in0` to `in7` leave on the left edge, `sel0` to `sel7` and `en` on the bottom edge, and `out` (metal3, 2 um wide) and `ibias` on the right.

| Net | Route |
|---|---|
| `vddh` | a metal4 strap 1.6 um wide over the `prot33` column, with via2 and via3 on every row's `vddh` pad and a pin at both ends |
| `vlim` | a metal3 trunk over the eight `vlim` pads with a via2 on each, which rises past the rows and drops onto the `vlim` pin of `limbias` |
| `vdd`, `vss` | metal4 straps as in whelkmux, one pair over the `prot33` column with taps on every row's rails, and one pair beside the core, each with a pin at both ends |

`limbias` takes its supplies from the straps on metal3 feeds that run above it and drop onto its landings on metal4. No metal4 of the macro may cross the metal4 of a leaf (Cc's top plate and the run from Rz in `core`, the top plate of C1 and its routes in `limbias`), so `layout/macro.tcl` reads each placed leaf's metal4 from its .mag and stops with an error if a strap or a drop would come within 0.3 um of it. Metal5 is left to the chip's grid.

`prot33` (`layout/prot33.tcl`) is 31.7 um by 10.0 um, the height of `prot` and `tgate`. It carries `vss` along its bottom edge and `vdd` along its top across its full width, so a `tgate` abutted on its right takes its rails from it, and it keeps `vddh` on a pad of its own in the middle of the cell, away from its right edge and the `tgate`'s n-well. From left to right it holds the series resistor, the nfet clamp, the pfet clamp in its own n-well on `vddh`, and the limiter in eight fingers of 5 um. `limbias` (`layout/limbias.tcl`) is 54.2 um by 45.3 um, with its pins on metal3 at its top edge, the kit's pnp_05v5 cell and C1 over it at the bottom right, and the start-up node labelled so that a bench's initial condition reaches its extraction. Its replica and the replica's copy are units of the limiter, drawn by the same generator call in the same orientation. Every 5 V device sits in its own guard ring with the kit's high-voltage spacings, and neither cell holds a 1.8 V device.

Each drawn block has a configuration of kind analog with one row on that block alone. The figures below come from `signoff run` of each configuration at commit 131e519, and every one ended SIGNOFF PASS with no DRC violation in the KLayout deck or Magic.

| Configuration | Area | Wiring | LVS | Row | Limit | Figure |
|---|---|---|---|---|---|---|
| `signoff/prot33.toml` | 317 um2 | 27.5 fF | 4 devices, 6 ports | limiter's on-resistance from 0.15 to 0.6 V with `vlim` held at 1.60 V, ss_hot | at most 2 kOhm | 1.22 kOhm |
| `signoff/limbias.toml` | 2459 um2 | 462 fF | 34 devices, 4 ports | `vlim` within 10 mV after `vdd` reaches its range with `vddh` up, eight limiter gates passing 0.3 V, every corner | at most 20 us | 3.42 to 16.7 us (11.6 at tt) |
| `signoff/macro33.toml` | 16465 um2 | 1345 fF | 117 devices, 22 ports | selected channel's shift, one off input at 3.3 V, every corner | at most 1 mV | 0.28 uV at most |

`bench/prot33_ron.sp` holds `vlim` at 1.60 V, 20 mV under the 1.620 V that `limbias` gives at ss_hot, because only `prot33` is listed in its configuration. The macro's LVS compares its flattened extraction with the SPICE levels over the leaves' LVS views (`build/lvs/whelkmux33.spice`), its LEF passes signoff's `lef` check, and `[[rebuilt]]` compares the committed LEF with the built one. The planted fault `tests/faults/vlim_on_vddh.patch` drops row 5's `vlim` tap onto the `vddh` pad, and LVS of `signoff/macro33.toml` catches it.

### Outside the input range

An off input of whelkmux33 below `vss` turns on its gate's nfet, whose gate is at 0 V. With channel 0 at 0.3 V and `in3` swept from -0.5 V to 3.6 V behind 10 kOhm at ff_hot, channel 0 stays within 1 mV while `in3` lies between -0.29 V and 3.6 V (run above). The other cases come from the same `neighbour` bench.

| Case | Run | Result |
|---|---|---|
| A pin above `vddh` | ss_hot, `vddh` 3.0 V, pin at 3.6 V, run above | the pfet clamp conducts 1.36 uA into `vddh`, and channel 0 moves by 0.3 uV |
| A pin driven while `vddh` is off | tt, `signoff sim signoff/whelkmux33.toml neighbour --corner tt --at vddh=0` at commit d725162, pin at 3.3 V | the pin drives 204 uA into `vddh`, the limiters are off, and no channel passes (`out` rests at 0.62 V) |
| A pin below `vss` | tt, pin at -0.5 V, run above | the nfet clamp's junction draws 1.72 uA, and channel 0 stays within 1 mV for the off input down to -0.39 V |

### Noise

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so `.noise` through the limiter reads low. The channel model's estimate for whelkmux33 (270.4 uV rms at tt with 0.6 V in, run above) therefore leaves the limiter's own channel noise out. As a resistor of its on-resistance beside the sensor's 10 kOhm, whose share at the output is 51 uV at tt and 47 uV at ss_hot (`doc/noise.rst`), the limiter would add 51 x sqrt(0.25 / 10) = 8 uV at tt and 47 x sqrt(1.13 / 10) = 16 uV at ss_hot in power, under 0.5 uV on the total.

### Voltage across the 1.8 V devices

signoff does not check voltages across devices, so `bench/stress.sp` and `bench/measure.py stress` measure the stress row from the simulation's own node voltages. `make` writes a device list for each variant into `build/stress/` with `bench/measure.py stress-list`, which walks the netlists from the deck's `xdut` to the leaves and lists every nfet_01v8 and pfet_01v8 (with their lvt and hvt forms) with its four terminal nodes and `.save` lines for them. A node inside a drawn cell is listed under its extracted name too, and ngspice drops whichever name a run lacks. After the run, `measure.py stress` takes the largest magnitude of vgs, vds, vbs, vgd, vgb and vdb of every device at every point and prints it as `stress_v`, with the device, pair and time. It fails when a file is missing, garbled or cut short, when the list is empty, or when a listed node is not in the run. The deck holds channel 0 at 0.3 V while `in3` goes from 0 V to `vddh` and back, and then `in0` itself. On whelkmux, which has no limiter, the same deck reads 2.62 V at ff_hot, across the off gate's nfet.

### How the variant is run

whelkmux33 runs the same decks as whelkmux. Every deck that places the channel includes `spice/channel.spice`, which wraps whelkmux in the port list of both variants, and make copies those decks into `build/decks33/` with `spice/whelkmux33.spice` and `spice/channel33.spice` in its place. The model bench takes the same swap with `--channel`. `signoff/whelkmux33.toml` includes the same locked limits and the project's rows of whelkmux, and adds the rows above. `bench/vdd_off.sp` holds `vdd` at 0 V and then sweeps it up and down with every pin at `vddh`, and `bench/measure.py sense` reads the `vdd` of the release and of the hold from it. `bench/release.sp` raises `vdd` after `vddh` with the start-up node discharged by an initial condition.

## Using it

You need the sky130A PDK under `$PDK_ROOT`, xschem, ngspice 45 (with XSPICE and `vlnggen`), Verilator 5, Icarus Verilog (12 or 13), Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (platform sky130hd), Magic 8.3 (which draws and extracts the core and the leaves), netgen (which `signoff` runs for LVS), GNU make, Python 3.11 and the `signoff` command, which judges every row of the specification. KLayout, which the flow calls to write its GDS, and its Python module in the interpreter that `$PYTHON_EXE` names, which draws the layout picture. `.ci/run` installs the Debian packages that it can and checks that the rest are present.

To build everything and run the main job, the whole channel scanning eight inputs twice under the co-simulated sequencer at typical:

    make && signoff sim signoff/whelkmux.toml scan --corner tt

To run the project's tests and then every sign-off configuration whole, which is what CI does:

    make check

`make sizing` prints the gm/ID sizes of the core and the input pair's headroom window at every corner and at the crossings that bound it. `make layout` (part of `make all`) draws `core`, `prot`, `tgate`, `prot33` and `limbias` into `build/layout/CELL.gds`, each in its own Magic folder `build/layout/CELL/`, so `make -j` draws them side by side, then the macros `whelkmux` and `whelkmux33` from them, with their LEFs in `build/lef/`. After a change to a macro or to one of its leaves, copy its LEF over the one in `lef/` and commit it. Six targets stay outside CI: `make contract` re-derives the ADC contract's figures from scan, wake-up and channel-change runs at every corner and writes `doc/contract.rst`, `make crossings` runs each block's shortest bench at the crossings of process, supply and temperature and writes `doc/crossings.rst`, and whelkmux33's into `doc/crossings33.rst`, `make mismatch` runs 200 offset samples at tt and ss_cold and writes `doc/mismatch.rst`, `make noise` splits the channel's output noise by source at the four corners and writes `doc/noise.rst`, `make layout-png` redraws `doc/layout.png` and `doc/layout33.png` (each macro, with each block named) and `doc/core.png`, and `make plots` runs `signoff/whelkmux.toml` and the 200 samples again and redraws the datasheet's plots in `doc/plots/` (it installs matplotlib from PyPI into `build/plots/venv`). `SIGNOFF_JOBS=N` caps the cores of each run of `make crossings`, `make mismatch` and `make plots`. `make logic` runs the sequencer's logic bench and reset test into `build/logic`, as the `logic` bench does in sign-off, and `make flow` runs the sequencer through the stock flow into `build/flow`, as the `flow` bench does.

## Contents

| Path | Contents |
|---|---|
| `blocks/CELL/CELL.sch` | leaf schematics: `prot`, `tgate`, `ota`, `bias`, `precharge`, and whelkmux33's `prot33` and `limbias` |
| `spice/` | hand-written levels above the leaves: `mux8`, `core`, `whelkmux`, `whelkmux33`, `channel` and `channel33` (each variant in the benches' port list), and `wire_loads`, the estimated loads of the wires between the leaves, which the benches include and the macros' LVS views leave out |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `flow/` | the sequencer's configuration and constraints for the stock OpenROAD flow, its driver and its timing script |
| `bench/` | ngspice decks, one for each transistor row, their fixtures and `measure.py`, and the stress deck |
| `bench/logic/` | the sequencer's self-checking Verilator testbench around a real-number model of the channel, and the Icarus reset test |
| `sizing/gmid.py` | gm/ID tables from ngspice sweeps and the sizing of the core |
| `model/` | the channel model and its command bench, with its own decks |
| `layout/` | `core.tcl`, `prot.tcl`, `tgate.tcl`, `prot33.tcl` and `limbias.tcl` draw each cell in Magic from its own size table, with the procedures that they share in `lib.tcl`; `whelkmux.tcl` and `whelkmux33.tcl` place them into the two macros and draw the wires between them, with the procedures that the macros share in `macro.tcl`; `png.py` draws the pictures |
| `lef/` | the macros' LEFs, generated by `make layout` |
| `crossings/` | the crossings' configurations of both variants and the 200-sample configuration, outside `signoff/` so that CI doesn't run them, and the generator of their tables |
| `signoff/` | the locked limits, the configurations of the channel, the core, `prot`, `tgate`, the macro, whelkmux33, `prot33`, `limbias` and whelkmux33's macro, and the pending list |
| `doc/` | datasheet, sizing note, channel model note, crossings and mismatch tables, design review table, design failures, the layout pictures, and the plots with their generator in `doc/plots/` |
| `tests/` | the project's own tests and their cases |

Decks never include `spice/core.spice`. `core`, `prot` and `tgate` are listed cells with layouts, so signoff supplies their extractions to every bench of `signoff/whelkmux.toml`; `spice/core.spice` joins the leaves for LVS. The planted faults are patches in `tests/faults/`, each applied by `signoff run` to a copy and each a slip that a designer could make.

| Patch | Slip | Caught by |
|---|---|---|
| `pair_well_on_source.patch` | the input pair's n-well and ring tied to the common source in the layout | LVS in `signoff/core.toml` |
| `tgate_pfet_gate_on_sel.patch` | every transmission gate's pass pfet with its gate on `sel`, in the schematic and the layout's gate table | `input_leakage` at ff_hot |
| `mirror_output_narrow.patch` | the mirror's M4 at 27 um against the 30 um of M3, in the schematic and the layout's size table | `model_budget` at every corner |
| `seq_no_break.patch` | the sequencer's break cycle dropped | `logic_bench` |
| `seq_next_skips_one.patch` | the search for a scan's next channel shifted one place too far, so that it skips the channel just above the current one | `logic_bench` |
| `sel_tracks_crossed.patch` | the macro's `sel` tracks of rows 3 and 4 swapped, so that row 3's jog shorts `sel3` to `sel4` | LVS in `signoff/macro.toml` |
| `vlim_on_vddh.patch` | whelkmux33's `vlim` tap of row 5 taken from the `vddh` pad, which shorts `vlim` to `vddh` | LVS in `signoff/macro33.toml` |
