# whelkmux

whelkmux is an 8-input analog multiplexer with a duty-cycled unity-gain buffer on SKY130 (sky130A, 1.8 V devices). It drives the 2 pF sampling capacitor of a SAR ADC in an industrial sensor hub, from a 1.62 to 1.98 V supply over -40 to 125 C, with inputs from 0.15 to 0.6 V. A SystemVerilog sequencer wakes the buffer, steps through the channels break-before-make and raises `ready` when the output has settled. Between scans the buffer is powered down, and a pre-charge holds the OTA's internal nodes so that it wakes in a fraction of a microsecond.

```
 in0 ──[prot]──┐
 in1 ──[prot]──┤  mux8                           core
  ...          ├──[tgate x8]── muxout ──┬────────────────────────────┐
 in7 ──[prot]──┘       ▲                │  ota: lvt pair, Miller Cc   ├── out ──/ 2 pF ADC
                       │ sel0..sel7     │  and Rz, lvt second stage   │
 ibias ─────────────── │ ───────────────┼── bias ── precharge ────────┘
                       │                     ▲ en
  whelkmux_seq (SystemVerilog): clk rst_n start ack → en sel[7:0] ready channel busy
```

## Results

Every figure below is from the transistor schematic with estimated wire loads, simulated in ngspice 45 by `signoff run signoff/whelkmux.toml` on 2026-12-25. The core is not drawn yet, so no figure is from an extracted layout, and the rows that the specification holds on the extracted core stay open under `core_layout` in `signoff/pending`. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C), with res and cap high at ss and low at ff.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | View |
|---|---|---|---|---|---|---|
| Wake-up from `en`, 0.6 V in, to 1 mV | at most 1.5 us (stretch 0.5 us) | 0.075 us | 0.159 us | 0.114 us | 0.070 us | schematic |
| Channel change 0.15 to 0.6 V through 10 kOhm, to 1 mV | at most 1 us | 0.126 us | 0.160 us | 0.145 us | 0.130 us | schematic |
| Phase margin, 2 pF, vin 0.15 / 0.6 V | at least 55 deg | 78.0 / 77.5 | 81.1 / 80.7 | 77.6 / 76.5 | 74.4 / 72.5 | schematic |
| Unity-gain frequency, vin 0.15 / 0.6 V | | 10.7 / 10.5 MHz | 9.9 / 9.3 MHz | 6.9 / 7.1 MHz | 10.7 / 11.5 MHz | schematic |
| Offset, \|mean\| + 3 sigma of 30 samples, vin 0.15 / 0.6 V | at most 12 mV | 8.8 / 8.8 mV | | | | schematic |
| Active supply current, vdd and `ibias` | at most 150 uA | 55.2 uA | | | | schematic |
| Power-down supply current, vdd and `ibias` | at most 2 uA | | | | 0.0031 uA | schematic |
| Leakage into an off input at 0.6 V | at most 100 nA | | | | 0.22 nA | schematic |
| Scan of eight channels, worst error at `ready` | at most 12 mV | 0.084 mV | 0.24 mV | 0.12 mV | 0.58 mV | schematic |
| Open-loop DC gain (stretch), vin 0.15 V | at least 80 dB | 62.4 dB | | | | schematic, missed |

The DC gain reaches 73.3 dB with 0.6 V in. The scan runs at 20 MHz with `wake_cycles` of 30 and `settle_cycles` of 20, so each `ready` comes 1.5 us after `en` or 1 us after a channel change. The channel model, the logic bench, the reset test, the sequencer's flow, the core layout and the planted faults are not built yet, and `signoff/pending` lists each of them. `signoff run` therefore ends with SIGNOFF OPEN. Only a last line of SIGNOFF PASS is signed off.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V | one supply for every block |
| `in0` to `in7` | analog input | 0.15 to 0.6 V | source impedance up to 10 kOhm |
| `out` | analog output | 0.15 to 0.6 V | drives the ADC's 2 pF sampling network |
| `ibias` | analog input | 5 uA +-15 %, sunk | from the chip's reference, opened while `en` is low |
| `en` | digital input | 1.8 V CMOS | high: bias and OTA on; low: power-down and pre-charge |
| `sel0` to `sel7` | digital input | 1.8 V CMOS | one-hot channel select, all low allowed |

The sequencer `whelkmux_seq` has these ports.

| Port | Direction | Description |
|---|---|---|
| `clk` | input | up to 50 MHz |
| `rst_n` | input | asynchronous assert, synchronous release |
| `start` | input | starts a scan on its rising edge, ignored while `busy` |
| `wake_cycles[7:0]` | input | cycles from `en` to the first `ready` (0 means 256) |
| `settle_cycles[7:0]` | input | cycles from a channel change to `ready` (0 means 256) |
| `ack` | input | synchronous to `clk`, the ADC has taken its sample |
| `en`, `sel[7:0]` | output | to the channel, `sel` all low whenever `en` is low |
| `ready` | output | the selected channel has settled |
| `channel[2:0]`, `busy` | output | channel in use, scan in progress |

After `start` the sequencer raises `en` with channel 0, counts `wake_cycles` and raises `ready`. An `ack` counts only once it has been seen low while `ready` is high, so an ADC that holds `ack` through a long conversion never releases the next channel early. After the `ack` it drops `sel` for one whole cycle, selects the next channel, counts `settle_cycles` and raises `ready` again, up to channel 7, and then drops `en`. An `ack` that has not come 256 cycles after `ready` ends the scan and powers the channel down.

### ADC contract

The ADC samples `out` with its own switch into its 2 pF capacitor, and empties the capacitor while it converts. It opens its switch only while `ready` is high, and raises `ack` on the `clk` edge at which it opens it, so `ack` means that the sample is held. When the switch closes again onto the empty capacitor, `out` dips by up to 0.52 V, so the ADC must track for the recovery time below before it samples again. The testbench's ADC converts for 30 cycles, longer than `settle_cycles` + 3, so the next `ready` rises while `ack` is still high, and the sequencer waits until it has seen `ack` low.

| Item | Requirement | Scan testbench |
|---|---|---|
| Sample (switch opens) | on a `clk` edge while `ready` is high, with `ack` raised on that edge | first edge after `ready` |
| `ack` | synchronous to `clk`, within 256 cycles of `ready`, and low on at least one edge while `ready` is high | high for 30 cycles |
| Switch closes | after the next channel's `ready` has risen | 30 cycles after `ack` |
| Tracking before the next sample | at least 250 ns (5 cycles at 20 MHz) | 8 cycles |
| `settle_cycles` | at least 3 at 20 MHz | 20 |

The buffer recovers from the kick to within 1 mV in at most 226 ns (ss_cold), and with 4 cycles of tracking a held sample moved by 1.9 mV. With `settle_cycles` at 3 the error at `ready` is 0.39 mV at ss_cold, and at 2 it is 1.13 mV. These counts come from scratch runs of the scan testbench at ss_cold on the sizes of commit 4242090, and hold for an ADC whose switch stays open while the channel changes. An ADC that closes its switch before the next `ready` loads the channel change with 2 pF and needs its own run.

## Using it

You need the sky130A PDK under `$PDK_ROOT`, xschem, ngspice 45 (with XSPICE and `vlnggen`), Verilator, Yosys, GNU make, Python 3.11 and the `signoff` command, which judges every row of the specification. `.ci/run` installs the Debian packages that it can and checks that the rest are present.

To build everything and run the main job, the whole channel scanning eight inputs twice under the co-simulated sequencer at typical:

    make && signoff sim signoff/whelkmux.toml scan --corner tt

To run the project's tests and then every sign-off configuration whole, which is what CI does:

    make check

`make sizing` prints the gm/ID sizes of the core and the input pair's headroom window at every corner, and at ff, 125 C and 1.62 V.

## Contents

| Path | Contents |
|---|---|
| `blocks/CELL/CELL.sch` | leaf schematics: `prot`, `tgate`, `ota`, `bias`, `precharge` |
| `spice/` | hand-written levels above the leaves: `mux8`, `core`, `whelkmux` |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `bench/` | ngspice decks, one for each transistor row, their fixtures and `measure.py` |
| `sizing/gmid.py` | gm/ID tables from ngspice sweeps and the sizing of the core |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | sizing note, design review table and design failures |
| `tests/` | the project's own tests and their cases |

Decks never include `spice/core.spice`. `core` is a listed cell, so signoff supplies it as the schematic now and as the extracted layout once it is drawn.
