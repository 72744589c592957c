Channel model
=============

The channel model in ``model/`` is a Python description of one channel, written with numpy alone. It covers the errors that a sample of ``out`` carries: offset, finite gain, single-pole settling with a slew limit, leakage through the source impedance, kT/C on the 2 pF sampling capacitor and noise. It takes every parameter from simulations of the corner that its own command bench runs, predicts the wake-up time, and runs a long duty-cycled scan of all eight channels to print the error budget.

Running the model
-----------------

The model is the command bench ``model`` of ``signoff/whelkmux.toml``, and you run it at one corner with::

    signoff sim signoff/whelkmux.toml model --corner tt

The bench lists ``core``, ``prot``, ``tgate`` and the kit's buffer in its ``cell`` key, so signoff hands it the corner's header and the extracted core in ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. ``model/bench.py`` puts both in front of each deck, runs ngspice on one thread in a folder of its own under ``$SIGNOFF_DIR``, and fails when a run exits with an error or a figure is missing, repeated or not a number. It shares nothing with the other benches and keeps no cache. A corner takes about 16 s of CPU time, almost all of it in ngspice.

The bench prints these figures, with notes that give every block figure it used.

==========================  ==========================================================================
Figure                      Meaning
==========================  ==========================================================================
``wakeup_error_pct``        \|model - transistors\| / transistors for the wake-up with 0.6 V in, held to 15 % by ``model_agreement``
``wakeup_low_error_pct``    the same with 0.15 V in, held to 15 % by the project's row ``model_agreement_low``
``budget_mv``               sum of each term's worst contribution over the scan, held to 12 mV by ``model_budget``
``model_wakeup_us``         the model's wake-up with 0.6 V in, from ``en`` to within 1 mV
``transistor_wakeup_us``    the ``wakeup`` bench's deck and measurement with 0.6 V in, run at the same corner
``*_wakeup_low_us``         the model's and the transistors' wake-up with 0.15 V in
``noise_uv``                output noise from ``.noise``, the larger of 0.15 and 0.6 V in, an estimate
``sv_*``                    the parameters of a SystemVerilog model of the channel (below)
==========================  ==========================================================================

Parameters
----------

Each parameter comes from its own simulation of the corner. The decks in ``model/decks`` drive the core through the ``ibias_ref`` fixture, a kit buffer on ``en`` and the 10 kOhm source of a sensor, and load ``out`` with the ADC's 2 pF. Where a bench of the channel already measures a figure, the model runs that bench's deck.

=======================  =====================================  ============================================================
Parameter                Simulation                             Taken as
=======================  =====================================  ============================================================
systematic offset        ``bench/offset.sp`` at 0.15 and 0.6 V  ``out`` less the input without mismatch, less the gain error
loop gain                ``bench/loop.sp`` at 0.15 and 0.6 V    DC loop gain by Tian's injections, as in the ``loop`` bench
mismatch sigma           ``operating.sp`` at 0.15 and 0.6 V     kit matching constants, gate areas and each device's share
power-down level         ``powerdown.sp``                       ``out`` over the last 1 us with ``en`` low
bias start, start level  ``start.sp`` at 0.15 and 0.6 V       the core's start-up from power-down (below)
slew rates               ``step.sp``                            20 to 80 % of 0.45 V steps, up and down
time constants           ``step.sp``                            steps of 30, 40 and 50 mV, up and down, a mean for each direction
leakage                  ``leak.sp``                            error at channel 0 with the off channels at the far end
noise                    ``noise.sp`` at 0.15 and 0.6 V         ``.noise`` of the channel, 10 Hz to 1 GHz
=======================  =====================================  ============================================================

The offset bench's figure holds the gain error -vin / (1 + T), so the model's systematic offset is that figure less the gain term. The two parts come out flat and proportional to the input as they should (-0.303 and -0.306 mV of offset at tt with 0.15 and 0.6 V in).

The random offset is sigma^2 = sum of (s_i A_i)^2 / (W_i L_i) over the pair's and the mirror's devices. A_i is the kit's threshold matching constant, which ``netlist.py`` reads from ``models_global.spice`` under ``$PDK_ROOT``, and W_i L_i is the gate area from the netlist that is simulated, so a size change in the schematic or the layout moves the term. The devices are found by their connections (the pair by its gates on ``inp`` and ``inn``, the mirror by its gate on the drain of the ``inn`` side), so units of an extraction and fingers of a schematic are both read. s_i is the offset per volt of the device's threshold, found by moving its ``delvto``, where the kit places its mismatch draw, by 1 mV. A share taken from gm instead would be about 10 % high for the pair, whose mobility term also holds the threshold.

The time constant of a small step of size S is (t - t90) / ln(0.9 S / 1 mV), where t is its settling time to 1 mV and t90 the time at which its error has fallen to 90 %. The model's rising and falling taus are the means of the three steps in each direction, and the overall tau, which ``sv_tau_ns`` gives, the mean of all six. The first few ns of a step, in which the input's RC and the second pole hold ``out`` back, are left out, because the OTA is already driving ``out`` when the wake-up's own settling starts. Steps of three sizes, up and down, average out the jumps where a ring crosses the 1 mV band.

Error terms
-----------

Each term is one function of ``model/channel.py``.

======================  =====================================================================
Term                    Equation
======================  =====================================================================
systematic offset       the measured offset less the gain error, interpolated in the level
mismatch offset         3 sigma (worst) and sigma (rms), one value a die
finite gain             -vin / (1 + T), T interpolated in the level
settling with slew      slew at SR until the error is SR tau, then exp(-t / tau), both of the step's direction
leakage                 measured error at the selected input, interpolated in the level
kT/C                    sqrt(k T / 2 pF), a fresh draw at every sample
noise                   integrated ``.noise`` of the channel, a fresh draw at every sample
======================  =====================================================================

A step of size V settles to a band b in tau ln(V / b) when V is at most SR tau, and otherwise in (V - SR tau) / SR + tau ln(SR tau / b). ``tests/test_model.py`` holds these forms, kT/C, the gain split and the readers to known answers.

Wake-up
-------

When ``en`` rises, the output load turns on before the second stage, because node 1 and the mirror gate start from ``vss``. ``out`` is pushed up until the second stage takes over, and its peak ends that push. The OTA can't follow its input until the ``inn`` side of the pair has also charged the mirror gate. At ss_cold ``out`` rests at 0.53 V in power-down, close to a 0.6 V input, and the push takes it past the input early, which turns the ``inn`` side off and holds the mirror gate low until ``out`` falls back. With 0.15 V in, ``out`` falls from the peak past the input at every corner and is still falling when the mirror gate comes up. It turns back from below the input a few ns later (at tt 8 ns later, at 0.103 V).

The model's bias start is therefore the later of the peak of ``out`` and the moment the mirror gate first reaches 90 % of its level, moved on to the turn of ``out`` if ``out`` is still moving away from its final value then. The start level is ``out`` at that moment. The wake-up is the bias start plus a slew-limited single-pole step from the start level, with the slew rate and the time constant of its direction. A start from 0 V, or from the power-down level at ``en``, would miss both the push and the held mirror.

Taken at the mirror alone, with one time constant for both directions, the start left the model 15.0 % short at tt with 0.15 V in, 13.9 % at ss_hot and 14.9 % at ff_hot, while it agreed within 5.5 % with 0.6 V in. A step that starts while ``out`` is still moving away from its final value starts from too small an error, and the turn removes most of that miss (tt falls to 9.3 %). The rest is the rising time constant, which is 11.8 ns at tt against 7.8 ns for the falling steps, because the wake-up with 0.15 V in ends with a rise from below the input.

These are the figures of ``signoff sim signoff/whelkmux.toml model --corner tt,ss_cold,ss_hot,ff_hot`` at commit 09d98a9, on the extracted core. ``out`` rests at 0.0062, 0.5333, 0.0002 and 0.0001 V in power-down at tt, ss_cold, ss_hot and ff_hot.

=======  =========  ===============  ===============  ==========  ================  =========
Corner   Input (V)  Bias start (ns)  Start level (V)  Model (us)  Transistors (us)  Error (%)
=======  =========  ===============  ===============  ==========  ================  =========
tt       0.6        107.9            0.768            0.1537      0.1609            4.4
tt       0.15       123.9            0.103            0.1690      0.1779            5.0
ss_cold  0.6        217.8            0.532            0.2986      0.3039            1.7
ss_cold  0.15       283.8            0.073            0.3671      0.3714            1.2
ss_hot   0.6        118.2            0.722            0.1804      0.1833            1.6
ss_hot   0.15       125.2            0.124            0.1769      0.1717            3.0
ff_hot   0.6        59.0             0.675            0.1204      0.1180            2.1
ff_hot   0.15       73.0             0.101            0.1315      0.1397            5.9
=======  =========  ===============  ===============  ==========  ================  =========

With tau taken as 1/(2 pi UGF) at 0.6 V in instead of the small steps' taus, the model's wake-up with 0.6 V in grows by 32, 1, 39 and 14 % at tt, ss_cold, ss_hot and ff_hot, and the bench prints that change as a note. The follower settles near critical damping at three corners, so 1/(2 pi UGF) overestimates its settling there. At ss_cold the small steps end in a slow tail near the band, which makes their tau as long as 1/(2 pi UGF).

Scan and budget
---------------

The scan follows the sequencer's counts at 20 MHz (``wake_cycles`` 30, ``settle_cycles`` 20) and the ADC of ``bench/scan.sp``, which samples on the first edge after ``ready`` once its 30-cycle conversion and 8 cycles of tracking are over. The samples fall 31, 69, 107, 145, 183, 221, 259 and 297 cycles after ``en``, with the inputs 0.15 to 0.6 V in eight even steps. Channel 0 (0.15 V) is sampled after the wake-up from the start level with 0.15 V in. Every later channel is sampled 8 cycles after the ADC's switch closes onto its emptied 2 pF, and the model takes the worst such kick, ``out`` pulled to 0 V, and its rise back. Each of the 10,000 scans wakes from the power-down level, and kT/C and noise are drawn afresh at every sample with the fixed seed 20261225.

These are the budgets at each corner, in mV, from the same run. Each cell gives the worst contribution, then the rms.

=====================  ===============  ===============  ===============  ===============
Term                   tt               ss_cold          ss_hot           ff_hot
=====================  ===============  ===============  ===============  ===============
offset, systematic     0.306 / 0.304    0.153 / 0.147    0.476 / 0.453    0.738 / 0.650
offset, mismatch       6.495 / 2.165    6.440 / 2.147    6.489 / 2.163    6.495 / 2.165
finite gain            0.127 / 0.102    0.134 / 0.102    0.131 / 0.114    0.133 / 0.123
settling with slew     under 0.0001     under 0.0001     under 0.0001     under 0.0001
leakage, 10 kOhm       0.0002 / 0.0001  0.0001 / 0.0001  0.0016 / 0.0014  0.0027 / 0.0022
kT/C, 2 pF             0.200 / 0.045    0.176 / 0.040    0.231 / 0.052    0.231 / 0.052
noise (estimate)       1.229 / 0.272    0.985 / 0.218    1.300 / 0.287    1.550 / 0.343
sum                    8.357 / 2.206    7.888 / 2.165    8.627 / 2.232    9.149 / 2.290
=====================  ===============  ===============  ===============  ===============

The rms of the sum is the root sum square of the terms' rms. Settling leaves less than 0.1 uV at every sample, because each sample comes 400 ns after the kick and 1.55 us after ``en``. The budget holds the buffer's own errors at the moment of the sample. The charge that the ADC's switch puts on the held sample when it opens belongs to the ADC and is not in it, and the ``scan`` bench's error of each held sample (up to 3.43 mV at ff_hot in ``signoff run signoff/whelkmux.toml`` at commit 50136df) is mostly that charge.

Offset against the mismatch runs
--------------------------------

The mismatch term agrees with the kit's own Monte Carlo runs. On the schematic (``signoff sim signoff/whelkmux.toml model --corner C --schematic``) the model's sigma is 2.144 and 2.167 mV at tt with 0.15 and 0.6 V in, against 2.129 and 2.146 mV over 200 samples of the schematic (``make mismatch`` at commit 8d402d8), and 2.125 and 2.147 mV at ss_cold against 2.116 and 2.133 mV. On the extracted core the model's \|out - in\| + 3 sigma at tt is 6.79 and 6.93 mV, against the 6.95 and 7.12 mV that 30 samples gave at commit 8ce2500, within the 13 % scatter of a sigma from 30 samples. With ``core``, ``prot`` and ``tgate`` all extracted, 200 samples give a sigma of 2.04 and 2.06 mV at tt and 2.02 and 2.04 mV at ss_cold (``doc/mismatch.rst``), about 5 % under the schematic's. The model was not run again on that view, so its mismatch term is compared here with the schematic only, where it lies within 1 % of the samples.

Noise
-----

ngspice's devices are silent in transient, so the noise is an estimate from ``.noise`` of the whole channel at the corner, channel 0 selected and the 10 kOhm source included. The deck sets ``.options sparse``, because ngspice refuses a noise analysis under KLU. ``resistor_noise.sp`` checks at every corner that a res_high_po makes its 4kTR of thermal noise (13.28 nV/sqrt(Hz) from its 10.6 kOhm at tt, as 4kTR gives), and the bench fails if it is more than 10 % off. The integrated noise hardly depends on the lower limit, because the band around the unity-gain frequency sets it. The spectrum of the run at tt with 0.15 V in gives 254.6 uV rms from 10 Hz and 254.4 uV from 10 kHz.

``make noise`` splits this estimate by source. It runs the bench ``noise`` (``model/noise_split.py``, which no row judges) with ``signoff sim`` at each corner. The bench runs ``noise.sp`` with ngspice's integral of each device's noise, adds the devices in power into the sensor, the protection, the transmission gates, the OTA, the bias, the pre-charge and the testbench's own parts, and fails if a resistor makes no noise or the devices do not add up to the circuit's total. A device of the extracted core is placed in its block by the schematic device with the same connections. ``model/noise_table.py`` then writes ``doc/noise.rst``.

==========  =============  ============  ============
Corner      0.15 V in      0.6 V in      kT/C, 2 pF
==========  =============  ============  ============
tt          254.6 uV       271.5 uV      45.5 uV
ss_cold     207.7 uV       217.6 uV      40.1 uV
ss_hot      265.7 uV       287.1 uV      52.4 uV
ff_hot      308.8 uV       342.3 uV      52.4 uV
==========  =============  ============  ============

SystemVerilog parameters
------------------------

The bench prints what a SystemVerilog model of the channel needs, each on a line of its own. In power-down ``out`` rests at ``sv_powerdown_v``. After ``en`` it reaches ``sv_start_v`` at ``sv_bias_start_ns``, then slews at ``sv_slew_rise_v_per_us`` or ``sv_slew_fall_v_per_us`` and settles with ``sv_tau_ns``. The start is the one with 0.6 V in, and the table gives the lines of the run at commit 09d98a9 above.

==============================  ========  ========  ========  ========
Line                            tt        ss_cold   ss_hot    ff_hot
==============================  ========  ========  ========  ========
``sv_powerdown_v``              0.0062    0.5333    0.0002    0.0001
``sv_start_v``                  0.7683    0.5322    0.7222    0.6748
``sv_bias_start_ns``            107.9     217.8     118.2     58.97
``sv_slew_rise_v_per_us``       6.428     4.736     4.779     8.062
``sv_slew_fall_v_per_us``       7.713     5.805     5.684     9.646
``sv_tau_ns``                   9.755     18.84     14.2      14.66
==============================  ========  ========  ========  ========

Planted fault
-------------

``tests/faults/mirror_output_narrow.patch`` draws the mirror's output device M4 27 um wide against the 30 um of its diode M3, in ``blocks/ota/ota.sch`` and in the ``mirror_output`` row of the size table of ``layout/core.tcl`` together, so that LVS still matches and the extraction carries it. In the same run the model's offset block gives -9.3 and -9.8 mV at tt with 0.15 and 0.6 V in (-7.5 to -11.8 mV over the corners), and ``model_budget`` fails at every corner with 15.72 to 20.13 mV.
