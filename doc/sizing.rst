Sizing the core
===============

The core is a two-stage Miller OTA in unity gain with its bias and pre-charge. A pfet_01v8_lvt input pair drives an nfet_01v8_lvt mirror load, and an nfet_01v8_lvt common-source stage drives ``out``. The tail and the output load are pfet_01v8 devices that mirror ``vbp``, which the bias block makes from ``ibias``. Compensation is a 1 pF cap_mim_m3_1 in series with a res_high_po nulling resistor. While ``en`` is low the bias opens ``ibias``, pulls ``vbp`` to ``vdd`` and grounds its diode, and the pre-charge holds node 1 and the mirror gate at ``vss``, so nothing draws current and the amplifier restarts from a known state.

Every transistor is sized from gm/ID tables that ``sizing/gmid.py`` builds from ngspice sweeps of the kit's own models. The method is the one of *Preface: why the gm/ID design method is needed* (Practice, sections 1 to 4) and of *Stop memorising formulas: precise gm/Id design in a 180 nm process with Cadence DC simulation, step by step* (sections 2 and 4), carried from 180 nm to SKY130 with the changes listed below.

Blocks and ports
----------------

``spice/core.spice`` joins the three leaves and carries nothing else.

+---------------+-----------------------------------------+------------------------------------------------------------+
| Cell          | Ports                                   | Contents                                                   |
+===============+=========================================+============================================================+
| ``ota``       | ``inp inn out vbp n1 mirror vdd vss``   | input pair, mirror, second stage, tail, load, Rz and Cc    |
+---------------+-----------------------------------------+------------------------------------------------------------+
| ``bias``      | ``ibias en enb vbp vdd vss``            | series switch, ``ibias`` diode, mirror into the ``vbp``    |
|               |                                         | diode, power-down pull-up and pull-down, ``en`` inverter   |
+---------------+-----------------------------------------+------------------------------------------------------------+
| ``precharge`` | ``enb n1 mirror vss``                   | two nfet_01v8 switches that ground ``n1`` and ``mirror``   |
+---------------+-----------------------------------------+------------------------------------------------------------+

``en`` arrives from a kit buffer. Its complement ``enb`` is made by the inverter in ``bias`` and drives the pre-charge and the pull-down of the bias diode. Each leaf carries 2 fF of estimated wire load on its internal nets, and the leaf that drives a net between blocks carries its route at 0.1 fF/um (``vbp`` 60 um and ``enb`` 40 um in ``bias``, ``n1`` and ``mirror`` 20 um and ``out`` 50 um in ``ota``).

Running the sizing
------------------

You run the sizing from the project root with ``make sizing``. The script sweeps pfet_01v8, nfet_01v8, pfet_01v8_lvt and nfet_01v8_lvt in ngspice at tt, ss_cold, ss_hot and ff_hot. Each sweep holds the drain 0.6 V from the source and steps the gate from 0 to 1.8 V in 5 mV, over nine lengths from 0.35 to 6 um and three widths (1, 3 and 10 um). It is stored as ``build/sizing/DEVICE_CORNER.tsv``, with a title line that gives the row count and a closing ``# end`` line, so that a file cut short is refused when it is read. The script then sizes the devices, checks the input pair's headroom with one operating point per corner and prints the results. A full run takes under a minute with two ngspice runs at a time. ``--reuse`` sizes from the sweep files already in ``build/sizing``. The script exits with status 1 when the pair's VSG leaves its window at any corner.

Lookups take the length and width by keyword only, and both must lie on the table's grid. The two grids differ in size and values, so a call with L and W swapped lands off the grid and fails. ``tests/test_gmid.py`` checks this, the lookup against square-law data (gm/ID = 2/Vov), and the refusal of truncated, garbled and missing sweep files.

The steps are these:

1. gm1 = 2 pi GBW Cc = 62.8 uS for GBW 10 MHz and Cc 1 pF. The pair runs at 5 uA a side, so the target is gm/ID 12.6. L is the shortest length whose self-gain there reaches 100, and W follows from the current density. W is then raised to reach a gate area of 60 um2, which sets the pair at gm/ID 12.9.
2. M6 runs at gm/ID 20. L is the shortest length of at least 0.5 um whose self-gain reaches 50. Its current rises in 2.5 uA steps until gm6 at ss_hot, read from the ss_hot table at 4.25 uA bias, exceeds by 5 % the gm6 that puts P2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)) at 3 GBW. C1 is the gate capacitance of M6 from the table plus the drain junctions and the wire load on node 1. The margin covers the gm that M6 loses with ``out`` at 0.15 V, where it sits at 4 UT when hot.
3. Rz = 1/gm6 + 1/(2 pi P2 Cc) puts the left-half-plane zero on P2 at tt.
4. The mirror is biased at the VGS of M6, so that node 1 and the mirror gate sit at the same voltage. At each length its width follows from the current density at that VGS, and the shortest length whose input-referred threshold sigma is no larger than the pair's is taken.
5. The tail, the load and the ``vbp`` diode share one current density, pfet_01v8 at gm/ID 12 and the shortest length with self-gain 200.
6. The ``ibias`` diode and its mirror are nfet_01v8 at gm/ID 18 with L = 2 um.

What changed from the 180 nm sizing
-----------------------------------

**Input pair.** The tutorial uses a standard PMOS pair at gm/ID 10. A pfet_01v8 pair can't follow a 0.6 V input at 1.62 V and -40 C, so the pair is pfet_01v8_lvt. Its n-well is tied to ``vdd`` rather than to the common source. The body effect then lifts the common source when the input is low, which keeps the pair saturated at 0.15 V in at ff_hot. It hardly moves VSG when the input is high, where ss_cold limits the tail. The pair's gate area is 60 um2 because pfet_01v8_lvt matches poorly (10.9 mV um), which puts the pair at gm/ID 12.9 rather than 10.

**Mirror load and second stage.** Both are nfet_01v8_lvt, whose lower threshold leaves the pair room at ff_hot with 0.15 V in. The tutorial gives the mirror the same gm/ID as the second stage so that their gate voltages agree. The mirror here keeps that rule in its exact form, the same VGS as M6, but at L = 3 um, where that VGS means gm/ID 15 rather than 20. Its gm is still above gm1, so a mirror of about 10 um2 would have added more input-referred offset than the pair. At 9.6/3 um (29 um2) its share is smaller than the pair's. Its pole falls to about 4 GBW, and the nulling resistor makes up the phase.

**Weak-inversion second stage.** The tutorial sizes the second stage at gm/ID 10 and places P2 at gm/CL. At 125 C a device at moderate inversion leaves saturation with ``out`` at 0.15 V and its gm collapses. M6 runs at gm/ID 20 at 27 C, so its saturation voltage stays near 4 UT (137 mV at 125 C). P2 is computed with C1 included, and M6 is sized at ss_hot rather than at tt, which gives 35 uA.

**Nulling resistor.** In the tutorial the zero gm/Cc lies in the right half-plane at 6 GBW. Here Rz (res_high_po, 1.41 um wide, 4.8 kOhm) moves it to the left half-plane onto P2 at tt. Rz only grows at the high-resistance corner, while 1/gm6 is 2.0 kOhm at ss_hot, so the zero stays in the left half-plane.

**Wake-up parts.** The tutorial has no power-down. The bias has a series switch that opens ``ibias`` while ``en`` is low, since the reference then saturates its pin toward its own supply. The switch is a wide nfet_01v8_lvt and the diode runs at gm/ID 18. The pin's 0.5 pF then drains back quickly after ``en`` rises, and the pin settles low enough (about 0.7 V) for the reference to stay saturated at ss_cold. Long switches (L = 0.5 um) hold ``vbp`` at ``vdd`` and the diode gate at ``vss`` with little leakage at ff_hot. The pre-charge grounds node 1 and the mirror gate, so that M6 and the mirror start from off and no current flows in power-down.

Final sizes
-----------

+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| Device               | Model         | W (um)  | L (um) | nf | ID (uA) | Set by                                       |
+======================+===============+=========+========+====+=========+==============================================+
| M1, M2 (pair)        | pfet_01v8_lvt | 30      | 2      | 4  | 5       | gm1, self-gain 100, area 60 um2              |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| M3, M4 (mirror)      | nfet_01v8_lvt | 9.6     | 3      | 2  | 5       | VGS of M6, offset share                      |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| M6 (second stage)    | nfet_01v8_lvt | 35.5    | 0.5    | 4  | 35      | gm/ID 20, P2 at ss_hot                       |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| M5 (tail)            | pfet_01v8     | 14.5    | 1      | 2  | 10      | gm/ID 12, self-gain 200                      |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| M7 (load)            | pfet_01v8     | 51      | 1      | 4  | 35      | density of M5                                |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| Rz                   | res_high_po   | 1.41    | 19.7   |    |         | 4.81 kOhm, zero on P2                        |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| Cc                   | cap_mim_m3_1  | 22.2    | 22.2   |    |         | 1 pF                                         |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| ``vbp`` diode        | pfet_01v8     | 7       | 1      | 1  | 5       | density of M5                                |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| ``ibias`` diode and  | nfet_01v8     | 11      | 2      | 1  | 5       | gm/ID 18                                     |
| its mirror           |               |         |        |    |         |                                              |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| series switch        | nfet_01v8_lvt | 8       | 0.5    | 1  |         | fast drain of the pin at ss_cold             |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| ``vbp`` pull-up      | pfet_01v8     | 1       | 0.5    | 1  |         | leakage at ff_hot                            |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| diode pull-down      | nfet_01v8     | 1       | 0.5    | 1  |         | leakage at ff_hot                            |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| ``en`` inverter      | pfet_01v8,    | 1, 0.5  | 0.15   | 1  |         | drives two gates                             |
|                      | nfet_01v8     |         |        |    |         |                                              |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| pre-charge switches  | nfet_01v8     | 1       | 0.15   | 1  |         | hold only, no current                        |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+

The switches and the inverter are not taken from the tables.

Figures printed by the script
-----------------------------

These figures were printed by ``make sizing``. They are estimates from the tables at tt, with VDS at 0.6 V.

+-----------------------------------------------+-------------------------+
| Figure                                        | Value                   |
+===============================================+=========================+
| gm1 (gm/ID 12.9)                              | 64.3 uS, GBW 10.2 MHz   |
+-----------------------------------------------+-------------------------+
| C1, C2                                        | 104 fF, 2.05 pF         |
+-----------------------------------------------+-------------------------+
| gm6 at tt, at ss_hot                          | 700 uS, 495 uS          |
+-----------------------------------------------+-------------------------+
| gm6 needed for P2 at 3 GBW                    | 446 uS                  |
+-----------------------------------------------+-------------------------+
| P2 at tt                                      | 47.0 MHz                |
+-----------------------------------------------+-------------------------+
| Rz, and 1/gm6 at ss_hot                       | 4.81 kOhm, 2.02 kOhm    |
+-----------------------------------------------+-------------------------+
| VGS6, and gm/ID of the mirror at that VGS     | 0.533 V, 15.0           |
+-----------------------------------------------+-------------------------+
| mirror pole                                   | about 40 MHz            |
+-----------------------------------------------+-------------------------+
| offset sigma of the pair, of the mirror       | 1.99 mV, 1.67 mV        |
+-----------------------------------------------+-------------------------+
| offset, 3 sigma                               | 7.8 mV                  |
+-----------------------------------------------+-------------------------+
| open-loop gain                                | 72.9 dB                 |
+-----------------------------------------------+-------------------------+

The headroom window of the pair is printed for each corner and for ff at 125 C with 1.62 V. With ``vin`` at 0.15 V the pair's VSG must be at least the bottom bound, the larger of VGS6 and VGS3 plus VSD1,sat less 0.15 V. With ``vin`` at 0.6 V it must be at most the top bound, vdd - 0.6 V - VSD5,sat. All values are in volts.

+-------------+-------+-------+---------+---------+--------+-----------+----------+-------+
| Case        | VGS6  | VGS3  | VSD1sat | VSD5sat | Bottom | VSG, 0.15 | VSG, 0.6 | Top   |
+=============+=======+=======+=========+=========+========+===========+==========+=======+
| tt          | 0.534 | 0.534 | 0.114   | 0.140   | 0.498  | 0.747     | 0.677    | 1.060 |
+-------------+-------+-------+---------+---------+--------+-----------+----------+-------+
| ss_cold     | 0.592 | 0.580 | 0.085   | 0.113   | 0.527  | 0.879     | 0.802    | 0.907 |
+-------------+-------+-------+---------+---------+--------+-----------+----------+-------+
| ss_hot      | 0.496 | 0.498 | 0.131   | 0.157   | 0.479  | 0.647     | 0.569    | 0.863 |
+-------------+-------+-------+---------+---------+--------+-----------+----------+-------+
| ff_hot      | 0.464 | 0.480 | 0.153   | 0.175   | 0.484  | 0.579     | 0.511    | 1.205 |
+-------------+-------+-------+---------+---------+--------+-----------+----------+-------+
| ff, 125 C,  | 0.464 | 0.480 | 0.156   | 0.175   | 0.487  | 0.527     | 0.454    | 0.845 |
| 1.62 V      |       |       |         |         |        |           |          |       |
+-------------+-------+-------+---------+---------+--------+-----------+----------+-------+

The narrowest margins are 40 mV at the bottom for ff at 125 C with 1.62 V and 105 mV at the top for ss_cold. The window is not checked at the skewed process corners, which lie outside the locked set. Note that the kit's fs corner shifts the pfet_01v8_lvt threshold further than ff does. At fs, 125 C and 1.62 V the pair leaves saturation with 0.15 V in and the loop gain drops, and no row covers that case.

Checks on the schematic
-----------------------

The sized core was then run in the project's benches, on the schematic with the whole channel around it, with ``signoff sim signoff/whelkmux.toml BENCH --corner CORNER`` (``--samples 0`` for the systematic offset). Loop figures are given for ``vin`` at 0.15 V and 0.6 V.

+-------------------------------+----------------+----------------+----------------+----------------+
| Figure (bench)                | tt             | ss_cold        | ss_hot         | ff_hot         |
+===============================+================+================+================+================+
| phase margin, deg (loop)      | 78.0, 77.5     | 81.1, 80.7     | 77.6, 76.5     | 74.4, 72.5     |
+-------------------------------+----------------+----------------+----------------+----------------+
| unity-gain frequency, MHz     | 10.7, 10.5     | 9.9, 9.3       | 6.9, 7.1       | 10.7, 11.5     |
| (loop)                        |                |                |                |                |
+-------------------------------+----------------+----------------+----------------+----------------+
| open-loop gain, dB (loop)     | 62.4, 73.3     | 65.5, 73.0     | 57.1, 72.9     | 51.2, 72.8     |
+-------------------------------+----------------+----------------+----------------+----------------+
| wake-up, us (wakeup)          | 0.075          | 0.159          | 0.114          | 0.070          |
+-------------------------------+----------------+----------------+----------------+----------------+
| systematic offset, mV         | 0.04, -0.08    | 0.24, 0.13     | 0.01, -0.12    | -0.58, -0.34   |
| (offset)                      |                |                |                |                |
+-------------------------------+----------------+----------------+----------------+----------------+
| active current, uA (supply)   | 55.2           | 44.6           | 47.3           | 66.1           |
+-------------------------------+----------------+----------------+----------------+----------------+
| power-down current, uA        | 0.00007        | 0.00005        | 0.0013         | 0.0031         |
| (supply)                      |                |                |                |                |
+-------------------------------+----------------+----------------+----------------+----------------+

Over 30 mismatch samples at tt the offset is 8.8 mV (the larger of the absolute mean plus 3 sigma at the two inputs), with a sigma of 2.7 mV.

The open-loop gain falls short of the 80 dB stretch goal. M6 at L = 0.5 um has a self-gain near 72, and a longer M6 would add to C1 and pull P2 below 3 GBW at ss_hot. With ``out`` at 0.15 V the gain drops further, because M6 then sits at 4 UT when hot.
