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

You run the sizing from the project root with ``make sizing``. The script sweeps pfet_01v8, nfet_01v8, pfet_01v8_lvt and nfet_01v8_lvt in ngspice at tt, ss_cold, ss_hot and ff_hot. Each sweep holds the drain 0.6 V from the source and steps the gate from 0 to 1.8 V in 5 mV, over ten lengths from 0.35 to 6 um and three widths (1, 3 and 10 um). It is stored as ``build/sizing/DEVICE_CORNER.tsv``, with a title line that gives the row count and a closing ``# end`` line, so that a file cut short is refused when it is read. The script then sizes the devices, checks the input pair's headroom with one operating point at each corner and at each crossing that bounds it, and prints the results. A full run takes under two minutes with two ngspice runs at a time. ``--reuse`` sizes from the sweep files already in ``build/sizing``. The script exits with status 1 when the pair's VSG leaves its window at any of them.

Lookups take the length and width by keyword only, and both must lie on the table's grid. The two grids differ in size and values, so a call with L and W swapped lands off the grid and fails. ``tests/test_gmid.py`` checks this, the lookup against square-law data (gm/ID = 2/Vov), and the refusal of truncated, garbled and missing sweep files.

The steps are these:

1. gm1 = 2 pi GBW Cc = 62.8 uS for GBW 10 MHz and Cc 1 pF, so the target is gm/ID 12.6 at 5 uA a side. L is the shortest length whose self-gain there reaches 150, which is 2.5 um. W follows from a gate area of 62.5 um2, the area that the offset needs, and puts the pair at gm/ID 11.3 (GBW 9 MHz).
2. M6 carries five times ``ibias`` (25 uA) at gm/ID 23.4, deep in weak inversion, so that its VGS, and with it node 1, sits at 0.44 V at tt. L is the shortest length whose self-gain there reaches 80, which is 1 um. Its 16 fingers are rounded to a whole 0.5 um.
3. The mirror is biased 25 mV above the VGS of M6. At each length from that of M6 its width follows from the current density at that VGS, and the shortest length whose input-referred threshold sigma is at most 3/4 of the pair's is taken. Its 4 fingers are rounded to a whole 0.5 um.
4. The tail, the load and the ``vbp`` diode share one current density, pfet_01v8 at gm/ID 15.5 and the shortest length with self-gain 300. The diode has half the tail's fingers, so its fingers match the tail's.
5. The ``ibias`` diode and its mirror are nfet_01v8 at gm/ID 18 with L = 2 um.
6. C1 is the gate capacitance of M6 from the table plus the drain junctions and the wire load on node 1. P2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)) is printed at tt and at ss_hot, and Rz = 1/gm6 + 1/(2 pi P2 Cc) puts the left-half-plane zero on P2 at tt, raised by 9 %.

What changed from the 180 nm sizing
-----------------------------------

**Input pair.** The tutorial uses a standard PMOS pair at gm/ID 10. A pfet_01v8 pair can't follow a 0.6 V input at 1.62 V and -40 C, so the pair is pfet_01v8_lvt. Its n-well is tied to ``vdd`` rather than to the common source. The body effect then lifts the common source when the input is low, which keeps the pair saturated at 0.15 V in. It hardly moves VSG when the input is high, where the tail limits. The pair's gate area is 62.5 um2 because pfet_01v8_lvt matches poorly (10.9 mV um), and its length is 2.5 um for the self-gain that the loop gain needs where the pair's drain has least room (fs, 125 C).

**Mirror load and second stage.** Both are nfet_01v8_lvt, whose lower threshold leaves the pair room with 0.15 V in. The tutorial gives the mirror the same gm/ID as the second stage so that their gate voltages agree. Here M6 is deep in weak inversion, and a mirror at exactly its VGS would need 52 um at L = 3 um, with a gate load that pulls the mirror pole toward GBW. 25 mV above it, the mirror is 30 um wide, and the systematic offset that the difference costs is divided by the first stage's gain (under 0.6 mV at every corner).

**Weak-inversion second stage.** The tutorial sizes the second stage at gm/ID 10 and places P2 at gm/CL. Two things rule that out here. At 125 C a device at moderate inversion leaves saturation with ``out`` at 0.15 V and its gm collapses, and node 1, which is the gate of M6, sets the lowest drain voltage of the input pair. With 0.15 V in at fs and 125 C the pair needs node 1 below about 0.47 V. M6 therefore runs at gm/ID 23.4 on a wide 1 um device, which holds VGS6 at 0.40 V there. Its gate adds 0.85 pF to node 1, so P2 falls to about 2 GBW, and the nulling zero cancels it.

**Nulling resistor.** In the tutorial the zero gm/Cc lies in the right half-plane at 6 GBW. Here Rz (res_high_po, 1.41 um wide, 10.7 kOhm) moves it to the left half-plane onto P2. The kit's res_high_po is 15 % under typical at its low corner, and the phase margin is least at ss, 125 C with res low, where M6 is slow and Rz small. Rz is therefore 9 % above the value that puts the zero on P2 at tt. 1/gm6 is 2.5 kOhm at ss_hot, so the zero stays in the left half-plane.

**Wake-up parts.** The tutorial has no power-down. The bias has a series switch that opens ``ibias`` while ``en`` is low, since the reference then saturates its pin toward its own supply. The switch is a wide nfet_01v8_lvt and the diode runs at gm/ID 18. The pin's 0.5 pF then drains back quickly after ``en`` rises, and the pin settles low enough (about 0.7 V) for the reference to stay saturated at ss_cold. Long switches (L = 0.5 um) hold ``vbp`` at ``vdd`` and the diode gate at ``vss`` with little leakage at ff_hot. The pre-charge grounds node 1 and the mirror gate, so that M6 and the mirror start from off and no current flows in power-down.

Final sizes
-----------

+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| Device               | Model         | W (um)  | L (um) | nf | ID (uA) | Set by                                       |
+======================+===============+=========+========+====+=========+==============================================+
| M1, M2 (pair)        | pfet_01v8_lvt | 25      | 2.5    | 4  | 5       | self-gain 150, area 62.5 um2                 |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| M3, M4 (mirror)      | nfet_01v8_lvt | 30      | 3      | 4  | 5       | VGS6 + 25 mV, offset share                   |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| M6 (second stage)    | nfet_01v8_lvt | 200     | 1      | 16 | 25      | gm/ID 23.4, self-gain 80                     |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| M5 (tail)            | pfet_01v8     | 44      | 1      | 4  | 10      | gm/ID 15.5, self-gain 300                    |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| M7 (load)            | pfet_01v8     | 110     | 1      | 8  | 25      | density of M5                                |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| Rz                   | res_high_po   | 1.41    | 45     |    |         | 10.7 kOhm, zero on P2                        |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| Cc                   | cap_mim_m3_1  | 22.2    | 22.2   |    |         | 1 pF                                         |
+----------------------+---------------+---------+--------+----+---------+----------------------------------------------+
| ``vbp`` diode        | pfet_01v8     | 22      | 1      | 2  | 5       | density and finger of M5                     |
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
| gm1 (gm/ID 11.3)                              | 56.5 uS, GBW 9.0 MHz    |
+-----------------------------------------------+-------------------------+
| C1, C2                                        | 882 fF, 2.05 pF         |
+-----------------------------------------------+-------------------------+
| gm6 at tt, at ss_hot                          | 585 uS, 403 uS          |
+-----------------------------------------------+-------------------------+
| P2 at tt, at ss_hot                           | 19.7 MHz, 13.5 MHz      |
+-----------------------------------------------+-------------------------+
| Rz, and 1/gm6 at ss_hot                       | 10.69 kOhm, 2.48 kOhm   |
+-----------------------------------------------+-------------------------+
| VGS6, and gm/ID of the mirror                 | 0.441 V, 19.9           |
+-----------------------------------------------+-------------------------+
| mirror pole                                   | about 18 MHz            |
+-----------------------------------------------+-------------------------+
| offset sigma of the pair, of the mirror       | 1.95 mV, 1.43 mV        |
+-----------------------------------------------+-------------------------+
| offset, 3 sigma                               | 7.3 mV                  |
+-----------------------------------------------+-------------------------+
| open-loop gain                                | 72.6 dB                 |
+-----------------------------------------------+-------------------------+

The headroom window of the pair is printed for each corner and for the crossings that bound it: ff at 125 C with 1.62 V, fs at 125 C with 1.62 and 1.98 V, sf at 125 C with 1.62 V, fs at -40 C with 1.62 V and sf at -40 C with 1.62 and 1.98 V. With ``vin`` at 0.15 V the pair's VSG must be at least the bottom bound, the larger of VGS6 and VGS3 plus VSD1,sat less 0.15 V. With ``vin`` at 0.6 V it must be at most the top bound, vdd - 0.6 V - VSD5,sat. All values are in volts.

+--------------+-------+-------+---------+---------+--------+-----------+----------+-------+---------------+
| Case         | VGS6  | VGS3  | VSD1sat | VSD5sat | Bottom | VSG, 0.15 | VSG, 0.6 | Top   | Margins       |
+==============+=======+=======+=========+=========+========+===========+==========+=======+===============+
| tt           | 0.442 | 0.468 | 0.132   | 0.092   | 0.451  | 0.772     | 0.702    | 1.108 | 0.322, 0.406  |
+--------------+-------+-------+---------+---------+--------+-----------+----------+-------+---------------+
| ss_cold      | 0.507 | 0.525 | 0.098   | 0.074   | 0.473  | 0.896     | 0.820    | 0.946 | 0.423, 0.126  |
+--------------+-------+-------+---------+---------+--------+-----------+----------+-------+---------------+
| ss_hot       | 0.388 | 0.422 | 0.151   | 0.105   | 0.423  | 0.675     | 0.598    | 0.915 | 0.252, 0.317  |
+--------------+-------+-------+---------+---------+--------+-----------+----------+-------+---------------+
| ff_hot       | 0.361 | 0.400 | 0.178   | 0.115   | 0.428  | 0.612     | 0.545    | 1.265 | 0.184, 0.720  |
+--------------+-------+-------+---------+---------+--------+-----------+----------+-------+---------------+
| ff_hot_1v62  | 0.361 | 0.400 | 0.182   | 0.115   | 0.432  | 0.560     | 0.488    | 0.905 | 0.128, 0.417  |
+--------------+-------+-------+---------+---------+--------+-----------+----------+-------+---------------+
| fs_hot_1v62  | 0.405 | 0.439 | 0.178   | 0.110   | 0.467  | 0.501     | 0.430    | 0.910 | 0.034, 0.480  |
+--------------+-------+-------+---------+---------+--------+-----------+----------+-------+---------------+
| fs_hot_1v98  | 0.405 | 0.439 | 0.174   | 0.110   | 0.463  | 0.552     | 0.486    | 1.270 | 0.088, 0.784  |
+--------------+-------+-------+---------+---------+--------+-----------+----------+-------+---------------+
| sf_hot_1v62  | 0.345 | 0.384 | 0.156   | 0.111   | 0.390  | 0.731     | 0.653    | 0.909 | 0.341, 0.256  |
+--------------+-------+-------+---------+---------+--------+-----------+----------+-------+---------------+
| fs_cold_1v62 | 0.521 | 0.540 | 0.122   | 0.077   | 0.511  | 0.718     | 0.650    | 0.943 | 0.207, 0.293  |
+--------------+-------+-------+---------+---------+--------+-----------+----------+-------+---------------+
| sf_cold_1v62 | 0.462 | 0.485 | 0.101   | 0.078   | 0.436  | 0.950     | 0.872    | 0.942 | 0.513, 0.070  |
+--------------+-------+-------+---------+---------+--------+-----------+----------+-------+---------------+
| sf_cold_1v98 | 0.462 | 0.485 | 0.098   | 0.078   | 0.433  | 1.003     | 0.934    | 1.302 | 0.570, 0.369  |
+--------------+-------+-------+---------+---------+--------+-----------+----------+-------+---------------+

The bottom bound is narrowest at fs, 125 C, 1.62 V (34 mV), where the kit's fs corner raises the pfet_01v8_lvt threshold least and the nfet_01v8_lvt threshold most. The top bound is narrowest at sf, -40 C, 1.62 V (70 mV). The window is an estimate from isolated devices, and the loop bench at each crossing (``doc/crossings.rst``) is the check.

Checks on the schematic
-----------------------

The sized core is run in the project's benches with the whole channel around it. The README gives every row at the four corners on the schematic and on the extracted core, ``doc/crossings.rst`` every bench figure at the crossings, and ``doc/mismatch.rst`` the offset over 200 samples.

The open-loop gain with 0.15 V in is 67.9 dB at tt and 53.3 dB at fs, 125 C, 1.62 V, short of the 80 dB stretch goal and of the 60 dB aim at the crossings. With ``out`` at 0.15 V, M6 sits near 4 UT of drain voltage, so its output conductance sets the gain there. A longer M6, a longer mirror or a longer load each added less than 2 dB at tt (``doc/failures.rst``), and a cascode has no room below 0.15 V.

Inputs that tolerate 3.3 V
--------------------------

``whelkmux33`` takes any input from 0 V to the I/O supply ``vddh`` (3.0 to 3.6 V) and keeps ``mux8``, ``tgate`` and ``core`` as they are. Each input goes through ``prot33`` in place of ``prot``, and one ``limbias`` drives the gates of the eight limiters. ``spice/whelkmux33.spice`` joins the leaves as ``spice/whelkmux.spice`` does, with ``vddh`` as one more port.

+-------------+---------------------------------+--------------------------------------------------------+
| Cell        | Ports                           | Contents                                               |
+=============+=================================+========================================================+
| ``prot33``  | ``pad inner vlim vddh vdd vss`` | series resistor, 5 V clamps to ``vss`` and ``vddh``,   |
|             |                                 | 5 V limiter from the clamps to ``inner``; ``vdd`` only |
|             |                                 | runs through to the abutted gate                       |
+-------------+---------------------------------+--------------------------------------------------------+
| ``limbias`` | ``vlim vddh vdd vss``           | current reference, voltage reference, replica of the   |
|             |                                 | limiter and start-up, all from ``vddh``                |
+-------------+---------------------------------+--------------------------------------------------------+

What changed from prot
~~~~~~~~~~~~~~~~~~~~~~

In ``prot`` the clamps are 1.8 V devices on ``vdd``. An off input at 3.3 V behind 10 kOhm lifts its ``inner`` node to 2.3 to 2.6 V, which turns on the off transmission gate's pfet, and the selected channel reads 0.67 to 1.09 V high. In ``prot33`` the clamps are nfet_g5v0d10v5 and pfet_g5v0d10v5 devices on ``vss`` and ``vddh``, so both stay off from 0 V to ``vddh``. An nfet_g5v0d10v5 limiter then follows the clamps, with its gate on ``vlim``. A signal from 0.15 to 0.6 V passes with the limiter well on. A pin near ``vddh`` lifts the limiter's source only until the limiter carries the leakage at ``inner``, which holds ``inner`` under ``vdd``.

+--------+----------------+--------+--------+----+------------------------------------------------------+
| Device | Model          | W (um) | L (um) | nf | Set by                                               |
+========+================+========+========+====+======================================================+
| R1     | res_high_po    | 2.85   | 7.5    |    | 1.0 kOhm, as in ``prot``                             |
+--------+----------------+--------+--------+----+------------------------------------------------------+
| M1     | nfet_g5v0d10v5 | 10     | 0.5    | 2  | off-state leakage, as in ``prot``                    |
+--------+----------------+--------+--------+----+------------------------------------------------------+
| M2     | pfet_g5v0d10v5 | 10     | 0.5    | 2  | off-state leakage, as in ``prot``                    |
+--------+----------------+--------+--------+----+------------------------------------------------------+
| M3     | nfet_g5v0d10v5 | 40     | 0.5    | 8  | on-resistance at 0.6 V at ss, 125 C                  |
+--------+----------------+--------+--------+----+------------------------------------------------------+

The limiter's width is set by its on-resistance with 0.6 V in at ss and 125 C, where ``vlim`` is lowest against the threshold. At the ``vlim`` of that corner (1.62 V), a 30 um limiter gives about 1.5 kOhm and the 40 um one 1.03 kOhm, against the 2 kOhm that the channel change allows. Each limiter adds 42 fF of gate to ``vlim``. The limiter is drawn in eight fingers of 5 um, since four fingers of 10 um do not fit the 10 um height of the channel's rows.

The limiter's gate voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~

``vlim`` is the gate voltage of a replica of the limiter (M24, 40/0.5 um in eight fingers of 5 um, drawn as a unit of the limiter, body on ``vss``) that carries 20 nA with its source on a reference ``vref``. In a fault the limiter carries only the leakage at ``inner``, 0.16 to 1.2 nA at 125 C, so ``inner`` settles a few subthreshold slopes above ``vref``. ``vlim`` must lie between two bounds. With the 40 um limiter, the on-resistance at ss and 125 C reaches 2 kOhm at a ``vlim`` of about 1.57 V, and ``inner`` of a pin at ``vddh`` reaches ``vdd`` at ss and -40 C at about 2.2 V. The replica's own gate voltage falls by about 0.4 V from -40 C to 125 C, so ``vref`` must stay nearly flat over temperature for ``vlim`` to fit.

``vref`` is not taken from ``vdd``. With ``inner`` exactly at ``vdd`` the off gate's pfet still passes 219 nA into ``muxout`` at ff and 125 C, so any replica referred to ``vdd`` moves the selected channel by millivolts there. A stack of diodes is no better: the VGS of a 5 V nfet at 1 nA runs from 0.83 V at ss and -40 C to 0.49 V at ff and 125 C, so two of them move by more than the width of the window.

The replica runs at 20 to 140 times the limiter's density in a fault at 125 C. At 1 nA, which is near that density, the eight limiter gates and the replica (about 0.4 pF) settle with a time constant of about 23 us at 27 C. At 20 nA it is about 1.1 us. The difference of density lifts ``inner`` 0.20 to 0.33 V over ``vref``, so the reference sits at 1.10 to 1.27 V rather than higher.

The reference
~~~~~~~~~~~~~

``vref`` is the base-emitter voltage of the kit's vertical PNP (Q1, at 2.5 nA) plus two steps that are proportional to absolute temperature, and it needs no resistor. In each step, a follower M13 (M17) lifts the node by the VSG of a dense pfet_g5v0d10v5 (0.5/3 um at 16 nA), and a diode-connected M14 (M18) drops it by the VSG of a sparse one (20/0.5 um at 4 nA). Each pfet sits in its own well on its source, so the difference depends only on the density ratio (about 900) and the subthreshold slope. A step is 0.25 V at -40 C, 0.32 V at 27 C and 0.42 V at 125 C, which makes up for the PNP's fall from 0.69 V to 0.27 V. M19 then drops one VSG and the follower M22 restores it, so that ``vref`` is a follower output and sinks the replica's current.

The bias currents come from a beta multiplier of 5 V devices on ``vddh``. M6 is twice M5, and M7 and M8 (0.42/30 um in two halves, in triode with their gates on ``vddh``) take the difference of the two VGS, which sets about 100 nA. Every leg copies the 0.5/4 um finger of M1 and M4 (10 nA at 27 C), and the nfet legs copy a finger of M5, so that the pfet and nfet legs keep their ratio at the fs and sf corners. Legs of another width than the master's finger gave up to three times their intended current.

Start-up
~~~~~~~~

Both the beta multiplier and ``vlim`` need a start. C1 (a 7 um square cap_mim_m3_1) lifts the node ``start`` when ``arm`` rises, that is when both supplies come up together and whenever ``vdd`` comes up after ``vddh``. While ``start`` is high:

- M10 passes current from the pfet gates to the nfet gates of the master, so the master leaves its zero state.
- M3 cuts off M2, half of the mirror diode, so every leg carries about four times its current.
- M27 lets M26 (ten fingers) charge ``vlim``.

M25, a copy of the replica with its drain on ``start``, pulls ``start`` down to ``vref`` once ``vlim`` nears its level. ``start`` then stays there, where M3 is fully on and M10 and M27 are off, and nothing draws current from it.

Holding the limiters while vdd is off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``vddh`` can be up while the core domain is off. With ``vlim`` up and ``vdd`` at 0 V, a pin at ``vddh`` would lift its ``inner`` node through the limiter and forward-bias the off gate's pfet drain into its n-well on ``vdd``. The cell therefore holds ``vlim`` at ``vss`` until ``vdd`` is up. The sense is built from ``vddh`` devices and needs no bias, so it works whatever state the master is in.

- M28 (pfet, gate on ``vdd``) pulls ``hold`` up and M30 (nfet, gate on ``vdd``) pulls it down. With ``vdd`` low, M28 sees the whole of ``vddh`` and wins. Once ``vdd`` is up, M30 wins and M28 passes 0.1 to 0.25 uA from ``vddh``.
- M29 adds to M28 while ``arm`` is low, so ``hold`` snaps both ways and ``arm`` rises with a clean edge even when ``vdd`` ramps over milliseconds.
- M31 and M32 invert ``hold`` into ``arm``, and M33 clamps ``vlim`` to ``vss`` while ``hold`` is high.

The rising edge of ``arm`` kicks ``start`` through C1, so the release restarts the cell from any state of its capacitors. With ``vdd`` held off, ``arm`` stays low and ``start`` sits near ``vss``, so the master keeps whatever state it had and the legs carry their normal current. A device with its gate on ``vdd`` that pulled the pfet gates down (M9) used to start the cell from ``vdd``. It would have fought the hold, and was removed.

+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| Device| Model          | W (um) | L (um) | nf | ID (nA) | Set by                                      |
+=======+================+========+========+====+=========+=============================================+
| M1    | pfet_g5v0d10v5 | 2.5    | 4      | 5  | 49      | mirror diode, unit finger of the legs       |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M2    | pfet_g5v0d10v5 | 2.5    | 4      | 5  | 49      | half of the diode that start cuts off       |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M3    | pfet_g5v0d10v5 | 2      | 0.5    | 1  |         | switch, 0.3 mV across it when on            |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M4    | pfet_g5v0d10v5 | 5      | 4      | 10 | 104     | 1:1 into M5                                 |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M5    | nfet_g5v0d10v5 | 5      | 4      | 5  | 104     | master diode, weak inversion                |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M6    | nfet_g5v0d10v5 | 10     | 4      | 10 | 104     | twice M5                                    |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M7, M8| nfet_g5v0d10v5 | 0.42   | 15     | 1  | 104     | triode, about 100 nA                        |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M10   | nfet_g5v0d10v5 | 0.42   | 20     | 1  |         | start-up while ``start`` is high            |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M11   | pfet_g5v0d10v5 | 0.5    | 16     | 1  | 2.4     | PNP leg, a quarter finger                   |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| Q1    | pnp_05v5       | 3.4    | 3.4    |    | 2.4     | CTAT base of ``vref``                       |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M12,  | pfet_g5v0d10v5 | 1      | 4      | 2  | 20      | stage legs, two fingers                     |
| M16   |                |        |        |    |         |                                             |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M13,  | pfet_g5v0d10v5 | 0.5    | 3      | 1  | 16      | dense follower of each stage                |
| M17   |                |        |        |    |         |                                             |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M14,  | pfet_g5v0d10v5 | 20     | 0.5    | 1  | 4.3     | sparse diode of each stage                  |
| M18   |                |        |        |    |         |                                             |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M15,  | nfet_g5v0d10v5 | 1      | 20     | 1  | 4.3     | stage sinks, one finger of M5 at five       |
| M20   |                |        |        |    |         | times its length                            |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M19   | pfet_g5v0d10v5 | 5      | 0.5    | 1  | 4.3     | drop of one VSG                             |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M21   | pfet_g5v0d10v5 | 0.5    | 4      | 1  | 10      | ``vref`` leg, one finger                    |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M22   | pfet_g5v0d10v5 | 30     | 0.5    | 1  | 30      | follower that sinks the replica current     |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M23   | pfet_g5v0d10v5 | 1      | 4      | 2  | 20      | replica leg, two fingers                    |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M24   | nfet_g5v0d10v5 | 40     | 0.5    | 8  | 20      | replica of the limiter                      |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M25   | nfet_g5v0d10v5 | 40     | 0.5    | 8  |         | copy of the replica, ends the start         |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M26   | pfet_g5v0d10v5 | 5      | 4      | 10 |         | start-up charge of ``vlim``, ten fingers    |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M27   | nfet_g5v0d10v5 | 1      | 0.5    | 1  |         | switch of M26 onto ``vlim``                 |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M28   | pfet_g5v0d10v5 | 0.42   | 20     | 1  |         | ``vdd`` sense pull-up, 0.1 to 0.25 uA       |
|       |                |        |        |    |         | with ``vdd`` up                             |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M29   | pfet_g5v0d10v5 | 0.42   | 20     | 1  |         | feedback from ``arm``, as strong as M28     |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M30   | nfet_g5v0d10v5 | 1      | 1      | 1  |         | ``vdd`` sense pull-down, wins once ``vdd``  |
|       |                |        |        |    |         | passes 0.87 to 1.07 V, 0.76 to 0.96 V when  |
|       |                |        |        |    |         | falling                                     |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M31,  | pfet, nfet     | 1      | 0.5    | 1  |         | inverter from ``hold`` to ``arm``           |
| M32   | g5v0d10v5      |        |        |    |         |                                             |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| M33   | nfet_g5v0d10v5 | 1      | 1      | 1  |         | clamp of ``vlim`` while held, against the   |
|       |                |        |        |    |         | start-up charge of M26                      |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+
| C1    | cap_mim_m3_1   | 7      | 7      |    |         | about 100 fF, lifts ``start`` when ``arm``  |
|       |                |        |        |    |         | rises                                       |
+-------+----------------+--------+--------+----+---------+---------------------------------------------+

Currents are at 27 C with ``vddh`` at 3.3 V.

Operating points
~~~~~~~~~~~~~~~~

The figures below come from ngspice runs with ``core`` and ``tgate`` extracted and the new leaves from their schematics. The on-resistance comes from ``bench/limiter_ron.sp``, and the other figures from design decks that are not kept in the project. ``inner`` is that of an off input at ``vddh`` behind 10 kOhm while channel 0 is selected at 0.3 V. They were taken before the vdd sense was added, which leaves them as they were. The start-up times and the ``vddh`` current of the cell with the sense, drawn and extracted, are in the README with the run that made them.

+----------------------------------------+--------+---------+--------+--------+
| Figure                                 | tt     | ss_cold | ss_hot | ff_hot |
+========================================+========+=========+========+========+
| ``vref`` (V)                           | 1.191  | 1.209   | 1.114  | 1.149  |
+----------------------------------------+--------+---------+--------+--------+
| ``vlim`` (V)                           | 1.886  | 2.107   | 1.620  | 1.577  |
+----------------------------------------+--------+---------+--------+--------+
| master current (nA)                    | 104    | 86      | 73     | 120    |
+----------------------------------------+--------+---------+--------+--------+
| replica current (nA)                   | 20.1   | 16.7    | 14.3   | 22.8   |
+----------------------------------------+--------+---------+--------+--------+
| ``inner`` of a pin at ``vddh`` (V)     | 1.465  | 1.413   | 1.390  | 1.475  |
+----------------------------------------+--------+---------+--------+--------+
| limiter on-resistance at 0.6 V (kOhm)  |        | 0.146   | 1.03   |        |
+----------------------------------------+--------+---------+--------+--------+

Over 30 mismatch samples ``vlim`` has a sigma of 24 mV at ss and -40 C, where ``inner`` stays 169 mV or more under ``vdd``, and the on-resistance at ss and 125 C has a sigma of 0.19 kOhm with a worst sample of 1.44 kOhm.
