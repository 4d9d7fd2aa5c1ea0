=====================================
Ponsig design notes
=====================================

1. Simulation tolerance
=======================

Every whole-modulator deck runs at the default reltol of 1e-3, with Gear
integration and a 1 us maximum step. The setting was chosen by a study of
the whole modulator at tt with the -4 dBFS tone (``make tolerance``, bench
``tolerance`` with ``scripts/loop_fit.py``). Each run covers 64 settling
clocks and 256 fitted clocks. The differential y1 and y2 are sampled 1 us
before each rising CLK edge, at the end of ph2, and each integrator's step
is regressed against the difference equations, driven by the run's own bits
and input. Besides a1, a2 and g, the fit carries each integrator's leak
through the OTA's finite gain, the share of the previous clock's step that
was left unsettled, a constant and an alternating term for the chopped
offset steps. The residual is the rms misfit in units of full scale.

The runs are listed in the table below. CPU times are ngspice's own total
analysis time, taken on a machine shared with other simulations.

.. list-table::
   :header-rows: 1

   * - Circuit
     - reltol
     - Residual (FS)
     - CPU for 320 clocks
     - DOUT glitches
   * - First cut, unchopped
     - 1e-3
     - 9.33e-4
     - 163 s
     - not recorded
   * - First cut, unchopped
     - 1e-4
     - 9.23e-4
     - 551 s
     - not recorded
   * - First cut, unchopped
     - 1e-5
     - 9.41e-4
     - 930 s
     - not recorded
   * - Chopped, before the ready handshake
     - 1e-3
     - 9.27e-4
     - 275 s
     - 19
   * - Chopped, before the ready handshake
     - 1e-4
     - 9.88e-4
     - 947 s
     - 9
   * - Chopped, before the ready handshake
     - 1e-5
     - 9.26e-4
     - 1497 s
     - 4
   * - Chopped, before the ready handshake, trtol = 1
     - 1e-3
     - 9.69e-4
     - 775 s
     - 4

Every residual lies within 7 % of the one at 1e-5, so 1e-3 is the cheapest
setting within twice the 1e-5 residual, and it runs three to five times
faster. The residual is set by the circuit, not by the simulator: without
the unsettled-step term it reads 4.7e-3 at every setting. The fits of the
chopped circuit read a1 = 0.240 (input) and 0.229 (DAC), a2 = 0.520,
g = 0.0061, and 5 % of each DAC step still unsettled at the end of ph2.
The glitch counts fall with the tolerance but do not reach zero at any
setting, so they were treated as a circuit fault (section 4.18). The
chopped runs used the cells of that moment, whose clock generator had no
ready input yet. The study was not repeated on the final cells.

The first cut had measured 0.4 s a clock at reltol = 1e-3 and 1.7 s at
1e-4. The PSRR record runs at 1e-3 too, because its floor there was 85.6 dB
at tt against 65 dB needed, and 1e-4 cost three times the CPU for a floor
within 0.3 dB on a mismatch sample. The charge tolerance (chgtol) was tried
at 1e-15 to 1e-17 on the PSRR record and at 1e-15 on the tolerance study;
it does not remove the chopper slips or the DOUT glitches, and no setting
was shown converged (section 4.26), so every deck keeps the default.

The maximum time step was tried once the core was drawn, on the cells of
this revision with the core extracted (``signoff sim signoff/ponsig.toml
tolerance --corner tt --at rtol=1e-3 --at tmax=1u,2u,4u -j 3``), with the
runs listed in the table below. Each run's time is taken from the start
and end of its files, with six runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Residual (FS)
     - Run time for 320 clocks
     - DOUT glitches
   * - 1 us
     - 1.115e-3
     - 304 s
     - 6
   * - 2 us
     - 1.147e-3
     - 284 s
     - 5
   * - 4 us
     - 1.571e-3
     - 266 s
     - 9

The same study at reltol = 1e-5 with a 1 us step (``--at rtol=1e-5 --at
tmax=1u``) read a residual of 1.127e-3 FS and 3 glitches in 1548 s, so
reltol = 1e-3 stays within twice the reference on the extracted core. The
step is mostly set by the clock edges, so a larger maximum step saves only
7 to 12 %, although 2 us and 4 us also stay within twice the reference.
Every deck keeps 1 us, because no run has yet shown the tone, DC and PSRR
figures at a larger step.

The solver was studied next, with the tolerance bench at tt on the cells
with ph1d held through the chop swap (section 11.8) and the keeper latches
of the divider, the last cells before the dynamic divider (``signoff sim
signoff/ponsig.toml tolerance --corner tt --at rtol=1e-3 --at byp=0,1``
and ``--at rtol=1e-5 --at byp=0``). The runs are listed in the table below,
with ngspice's own total analysis time on a machine shared with five to
seven other simulations.

.. list-table::
   :header-rows: 1

   * - Solver
     - reltol
     - Residual (FS)
     - CPU for 320 clocks
   * - KLU
     - 1e-5
     - 2.166e-3
     - 1580 s
   * - KLU
     - 1e-3
     - 1.716e-3
     - 347 s
   * - KLU with device bypass
     - 1e-3
     - 2.310e-3
     - 244 s

Both settings at 1e-3 stay within twice the 1e-5 residual, and none of the
runs glitched or slipped. On the earlier cells of commit 8de93cb the same
comparison (a copy of the deck with the options written in) read 381 s for
Sparse 1.3, the solver the decks used until then, 302 s for KLU and 233 s
for KLU with bypass, with residuals of 4.12e-3, 4.42e-3 and 6.42e-3 FS
against 6.52e-3 FS at 1e-5, and a 2 us step saved 1 to 5 % more. The DC,
tone, start-up and supply records therefore run KLU with device bypass.
The PSRR records run KLU without bypass, because bypass skips a device
update smaller than the tolerance, and the ripple's effect on a device is
made of such updates; no run has compared the PSRR figures with and
without bypass. KLU on ``bitlatch_tran``, ``junction`` and
``clkgen_tran`` saved 0 to 13 % of their time, left the junction figures
unchanged to five digits and made ``bitlatch_tran`` read one glitch at tt
and ss_cold (section 11.9), so the block benches keep the Sparse solver. The residual criterion does not rank the settings any
finer, because the fit's residual is set by the loop's own terms, which is
why the 1e-5 runs read more than the 1e-3 runs.

2. Sign-off run
===============

With ph1d held through the chop swap, the dynamic divider, the KLU solver
(with device bypass in the DC, tone, start-up and supply records) and 32
settling clocks in the DC records, the clean-clone ``.ci/run`` of commit
3edede1 took 42 min 11 s of wall time on 8 cores and 203 CPU-minutes of
user time (12187 s, and 76 s of system time, from ``/usr/bin/time``),
against 329 CPU-minutes before and the budget of 150. It ended in SIGNOFF
OPEN for signoff/ponsig.toml, with only ``psrr_channel``, ``psrr_floor``
and the OTA's planted fault failing, all listed in signoff/pending, and in
SIGNOFF PASS for the three drawn cells; the ``faults`` check took 961 s of
wall time, most of it the ``model`` bench at three corners. A run of
``signoff run signoff/ponsig.toml`` alone in the working tree just before
took 198 CPU-minutes and 40 min 55 s. The modulator's benches took the
times in the table below, summed over their runs from the start and end of
each run's files.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
   * - ``mod_dc`` (two 288-clock records a run)
     - 6
     - 2807
   * - ``psrr`` (176 clocks, closed loop, with mismatch)
     - 9
     - 2152
   * - ``model``
     - 3
     - 1944
   * - ``mod_tone`` (1088 clocks)
     - 1
     - 814
   * - ``psrr_nominal``
     - 3
     - 651
   * - ``bitlatch_tran``
     - 3
     - 593
   * - ``junction``
     - 6
     - 536
   * - ``clkgen_tran``
     - 3
     - 409
   * - all others
     - 53
     - 655

The clean-clone ``.ci/run`` of commit bc9545a, whose circuits, benches and
sign-off configuration are those of 3edede1, took 1 h 22 min 12 s of wall
time on 8 cores and 393 CPU-minutes of user time (23590 s, and 130 s of
system time, from ``/usr/bin/time``), with the same verdicts; its ``spec``
check took 2889 s and its ``faults`` check 1959 s of wall time. Why it took
nearly twice the time of the 3edede1 run was not looked into, and its
per-bench times were not summed; the table above is the 3edede1 run's. The
clean-clone ``.ci/run`` of commit ea12e6e, the same design with the locked
limits that read ``model_agreement`` from ``mod_dc``, run beside the lock,
took 1 h 15 min 21 s and 345 CPU-minutes (20721 s of user time, and 118 s
of system time); its ``spec`` check took 2572 s and its ``faults`` check
1875 s, and it ended in SIGNOFF OPEN with ``model_agreement`` failing as
well, as listed in signoff/pending.

The budget is missed in every run, by a third in the 3edede1 run. The DC
records run in ``mod_dc``, again in ``model`` and a third time in the
``faults`` check, and they are about half of the whole. A shorter PSRR
record or bypass in it was not tried, because the floors of section 11.1
already miss, and KLU on the block benches saved too little to keep
(section 1). The budget stays listed
in signoff/pending.

With the closed-loop PSRR record, the bit latch, the loaded divider, the
doubled bias and fs/8 chopping, the clean-clone ``.ci/run`` of commit
b2a59d7 took 1 h 10 min of wall time on 8 cores and 329 CPU-minutes of
user time (19735 s, and 88 s of system time, from ``/usr/bin/time``),
more than twice the budget of 150 CPU-minutes. It ended in SIGNOFF OPEN
for signoff/ponsig.toml, with only rows of signoff/pending failing, and in
SIGNOFF PASS for the three drawn cells; the ``faults`` check took 1663 s
of wall time. The
modulator's benches took the times in the table below, summed over their
runs from the start and end of each run's files; the ``faults`` check ran
the ``model`` bench again at three corners after them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
   * - ``mod_dc`` (two 320-clock records a run)
     - 6
     - 5913
   * - ``model``
     - 3
     - 3531
   * - ``psrr`` (176 clocks, closed loop, with mismatch)
     - 9
     - 2917
   * - ``mod_tone`` (1088 clocks)
     - 1
     - 1505
   * - ``psrr_nominal``
     - 3
     - 1062
   * - ``bitlatch_tran``
     - 3
     - 538
   * - ``clkgen_tran`` (18 clocks at fs/8)
     - 3
     - 460
   * - ``junction``
     - 6
     - 357
   * - ``startup``
     - 3
     - 317
   * - all others
     - 48
     - 434

The whole-modulator records take about twice as long a clock as in the run
of commit 294ed2e below (``mod_dc`` 5913 s against 3121 s). The cells
added here (the bit latch, the divider's loads and its two extra stages at
fs/8) and the doubled bias are the changes, and which of them costs the
time was not measured. The 2 us maximum step of section 1 and a shorter
``model`` bench were not tried, and a second clean-clone run, which review
D9 asks for, was not made. The budget stays listed in signoff/pending.

With the model, the sinc3 and their planted faults added, the clean-clone
``.ci/run`` of commit 294ed2e took 41 min 13 s of wall time on 8 cores and
178 CPU-minutes of user time (10687 s, and 66 s of system time, from
``/usr/bin/time``), over the budget of 150 CPU-minutes and the aim of 30
minutes of wall time. It ended in SIGNOFF OPEN for signoff/ponsig.toml and
SIGNOFF PASS for the three drawn cells, with every figure of the earlier
rows as in the run of commit d4cc689 below. The time of each bench, summed
over its runs from the start and end of each run's files, is given in the
table below; the ``faults`` check took a further 1059 s of wall time, most
of it the ``model`` bench at three corners on the copy with the model's
planted fault.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
   * - ``mod_dc`` (two 320-clock records a run)
     - 6
     - 3121
   * - ``model`` (block decks, 30 offset samples, the model runs and the
       two 320-clock transistor records)
     - 3
     - 2020
   * - ``psrr`` (168 clocks, with mismatch)
     - 9
     - 1626
   * - ``mod_tone`` (1088 clocks)
     - 1
     - 789
   * - ``psrr_nominal``
     - 3
     - 523
   * - ``junction``
     - 6
     - 263
   * - ``startup``
     - 3
     - 169
   * - ``sinc3_flow``
     - 1
     - 118
   * - all others
     - 50
     - 318

The ``model`` bench repeats the DC records of ``mod_dc`` because benches
share no results, and its planted fault runs it again at every corner, so
the model adds about 2000 s of its own and about as much again in the
``faults`` check. The budget stays listed in signoff/pending; the ripple
record of the next revision replaces the forced-bit PSRR record, and the
run time is to be recovered there.

With the first integrator's core extracted (section 7), the clean-clone
``.ci/run`` of commit d4cc689, whose circuits, benches and scripts this
revision keeps, took 23 min 6 s of wall time on 8 cores and 144 CPU-minutes
of user time (8633 s, from ``/usr/bin/time``), within the budget of 150
CPU-minutes and the aim of 30 minutes. The clean-clone run of the same code
at commit a2d7813 took 27 min 5 s and 170 CPU-minutes and printed the same
figures to the last digit, so the machine alone moved the CPU time by
15 %, and the margin to the budget lies within that spread. Nearly all
of the time is the modulator's configuration, whose benches are listed in
the table below for the run of d4cc689, summed over their runs from the
start and end of each run's files.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
   * - ``mod_dc`` (two 320-clock records a run)
     - 6
     - 3908
   * - ``psrr`` (168 clocks, with mismatch)
     - 9
     - 2116
   * - ``mod_tone`` (1088 clocks)
     - 1
     - 935
   * - ``psrr_nominal``
     - 3
     - 613
   * - ``junction``
     - 6
     - 358
   * - ``startup``
     - 3
     - 229
   * - all others
     - 49
     - 369

The extracted core itself costs about what the schematic does. Runs at tt
started together on this machine, four at a time, each on the schematic
(``--schematic``) and on the extracted core, took 648 s and 643 s for
``mod_dc``, 184 s and 201 s for ``psrr_nominal``, and 71 s and 70 s for
``startup`` (two at a time). In the two CI runs, with eight runs at a time,
a DC run took 651 s and 747 s on average. The clean-clone runs of the last
two revisions on the schematic, before the layout, measured 131 and 134
CPU-minutes (20 min 12 s and 20 min 35 s) on the machine of that time. A
larger maximum time step saves little (section 1). Because one of the two
runs of this code exceeded the budget, the CPU budget stays listed in
signoff/pending until a run shows it met with margin.

The whole run of ``signoff run signoff/ponsig.toml`` on the schematic,
before the layout, took 21 min 53 s of wall time on 8 cores and 136 CPU-minutes
of user time (8179 s, from ``/usr/bin/time``), within the budget of 150
CPU-minutes and the aim of 30 minutes of wall time. For its first ten
minutes one or two single-thread ngspice runs of the PSRR study shared the
machine. The run time of each bench, summed over its runs from the start
and end of each run's files, is given in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
   * - ``mod_dc`` (two 320-clock records a run)
     - 6
     - 3877
   * - ``psrr`` (168 clocks, with mismatch)
     - 9
     - 2326
   * - ``mod_tone`` (1088 clocks)
     - 1
     - 957
   * - ``psrr_nominal``
     - 3
     - 728
   * - ``junction``
     - 6
     - 339
   * - ``startup``
     - 3
     - 240
   * - all others
     - 49
     - 406

The earlier run of the same configuration took 28 min and 186
CPU-minutes. Most of the saving is the junction bench (1669 s before),
whose DC sweep now spans only the kick's forward bias of the wells: the
figures were unchanged (0.000092 % at tt, 0.00017 % at ss_cold, 0.000051 %
at ff_hot, on the cells of that moment), and a run takes about 76 s
instead of 400 s. A clean-clone ``.ci/run`` of the earlier configuration
took 23 min 53 s and 162 CPU-minutes; the clean-clone runs of the revision
of this run are given above. This run ended in SIGNOFF FAIL, because
``psrr_systematic`` read 41.9 dB at ss_cold and was not yet in
signoff/pending; it stands there now (section 4.26), and the run ends in
SIGNOFF OPEN while the rows and parts in signoff/pending stand.

3. Budgets
==========

The architecture's budgets are compared with the design in the table below.
Each figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Budget
     - Planned
     - Reached
     - Source
   * - Supply current at tt (VDDA and VDDD)
     - 610 nA
     - 510 nA
     - ``supply`` bench, sign-off run
   * - Tail source and tail cascode at ss_cold, 0.9 V
     - 120 mV each
     - 145 mV and 150 mV
     - operating point of the ``ota_ac`` deck at ss_cold, scratch run
   * - Folding sinks at ss_cold
     - near 200 mV
     - 157 mV
     - same run
   * - Cascodes and output sources at ss_cold
     - 100 mV each
     - 329 mV (NMOS cascode), 265 mV (PMOS cascode), 149 mV (sources)
     - same run, outputs at 0.49 V
   * - Output range at ss_cold
     - 0.2 to 0.7 V
     - about 0.26 to 0.65 V, against 0.37 to 0.63 V needed
     - same run, 100 mV left on each device
   * - Input switch settling at ss_cold and leakage at ff_hot
     - 0.1 % of the step, 16 pA
     - 4e-5 % and 2.8 pA
     - ``boot_settle`` and ``boot_leak`` rows
   * - Settling and leakage of the other switches
     - 0.1 %
     - not checked on its own bench
     - listed with the datasheet's switch table
   * - Bootstrapped gate at 1.1 V, full-scale input
     - 1.8 V
     - 1.779 V at ff_hot
     - ``boot_gate`` row

The tail source keeps less than the 180 mV that the plan gave it, because it
now shares that headroom with its cascode (section 4.12).

4. Design failures
==================

Each failure met while the first cut was built is listed with its cause and
fix. Figures are from the schematic at tt unless a corner is named.

4.1 OTA gain only 38.8 dB
-------------------------

The output sources and folding sinks were first drawn at W/L = 0.1 and did not
saturate on 150 mV. At W/L = 2 (sources) and 5 (sinks) the gain rose to
46.7 dB.

4.2 Input body transconductance too low
---------------------------------------

At W/L = 0.1 the input devices gave only 2.6 uS of body gm per uA. W/L = 0.4
(pfet_01v8_lvt, W = 4 um, L = 10 um) gives 4.1 uS/uA and lifted the first
integrator's loop bandwidth from 16 to 23 kHz. The same choice puts VCMI at
0.48 V at tt, 0.61 V at ss_cold and 0.33 V at ff_hot, below the 0.65 V that
the architecture planned. The switches at VCMI were checked at that level in
the whole-modulator runs. With the OTA later sized for offset (section 4.22)
VCMI reads 0.44 V at tt, 0.57 V at ss_cold and 0.28 V at ff_hot (Ponsig datasheet,
section 12).

4.3 Mirror ratios off across width bins
---------------------------------------

The kit's width bins do not scale current with total width across a bin
edge, so W = 4 um in two fingers and W = 8 um in four carried the same current
and the outputs stuck near 0 V. Every mirrored device is now an ``m`` copy of
one unit device.

4.4 Testbench transient stalled at t = 0
----------------------------------------

The 1e15 H DC-hold inductors of the OTA benches stopped the first time step.
The benches alter them to 1e6 H before the transient.

4.5 Clock-generator delay collapsed at ff_hot
---------------------------------------------

A delay made of a long NMOS resistor and a MIM capacitor shared the
resistor's channel charge with the output, and the non-overlap fell to 2.3 ns
at ff_hot. The delays are now regular PMOS pull-ups working near threshold on
a few fF, with no capacitor.

4.6 Comparator remembered its last bit
--------------------------------------

With the NAND SR latch driven directly, the load on the StrongARM outputs
depended on the previous decision, and 1 mV decisions repeated the last bit.
Isolation inverters with a low trip point now drive a NOR SR latch.

4.7 Comparator leakage at ff_hot
--------------------------------

An lvt PMOS regenerative pair drew 94 nA of leakage at ff_hot. It is now a
regular PMOS pair.

4.8 Bootstrapped gate drooped at ff_hot
---------------------------------------

A regular PMOS precharging the bootstrap capacitor leaked its top plate by
nanoamperes, and the gate drooped by about 5 mV/us. That device is now hvt.

4.9 Bootstrap window
--------------------

The two limits on the boost leave a window of about 0.2 %. With Cb at 9.8 um
square, an early run read a gate drive of 0.859 V at ss_cold, 1 mV short of
the planned 0.86 V. The committed cell and ``bootswitch_tran`` bench read
0.865 V at ss_cold and a peak gate of 1.779 V at ff_hot. The difference
between the two readings was not traced. Both limits hold with little margin,
and both are now rows of the sign-off configuration (``boot_drive``,
``boot_gate``). Cb is to be trimmed again once extracted parasitics exist.

4.10 Whole-modulator SNDR of 25.7 dB
------------------------------------

The first whole-modulator run (trapezoidal integration, an earlier comparator
revision, a plain transmission gate in place of the bootstrapped switch) read
25.7 dB. A regression of the integrator states against the difference
equations fitted a1 = 0.248, a2 = 0.497 and g = 0.0062 with a residual of 1e-4
of full scale, so the integrators were right, but 7 % of the decisions
disagreed with the sign of the summer output. In the one clock that was traced
in detail, the StrongARM had decided and was then flipped as the summer reset,
about 120 ns after the strobe, and the strobe showed trapezoidal ringing. Gear
integration is now set for every bench in the sign-off configuration, and with
it and the final comparator the record read 58.8 dB, before the bias changes
of section 4.12. Both changed before the figure recovered, and no run
separates them. The summer reset still follows the strobe by only about 120 ns
at tt, which the comparator's 32 ns decision (156 ns at ss_cold, where the gap
also grows) covers.

4.11 Start-up settling read against VCM
---------------------------------------

The ``startup`` bench first compared the output common modes with VCM, which
the CMFB misses by 8 to 19 mV, and it read the edge spikes of every switching
event. It now reads both common modes at the end of every ph1 against their
final values.

4.12 PSRR below 45 dB
---------------------

With mismatch, supply ripple reached the differential output at about
-43 dB while the reference path gives -12.1 dB, so the ``psrr`` row read
30.9 dB at tt. The nominal circuit reads 125 dB, so the error is
mismatch-driven. Tying single bias nets to the supply in scratch runs showed
that pb followed the supply only to 0.7 %, because the NMOS that feeds the
pb diode has a finite output resistance, and that the tail source's own
output resistance turns ripple into tail current. Each changed current is
split unevenly by the pair's mismatch and then referred to the input through
the small body gm. The attempts are listed in the table below, each with its
worst sample of three at each corner. Each structural change also redraws
the mismatch samples, which spread by about 7 dB.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - First cut
     - 30.9 dB
     - 27.6 dB
     - 32.7 dB
   * - 1
     - Tail cascoded at pc, pb reference NMOS cascoded at nc
     - 51.5 dB
     - not run
     - not run
   * - 2
     - Start-up device added, because attempt 1 had a second stable state
       with pb at vdda and nc at 0 V, in which the bias never started
     - 36.3 dB
     - not run
     - 22.7 dB
   * - 3
     - Start-up made a stack of two long devices, pc reference cascoded
     - 55.3 dB
     - 42.8 dB
     - 20.4 dB
   * - 4
     - nc reference source cascoded at pc
     - 39.3 dB
     - 36.5 dB
     - 32.2 dB

At ff_hot in attempts 2 and 3 the nc line still followed the supply at -25 to
-32 dB, through the start-up device's leakage and then through the nc source's
output resistance. Attempt 4 is kept, because every bias line is now cascoded
against the supply. The cascode leaves the tail source about 150 mV where its
reference diode has its full VSG, so the tail current in ``ota_ac`` at tt fell
from 95 nA to 82 nA. The row stays in signoff/pending with its worst figure.
The next step is to find the remaining mismatch paths in the OTA itself, for
example with larger output sources, whose mismatch is referred to the input
through the body gm.

4.13 DOUT changing after the rising clock edge
----------------------------------------------

Some records were rejected as garbled, because DOUT sat at mid-rail at a
sampling instant taken exactly at the rising CLK edge. In the two clocks that
were traced, the comparator's SR latch changed state as ph1 and ph1d rose,
about 220 ns after the StrongARM had been reset, while both latch inputs were
held at 0 V. No circuit path to the latch nodes was found, and a 20 ns time
step spanned the whole ph1 edge there. Full 1088-clock runs counted such flips
as listed in the table below.

.. list-table::
   :header-rows: 1

   * - Run
     - Flips after a rising edge
   * - Default settings
     - 2
   * - 5 fF on each SR latch node
     - 1
   * - 0.2 us maximum step
     - 3
   * - reltol = 1e-4
     - 6
   * - trtol = 1
     - 0
   * - trtol = 1 and reltol = 1e-4
     - 0

Tighter truncation-error control (trtol = 1) removed every flip in a full run,
and so did a run at both trtol = 1 and reltol = 1e-4. The flip is therefore
taken as the simulator stepping across the ph1 edge into the latch's other
stable state. It comes after ph2d has fallen, so the DAC has already used the
bit, and the next decision sets the latch again. The scripts read each bit 1
us before the rising CLK edge, which is where the sinc3 samples DOUT, so the
sign-off decks keep the default trtol.

4.14 DC mean with mismatch
--------------------------

The first OTA's offset is integrated like an input. A ``mod_dc`` run at tt
with three fixed-seed mismatch samples read mean errors of 3.9, 4.7 and 7.0 %
of full scale against the 2 % limit, while the same run without mismatch reads
0.78 %. An earlier run had rejected one sample as garbled (section 4.13). The
folding sinks' mismatch reaches the input through the body gm, which is about
a third of the gate gm, so device area alone is unlikely to close it. The case
is kept as the row ``dc_mean_mismatch`` and stays in signoff/pending. Chopping
or auto-zeroing the first OTA is the next step.

4.15 Simulator tolerance and SNDR
---------------------------------

Full tone records of the same cells read 48.5 to 58.9 dB at the default
reltol of 1e-3, 58.4 and 65.0 dB at reltol = 1e-4, 57.1 dB at trtol = 1,
and 56.8 dB with both. A single 1024-clock record also varies with its
trajectory (the ideal loop reads 50.6 to 64 dB over its start phases), so
these runs do not separate the tolerance from the trajectory. The
decks then ran at reltol = 1e-4 as the more accurate setting, at about four
times the run time. The tolerance study of section 1 later fitted the same
loop residual at 1e-3, 1e-4 and 1e-5, so the decks returned to 1e-3, and the
spread of these records is taken as the trajectory's. The lowest figure is
still a warning that the 50 dB row has less margin than a single record
suggests.

4.16 Mismatch drawn from one device
-----------------------------------

Every kit MOSFET that the first cut copied with m= carried no mult=, so all
copies shared one draw of a single unit's spread and the mismatch was
overstated by about the square root of the count. Each such device now
carries mult= of the same count. No MIM unit is copied with m=. Before any
other change, the mismatch rows were run again on the unchopped cells, with
the results in the table below.

.. list-table::
   :header-rows: 1

   * - Row
     - m= alone (first cut)
     - m= with mult=
     - Run
   * - ``psrr`` (AC, unchopped), worst of 9
     - 32.2 dB
     - 39.7 dB (ss_cold sample 2), range 39.7 to 55.7 dB
     - ``signoff sim signoff/ponsig.toml psrr -j 3`` with the AC deck
   * - ``dc_mean_mismatch``, three samples at tt
     - 3.9, 4.7 and 7.0 % FS
     - 3.1, 2.3 and 3.9 % FS
     - ``signoff sim signoff/ponsig.toml mod_dc --corner tt --samples 3``

Both rows were still missed, so the OTAs were chopped.

4.17 Chopper divider state after the operating point
----------------------------------------------------

With the divide-by-two added, Newton's method failed at the operating point
and ngspice fell back to gmin stepping. The divider then landed at a rail at
every corner, but which rail depended on the solver path. The inverter from
state to stateb was skewed (PMOS 1.68 um) so that a mid-rail start resolves
within 5 us, and after a 100 us supply ramp the state was the same at all
three corners in ``clkgen_tran``. Either state is correct, because every
chopper takes the same chop.

4.18 DOUT changing after ph2d
-----------------------------

The glitch count of the tolerance study read 4 to 19 changes in 320 clocks.
Most came 0 to 28 ns after ph2d rose. The comparator's decision, with its SR
latch and the DOUT buffer, takes about 220 to 250 ns from the falling CLK
edge at tt for small inputs, while ph2d rises about 220 ns after that edge.
The rest came 170 to 220 ns after a rising CLK edge, as ph1 rose (section
4.13). As an attempt, ph2 was held off until the comparator reported a
decision (a ready output, the OR of the StrongARM's two sides, into a NAND3
in front of the ph2 delay). The whole modulator then deadlocked from its
operating point at tt. The summer is reset in ph2, so without ph2 its nodes
never reached a common mode at which the comparator could decide. The
handshake was removed again, and the glitch rows stay in signoff/pending.
The next step is a handshake with a timeout, or a longer ph1d to ph2 gap
that does not lengthen the ss_cold gap by the slow-rise delay's 30:1 spread.

4.19 OTA sized for offset broke the bias start-up
-------------------------------------------------

With mult= counted, the raw offset of the first-cut OTA reads 4.6 to 34.3 mV
over 30 samples at tt (per-OTA sigma about 16 mV), against 10 mV. The
input-referred sigma of each pair was measured at 9.1 mV (input devices),
5.6 mV (sinks), 2.5 mV (CMFB sinks) and 11.9 mV (output sources), because
each reaches the input through the body gm. An attempt grew the input pair
and the VCMI replica to W = 20 um, L = 20 um (400 um2), the PMOS pb unit to
the same size and the NMOS nb unit to W = 10 um, L = 16 um. It gave a worst
of 6.6 mV over 30 samples at tt (mean 3.7 mV), 6.6 mV at ss_cold and 7.2 mV
at ff_hot, with 52.7 dB of gain at tt and 87 degrees of loop margin. But the
first loop's bandwidth fell from 20 to 15 kHz, and the bias cell no longer
started at ss_cold in ``cmfb_loop`` (VCMI at 3 mV after 1.5 ms), because
about 50 pF of PMOS gate per OTA now hangs on pb, which its 25 nA reference
slews. At ff_hot the same transient stopped with a time step too small at a
CMFB sink. The whole modulator's start-up at ss_cold read 2938 us against
2000 us. The first-cut sizes were restored, the ``ota_offset`` row stays in
signoff/pending, and the next step is to keep the large area off pb (for
example a cascoded source pair on its own reference, or a faster start-up of
the pb line).

4.20 PSRR record settling and chopper slips
-------------------------------------------

The transient PSRR bench needed start-up aids before its record could be
read. Its operating point fell into the bias cell's off state until
``.nodeset`` was given on the bias lines and ``.ic`` on the outputs, the CMFB
control and the virtual grounds. A bench-only hold of y1 at the end of clock
15 sets the input of clock 16 so that the alternating bits swing y1 evenly
about zero, because an off-centre y1 made y2 ramp towards saturation. With
mismatch, two further faults were seen in the first runs at tt. The chopper
divider's slave node flipped again at the falling edge of ph1 in some
samples (2 and about 20 times in two of three samples), which breaks the
two-clock pattern, and the first integrator's mean error decayed with a time
constant of about 45 clocks after start-up. The floors of those samples fell
to 24 to 57 dB, below the 65 dB at which a figure counts.

4.21 OTA unity-gain frequency undefined
---------------------------------------

With large input wells the gain ratio of the second OTA no longer crossed
one, because of feedthrough through the well capacitance, and the run was
refused. ``ota_ac`` now prints the gain times the -3 dB frequency as
``ugf_hz``.

4.22 OTA sized for offset with series stacks
---------------------------------------------

The OTA was sized again for offset, with the large area kept where it makes
offset and off the bias line that must start. Each input device is 600 um2
(three 10 um fingers, L = 20 um). The output sources are four pb units in
series, eight wide (256 um2 a side), and carry 25 nA, a third of the pair's
current, so their current mismatch weighs less against the body gm. The
fixed folding sinks are three nb units in series, 18 wide (540 um2 a side).
Series copies keep every mirrored device an m= copy of its unit. The tail
(14 units, 146 nA at tt) and the CMFB sinks stay small, because the tail's
mismatch is common to both sides. ``ota_ac`` at tt with 30 samples reads a
worst raw offset of 5.8 mV (sample 8, mean 3.1 mV), with 57.7 to 59.3 dB of
gain. The failed steps on the way are listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Cause and fix
   * - NMOS cascodes as two 2 um fingers
     - operating point stopped (Pclm not positive, nlowvt bin 21)
     - the bin's model is invalid there; one 4 um finger
   * - Input 450 um2, three-high sources, two-high sinks, 12-unit tail
     - 8.3 mV worst of 30
     - too little margin; larger input and deeper stacks
   * - CMFB sinks stacked to four times their area
     - CMFB bandwidth 1.5 kHz, offset 10.1 mV worst
     - their gate divides against the 20 fF sense capacitors; left at two
       single units
   * - 12-unit tail with 600 um2 inputs
     - first loop 18.3 kHz at ff_hot, CMFB sinks starved at 8 nA
     - 14 units
   * - pb unit widened to W = 4 um, PMOS cascodes W = 0.42 um, L = 0.6 um,
       pc diode L = 20 um
     - 6.4 mV worst of 30, start-up 1907 us at ss_cold, 180 to 240 mV on the
       output sources
     - withdrawn (section 4.23); W = 2 um unit, first-cut cascodes and pc
       diode

The second integrator's loop bandwidth fell from 42 to 25 kHz with the
larger input wells, and the first stays at 20 to 22 kHz. The OTA draws
191 nA at tt and 202 nA at ff_hot, and the whole modulator 0.54 to 0.72 uA.

4.23 Planted cascode-gate fault no longer caught
-------------------------------------------------

The planted fault ``tests/faults/ota_cascode_gate.patch`` ties the PMOS
cascode gates to pb. With the stacked 25 nA output sources the patched OTA
still reads 43.8 to 47.1 dB (``ota_ac`` at the three corners, patch applied
to a copy), above the 38 dB of ``ota_gain``, because the long stacks stay
nearly saturated on the voltage the fault leaves them and the CMFB takes up
the rest. A narrow, short cascode with a longer pc diode restored the catch
(36.9 dB at tt), but it moved the output sources to 180 to 240 mV, which
costs output swing at ss_cold, and added pb gate area that slowed the bias
start-up at ss_cold to 1907 us, against 1720 us with the sizes kept
(``startup`` at ss_cold). The design is not changed so that a test catches
a fault, so those sizes were withdrawn. The fault stays in
the configuration, with its patch context updated, as a listed miss in
signoff/pending.

4.24 DOUT glitches, second round
--------------------------------

Saved internal nodes of the whole modulator at tt showed that the flips
after a rising CLK edge (class 2 of section 4.18) are a simulator effect.
At 187.68 us several unrelated latches change state in one accepted 15 ns
step that follows a 46 ns step: the SR latch flips with both inputs at 0 V,
and the chopper divider's slave node goes from 0 to 0.97 V while its keeper
is on. The only node moving is the slow ph1 delay node, crossing its
buffer's threshold. The latch nodes hold a few fF, so a full flip moves
less charge than ngspice's charge tolerance (chgtol = 1e-14 C times
trtol = 7), and the step is not rejected. This also fits the divider slips
of section 4.20. The late decisions (class 1) are real: in the modulator at
tt the comparator takes 51 ns from strobe to DOUT at the median, 72 ns at
the 90th percentile and 155 ns at worst (8 uV input), against 149 ns from
strobe to ph2d. The attempts are listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Cause and fix
   * - Delay resistor of L = 30 um for a longer ph1d-to-ph2 gap
     - no model for that length
     - two slow-rise stages in series (18 and 12 um)
   * - Strobe held high from the decision until the next falling edge
     - 38 (tt), 34 (ss_cold) and 2 (ff_hot) glitches in ``tolerance``
     - an undecided StrongARM stays balanced while the summer resets, then
       decides at the ph1 edge; withdrawn
   * - Comparator input pair L = 0.15 um
     - slower (104 ns at 1 mV, tt), no decision at ss_cold
     - withdrawn
   * - LVT regenerative PMOS of 0.84 um by 0.35 um
     - slower start of each decision
     - 0.42 um by 0.35 um
   * - LVT regenerative pair, strobe a few gates after ph1d, 18 + 12 um
       ph2 delay, 25 fF on the divider nodes
     - 1 glitch at tt (second clock, exactly equal inputs), 43 at ss_cold
       (class 2); ``clkgen_tran`` at ff_hot missed a toggle
     - class 1 fixed for normal inputs; class 2 remains
   * - ``chgtol`` = 1e-16 and 1e-17 in ``tolerance`` (tt and ss_cold)
     - no run finished 320 clocks in 40 minutes, against 14 minutes at the
       default
     - too slow for the CPU budget; stopped
   * - The candidate above with a MIM load of about 100 fF on the
       comparator's q and qb and on the divider's four latch nodes, so that
       a flip moves more charge than the tolerance
     - 7 (tt) and 6 (ss_cold) glitches in ``tolerance`` at rtol = 1e-3; loop
       residual 9.3e-3 and 1.2e-2 FS, ten times that of the cells kept
     - withdrawn
   * - The same with about 200 fF
     - 4 and 4 glitches; residual 1.05e-2 and 1.74e-2 FS
     - withdrawn; the glitch rows stay in signoff/pending

4.25 OTA bench operating point with the bias off
------------------------------------------------

``ota_ac`` at the crossing ss 0.9 V 70 C with high passives read no loop
crossing: 12 dB of gain and 0.07 nA in the tail. The operating point had
nb at -0.64 V. The bench's ideal common-mode holder sets cmc to
nb + vocm - vcm and could drive it to -0.8 V, where the CMFB's off lvt
switches conduct and pull nb below ground, a state the switched-capacitor
CMFB cannot reach, because its capacitors hold cmc. The whole modulator at
the same crossing starts (``startup``, 969 us). The holder's output is now
held at or above 0 V in ``ota_ac`` and ``cmfb_loop``, and the bias then
comes up with 149 nA in the tail and 57.9 dB of gain.

4.26 Chopper phase slips in the PSRR record
-------------------------------------------

With mismatch, the floor of most PSRR samples stays under 65 dB (section 5).
The first integrator's two-clock error pattern switches between two levels
(for example +146.6 and -35 mFS in the pair difference of sample 2 at tt)
and back, one to five times a record. Saving the divider's nodes in sample
2 showed why: the chop signal fails to toggle on some clocks, because a
divider node changes state outside its phase. At the default charge
tolerance the master node went from 0 to 0.95 V in one accepted 4 ns step
at the rising edge of ph1, while its keeper was on and its input gate off.
At chgtol = 1e-16 and 1e-17 the slave node instead went from 1 V to 0 at the
rising edge of ph2 in one accepted 2.3 ns step, again with its keeper on and
its input gate off. No path in the circuit can move either node there, and
the clocks on which it happens move with the tolerance, so the slips are
taken to be solutions that ngspice accepts on nodes of a few fF, not a
circuit fault. The attempts, all on sample 2 at tt (seed 2), are listed
below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Cause and fix
   * - chgtol = 1e-15 in the PSRR deck
     - no slip before the ripple (floor 77.8 dB), slips on clocks 120, 132,
       138 and 145 in the ripple; 39.4 dB, about 1.8 times the CPU
     - not converged
   * - chgtol = 1e-16
     - floor 75.5 dB, five slips in the ripple; 31.6 dB, about 2.8 times the CPU
     - not converged: the figure moved 7.8 dB
   * - chgtol = 1e-17
     - a slip on clock 93, before the ripple; floor 31.3 dB
     - a tighter charge tolerance does not remove the flips
   * - A MIM load of about 100 fF on each of the divider's four latch
       nodes, so that a flip moves far more charge than the tolerance
     - no slip at the default tolerance or at 1e-15; first-integrator PSRR
       59.2 and 50.9 dB, but the channel figure 18.6 dB, because y1 drifts
       by 0.7 mFS a clock and y2 ramps to -0.5 FS over the record
     - the slower divider edges moved the first integrator's DC error;
       not taken, cause not found yet
   * - The same with about 20 fF on each node
     - slips on clocks 91, 110 and 153 at the default tolerance; 37.5 dB,
       floor 28.1 dB
     - too little charge; not taken

The same record without mismatch (seed 2, ``MC_MM_SWITCH`` = 0, default
tolerance) slips on 13 of its 168 clocks with the cells kept, and still
reads 74.5 dB and 63.6 dB for the channel, because without mismatch the
chopped error pattern is nearly zero and a slip moves little. With the
100 fF loads it has no slip, and reads 51.3 dB for the first integrator and
15.6 dB for the channel, with a channel floor of 22.9 dB. So the systematic
figures printed so far (``psrr_nominal``) come from a record whose chopper
slips, and a divider that toggles on every clock shows a DC error in the
first integrator that makes y2 ramp.

The DC error follows from the bench's forced bits. They alternate at half
the clock rate, and so does chop, so with a divider that never slips the
DAC step seen inside the choppers has the same sign on every clock, and
any error of the chopped path that follows the chop state (switch charge,
settling) adds up instead of cancelling. The same nominal record with the
100 fF loads read a mean first-integrator error of 2.26 mFS over clocks 31
to 102 with alternating bits, and 0.16 mFS with bits in a four-clock
pattern (1100); the cells kept, whose divider slips, read -0.07 and
0.34 mFS. (The four-clock runs are not PSRR records: the bench's trim
centres y1 only for alternating bits, so y2 saturated.) The modulator's own
idle pattern near zero input also alternates, so the same error can appear
there as an input offset. The next steps for the PSRR rows are a divider
that does not slip (the loads above, or stronger latches), a PSRR record
whose bits do not lock to the chop, and a check of the chop rate against
the modulator's idle pattern.

The ``tolerance`` study was also run at chgtol = 1e-15 (reltol = 1e-3,
tt and ss_cold, ``signoff sim signoff/ponsig.toml tolerance --corner
tt,ss_cold --at rtol=1e-3 --at ctol=1e-15``): residual 6.4e-4 and 1.2e-3 FS,
and 7 and 30 DOUT changes outside the decision window, so the tolerance
does not remove the glitches either. The PSRR rows and the glitch rows stay
in signoff/pending.

5. Mismatch
===========

The ``mismatch`` make target runs 30 fixed-seed samples of ``ota_ac`` and
``psrr`` at tt. The figures below are from ``make mismatch JOBS=5``
(``signoff sim signoff/ponsig.toml ota_ac psrr --corner tt --samples 30 -j
5 --out build/mismatch``), on the schematic with the cells of this
revision and the sign-off tolerance (reltol = 1e-3, default chgtol). Sigma
is the spread over the 30 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Range
     - Sigma
   * - Raw offset, larger of the two OTAs
     - 5.81 mV (sample 8)
     - 0.68 to 5.81 mV
     - 1.46 mV (of the larger magnitude)
   * - Raw offset, first integrator's OTA, signed
     - -5.81 mV
     - -5.81 to 4.81 mV
     - 2.96 mV
   * - Raw offset, second integrator's OTA, signed
     - 5.61 mV
     - -5.52 to 5.61 mV
     - 2.65 mV
   * - DC gain, lower of the two OTAs
     - 57.7 dB
     - 57.7 to 59.3 dB
     - 0.47 dB
   * - Loop phase margin
     - 86.7 deg
     - 86.7 to 87.0 deg
     - 0.07 deg
   * - First-integrator PSRR
     - 26.1 dB (sample 2)
     - 26.1 to 67.2 dB
     - 11.2 dB
   * - Channel PSRR
     - 20.3 dB (sample 2)
     - 20.3 to 57.2 dB
     - 9.3 dB
   * - Floor of the PSRR record
     - 23.8 dB (sample 9)
     - 23.8 to 91.2 dB
     - 21.6 dB

Every sample meets the 10 mV offset limit and the gain and phase rows. 15
of the 30 samples read under 45 dB of first-integrator PSRR, 24 under 45 dB
of channel PSRR, and 23 have a floor under the 65 dB that makes a figure a
result; none of the PSRR figures is therefore a result. The samples whose
floor reaches 65 dB (4, 5, 6, 15, 19, 20 and 22) read 26.7 to 55.1 dB for
the first integrator. The floor and the spread come from slips of the
chopper's phase (section 4.26).

With the first integrator's core extracted (section 7), the 30 samples of
``ota_ac`` that the sign-off run makes at tt (clean-clone CI of commit
d4cc689) read raw offsets of 0.97 to 7.21 mV (sample 26; mean 3.95 mV,
sigma 1.63 mV of the larger magnitude) and gains of 57.8 to 59.4 dB. The
seeds now draw other values, because the input pair is drawn as halves and
the extracted units are merged (section 7.2). The PSRR samples of
``make mismatch`` were not rerun on the extracted core, and the table above
stays as measured on the schematic.

6. Crossings
============

The ``crossings`` make target runs ``ota_ac``, ``cmfb_loop``,
``clkgen_tran``, ``comparator_tran``, ``bootswitch_tran``, ``junction``,
``supply`` and ``startup`` once, without mismatch, at the four crossings of
``studies/crossings.toml``: ff 0.9 V 70 C with low passives (ff_low_hot),
ss 0.9 V 70 C with high passives (ss_low_hot_high), ss 0.9 V 0 C with low
passives (ss_low_cold_low) and ff 1.1 V 0 C with high passives
(ff_high_cold_high). The table below is from ``make crossings JOBS=4``
(``signoff sim studies/crossings.toml ota_ac cmfb_loop clkgen_tran
comparator_tran bootswitch_tran junction supply startup --corner
ff_low_hot,ss_low_hot_high,ss_low_cold_low,ff_high_cold_high --samples 0 -j
4 --out build/crossings``), on the schematic with the cells of this
revision. The junction figure is the larger of its 0 C and 70 C runs.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ff_low_hot
     - ss_low_hot_high
     - ss_low_cold_low
     - ff_high_cold_high
   * - OTA gain, dB (``ota_gain``, at least 38)
     - 49.1
     - 57.9
     - 59.0
     - 58.7
   * - Integrator loop phase margin, deg (``ota_loop_pm``, at least 60)
     - 86.7
     - 86.6
     - 87.2
     - 87.2
   * - CMFB phase margin, deg (``cmfb_pm``, at least 60)
     - 86.5
     - 86.8
     - 87.0
     - 87.0
   * - Clock non-overlap, ns (``clock_gap``, at least 20)
     - 202
     - 346
     - 1199
     - 59.8
   * - Comparator, 1 mV: delay in ns, sign (``comparator_sign``)
     - 17.2, right
     - 42.6, right
     - 155.7, right
     - 20.1, right
   * - Peak bootstrapped gate, V (``boot_gate``, at most 1.8)
     - 1.602
     - 1.613
     - 1.605
     - **1.804, missed**
   * - Largest voltage across a bootstrap device, V (``boot_stress``, at
       most 1.8)
     - 1.602
     - 1.613
     - 1.605
     - **1.805, missed**
   * - Gate drive at a 0.75 V input, V (``boot_drive``, at least 0.86)
     - **0.851, missed**
     - 0.862
     - **0.855, missed**
     - 1.053
   * - Sampling error, % (``boot_settle``, at most 0.1)
     - 0.0012
     - 0.00002
     - 0.00004
     - 0.00002
   * - Input switch leakage, pA (``boot_leak``, at most 16)
     - 2.84
     - 1.44
     - 0.76
     - 0.77
   * - Junction current over tail current, % (``junction``, at most 1)
     - 0.00016
     - 0.00043
     - 0.00019
     - 0.00018
   * - Supply current, uA (``supply``, at most 2; stretch 1.2)
     - 0.659
     - 0.575
     - 0.542
     - 0.582
   * - Clock generator current, nA (budget 20 nA at tt)
     - 69.4
     - 18.0
     - 16.6
     - 20.7
   * - Start-up, us (``startup``, at most 2000)
     - 844
     - 969
     - 1595
     - 1406

Three bootstrap rows are missed at the crossings and stay listed here and in
signoff/pending with their figures. The boost is a charge share of the
bootstrap capacitor onto the switch's gate, so the gate sits at the input
plus a fraction of the supply that the capacitor ratio sets. Meeting 1.8 V
at ff 1.1 V and 0.86 V of drive at 0.9 V together needs that fraction
between 0.9545 and 0.9556, while the gate's parasitic load moves it from
0.946 to 0.957 over the crossings, so no capacitor size meets both; a
clamped or regulated boost would be needed. The clock generator draws 69 nA
at ff_low_hot, mostly leakage at 70 C, above its 20 nA budget at tt; the
supply row is still met there. No other figure moved out of its limit.

The first ``ota_ac`` run at ss_low_hot_high found no operating point with
the bias on (section 4.25); the table is from the mended bench. The
crossings were not rerun with the first integrator's core extracted.

7. Layout
=========

The first integrator's OTA, CMFB and capacitor array are drawn by the Magic
scripts in layout/, which place the kit's device generators and wire them.
``make layout`` writes their GDS to build/layout/, and each cell is signed
off alone by its own configuration of kind analog (signoff/ota.toml,
signoff/cmfb.toml, signoff/caparray1.toml). The modulator's configuration
simulates the extracted netlists of the three cells (capacitance only) in
place of their schematics, and their estimated wire loads were removed from
the schematics. The same OTA and CMFB serve the second integrator.

7.1 Drawn cells
---------------

The table below gives each cell's sign-off, from the clean-clone CI run of
commit d4cc689 (``signoff run signoff/CELL.toml``), on Magic's extraction.
Each cell's own configuration takes the blocks that its bench needs and
that are not drawn from their schematics.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices matched by LVS
     - Area
     - Extracted wiring
     - DRC (Magic full rules, KLayout)
     - Row at tt, ss_cold, ff_hot
   * - ota
     - 26, 12 ports
     - 11894 um2 (137.0 by 86.8 um)
     - 1518 fF
     - no error
     - ``ota_gain`` 58.83, 58.89, 50.10 dB (at least 38)
   * - cmfb
     - 20, 11 ports
     - 398 um2
     - 67.5 fF
     - no error
     - ``cmfb_pm`` 87.14, 86.89, 86.49 deg (at least 60)
   * - caparray1
     - 42, 13 ports (32 dummies dropped)
     - 22779 um2
     - 1145 fF
     - no error
     - ``a1_error`` -0.00096, -0.00128, -0.00115 % (within 0.5)

The OTA's input pair stands in a column of six n-wells, a dummy, A, B, B, A
and a dummy from the bottom, where A and B are the two halves of the inp and
inn devices and each well has its own n-tap ring. The NMOS stand in one
p-tap ring: the two sides' folding-sink stacks in a checkerboard, one row
pair per stack level, and the CMFB sinks in A B B A order beside the NMOS
cascodes. The PMOS share one well with a vdda ring: the output-source stacks
in A B B A A B B A order in every level, the cascodes side by side and the
tail in a row of its own. The CMFB's p and n halves are mirror images, with
cmc on the track next to the capacitors and the clock lines below the
switches. The capacitor array holds the 40 units in four rows of ten, in a
pattern that is point-symmetric about its centre, inside a ring of 32 dummy
units whose plates are tied to vssa. Every unit reaches its line through
the same bridges, top plates on metal4 and metal5 and bottom plates on
metal3 and metal2, and side a leaves to the left and side b to the right on
lines of equal length. Cg is one unit a side below the array.

7.2 Extraction
--------------

Magic extracts every unit of an m= array as its own device, 222 MOSFETs for
the OTA against 26 instances in its schematic, and with both OTAs extracted
the whole-modulator transients ran two to three times slower (a PSRR sample
took 542 to 884 s against about 260 s on the schematic, a DC record 1950 s
against about 650 s), and the whole sign-off run took 437 CPU-minutes
although two of its DC records were stopped before they ended.
``make extract`` therefore writes Magic's netlist of the OTA with
``signoff extract signoff/ota.toml ota`` and merges each set of parallel
units with the same nets and size into one instance with m=N mult=N
(``scripts/merge_parallel.py``). The merge keeps every extracted capacitor,
every junction area and the kit's mismatch of N devices. The modulator's
configuration simulates the merged netlist through its ``extracted`` key,
and signoff matches that netlist against the schematic. The OTA's own
configuration, the CMFB's and the capacitor array's keep Magic's netlists
as extracted.

The merge was checked against Magic's own netlist by two whole sign-off
runs of the same cells, one on each netlist (both with the OTA's dummy wells
still on vdda, section 7.4). The figures without mismatch are compared in
the table below.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Magic's netlist
     - Merged netlist
   * - ``ota_ac`` gain at tt, ss_cold, ff_hot
     - 58.83, 58.89, 50.10 dB
     - 58.83, 58.89, 50.10 dB
   * - ``cmfb_loop`` margin at tt, ss_cold, ff_hot
     - 87.20, 86.93, 86.63 deg
     - 87.20, 86.93, 86.63 deg
   * - ``junction``, worst (ss_cold at 0 C)
     - 0.00090373 %
     - 0.00090374 %
   * - ``mod_dc`` mean error at tt, ss_cold, ff_hot
     - 0.781524, 0.781591, 0.781196 % FS
     - 0.781518, 0.781621, 0.781328 % FS
   * - ``mod_dc`` DOUT glitches at tt, ss_cold, ff_hot
     - 6, 65, 9
     - 6, 63, 9
   * - ``startup`` at tt, ss_cold, ff_hot
     - 1281, 1344, 1094 us
     - 1344, 1469, 1094 us
   * - ``mod_tone`` SNDR and glitches at tt
     - 56.90 dB, 8
     - 60.17 dB, 10
   * - ``psrr_nominal`` at tt, ss_cold, ff_hot (floor)
     - 39.6 (77.4), 41.8 (34.9), 34.8 (102.8) dB
     - 41.6 (73.2), 32.7 (33.5), 33.4 (102.3) dB
   * - ``psrr_ac`` at tt, ss_cold, ff_hot
     - 48.87, 50.48, 47.20 dB
     - 48.87, 50.48, 47.20 dB

The small-signal and DC figures agree to the last printed digit. The
start-up figure counts whole clocks of 62.5 us, and the two netlists differ
by one and two clocks at tt and ss_cold. The tone record's SNDR moved by
3.3 dB and the PSRR records by up to 9 dB at ss_cold, where the floor shows
that the record is not converged, because the same circuit takes another
time-step path and these records are as sensitive to that as to the
simulator settings of section 1 (sections 4.15 and 4.26). The floors of
the two sets of records are alike, and the merged netlist's records took
about a third of the CPU time: a PSRR sample 252 to 376 s against 542 to 884 s,
and a DC record 766 s against 1950 s at tt, each with seven to nine runs
sharing the eight cores.

7.3 Layout failures
-------------------

The failures met while the three cells were drawn are listed in the table
below, each with its cause and fix.

.. list-table::
   :header-rows: 1

   * - Cell
     - Failure
     - Cause and fix
   * - cmfb
     - Metal3 minimum area (met3.6)
     - the metal3 pad of each via2 and via3 stack was 0.4 by 0.4 um; made
       0.5 by 0.5 um
   * - cmfb
     - Wide metal3 spacing (met3.3d)
     - the capacitors' bottom plates stood 0.34 um apart; the capacitors
       were spread
   * - cmfb
     - MIM capacitor to unrelated metal3 (capm.11)
     - a sense capacitor stood too close to a refresh capacitor's bottom
       plate and to its own top-plate via pad; the refresh capacitors were
       moved outwards and the capacitor row raised
   * - cmfb
     - Metal3 slivers at the cmc bridge (met3.2, met3.3d)
     - the bridge stopped 0.07 um short of both sense plates; widened to
       0.8 um so that it merges with them
   * - cmfb
     - LVS short between the p and n halves
     - a sign error in the riser loop put each half's risers on the other
       half's tracks; corrected
   * - caparray1
     - MiM contact width under 0.32 um (Magic, 60 places)
     - a via4 stood on the unit's top plate over the MiM contact; it now
       stands on a metal4 tab beside the capm
   * - caparray1
     - Metal5 enclosure of via4 (m5.3) and via4 spacing (via4.2)
     - the trunks ended 0.01 um past their last via4, and a tab's via4 stood
       0.31 um from its line's; the trunks were lengthened by 0.3 um and the
       lines moved 0.2 um out
   * - caparray1
     - Bench refused: the deck never used the supply
     - the plates were held at a fixed 0.5 V; they are now held at half
       the supply, which changes nothing for a linear capacitor
   * - ota
     - Metal3 minimum area (m3.6)
     - a net with one via2 got a 0.4 by 0.4 um stub; every metal3 line is
       now at least 0.8 um long
   * - ota
     - LVS: 10 NMOS against 8 after the CMFB sinks and the NMOS cascodes
       shared a row
     - the shared gate bar was drawn at the height of the wider cascodes,
       so the CMFB gates floated; each gate group keeps its own bar, and
       the script stops when two bars would touch
   * - ota
     - A stale GDS after a script error
     - Magic exits with status 0 after a Tcl error, and the old GDS stayed;
       ``make layout`` now deletes each GDS before it runs the script and
       fails when none is written
   * - ota
     - Unchopped AC PSRR down from 96.0 dB to 47.2 dB at ff_hot
     - the shorted dummies at the ends of the input column were tied to
       vdda beside the two inp wells only (4.63 fF against 0.94 fF); they
       were moved to vssa, and the figure reads 65.8 dB (section 7.4)
   * - ota
     - The first clean-clone CI stopped at ``make extract``
     - ``signoff extract`` on the modulator's configuration writes the
       project's own netlist once the ``extracted`` key is set, and that file
       did not exist yet; the extraction now comes from signoff/ota.toml
   * - ota
     - The merge stopped on a junction perimeter of 1.62544k um
     - the dummies on vssa collect the net's diffusion, and the script read
       no scale suffix; it now reads SPICE suffixes
   * - ota, cmfb
     - The row failed with the bias, OTA or CMFB as cells with no layout
     - signoff holds a row pending while its bench uses a listed cell that
       is not drawn; each cell's own configuration takes the other blocks'
       schematics through its ``include`` list

7.4 Schematic and extracted figures
-----------------------------------

The table below sets the figures of the last sign-off run on the schematic
(section 2, with the estimated wire loads) beside those with the three
cells extracted, from the sign-off run of the clean-clone CI of commit
d4cc689 (``signoff run signoff/ponsig.toml``). Every other block is still
simulated from its schematic. Each figure is the worst over the corners,
and over the samples where the row has them.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted core
   * - SNDR of the tone record (``sndr_tone_tt``, at least 50 dB)
     - 56.6 dB
     - 63.0 dB
   * - OTA gain (``ota_gain``, at least 38 dB)
     - 50.1 dB
     - 50.1 dB
   * - Integrator loop phase margin (``ota_loop_pm``, at least 60 deg)
     - 86.7 deg
     - 86.2 deg
   * - CMFB phase margin (``cmfb_pm``, at least 60 deg)
     - 86.4 deg
     - 86.6 deg
   * - Raw OTA offset, 30 samples at tt (``ota_offset``, at most 10 mV)
     - 5.8 mV
     - 7.2 mV
   * - Junction current (``junction``, at most 1 %)
     - 0.00043 %
     - 0.00090 %
   * - DC mean error (``dc_mean``, at most 2 % FS)
     - 0.78 % FS
     - 0.78 % FS
   * - DC mean error with mismatch (``dc_mean_mismatch``, at most 2 % FS)
     - 0.78 % FS
     - 0.78 % FS
   * - Supply current (``supply``, at most 2 uA)
     - 0.58 uA
     - 0.58 uA
   * - Start-up (``startup``, at most 2000 us)
     - 1720 us
     - 1532 us
   * - First-integrator PSRR (``psrr``, at least 45 dB)
     - 26.1 dB
     - 22.7 dB
   * - Channel PSRR (``psrr_channel``, at least 45 dB)
     - 20.3 dB
     - 15.8 dB
   * - PSRR floor (``psrr_floor``, at least 65 dB)
     - 28.5 dB
     - 23.2 dB
   * - PSRR without mismatch (``psrr_systematic``, at least 45 dB)
     - 41.9 dB
     - 28.4 dB
   * - Unchopped AC PSRR (``psrr_unchopped``, stretch, 45 dB)
     - 96.0 dB
     - 65.8 dB
   * - DOUT glitches, DC records (``dc_glitches``, none)
     - 20
     - 57
   * - DOUT glitches, tone record (``tone_glitches``, none)
     - 16
     - 12

The extracted core meets every row that the schematic met, and the rows of
the bootstrapped switch, the clock generator and the comparator, whose
benches hold no drawn cell, read as before. The rows that moved most are
the PSRR rows, which were already missed on the schematic, and the DC
records' glitch count at ss_cold, which rose from 20 to 57.

The unchopped AC figure (``psrr_unchopped``) first fell from 96.0 dB to
47.2 dB at ff_hot. The extraction showed 4.63 fF from vdda to inp against
0.94 fF to inn, because the two shorted dummies at the ends of the input
column were tied to vdda and stand next to the two A wells. The dummies now
sit on vssa, which leaves 0.09 fF from vdda to inp and none to inn, and
``psrr_unchopped`` reads 65.8 dB at ff_hot (74.1 dB at tt and 81.0 dB at
ss_cold). The largest differences left in the OTA's coupling to vdda lie
on its source stacks (8.1 fF on srcp against 3.1 fF on srcn, 7.9 fF
against 4.0 fF on the middle nodes).

The chopped figure without mismatch (``psrr_systematic``) fell from 96.7 dB
on the schematic without wire loads to 33.4 dB at ff_hot, where the record's floor stays near 100 dB, so it is
a result. Runs at ff_hot with one cell extracted at a time, each on the
cells of this revision before the dummy change (``signoff sim`` of
``psrr_nominal`` on configurations that list one drawn cell), located it.

.. list-table::
   :header-rows: 1

   * - Netlist of the first integrator's core
     - First-integrator PSRR
     - Floor
   * - All three schematic, without wire loads (``--schematic``)
     - 96.7 dB
     - 99.3 dB
   * - OTA extracted
     - 87.3 dB
     - 65.4 dB
   * - Capacitor array extracted
     - 59.8 dB
     - 102.3 dB
   * - CMFB extracted
     - 43.2 dB
     - 100.2 dB
   * - All three extracted
     - 33.4 dB
     - 102.3 dB
   * - All three extracted, dummies on vssa
     - 33.4 dB
     - 103.5 dB

The CMFB's extraction is symmetric between its halves to within 0.01 fF,
and the capacitor array's sides differ by less than 0.3 fF on any coupling,
so the error is not a difference between the halves. The CMFB adds 1.85 fF
from cmc to each output beside its 20 fF sense capacitors, 1.13 fF from
cmc to each refresh plate and 0.12 to 0.23 fF from vdda to each switched
node. The array adds 4.7 % to every unit, and its a and b lines, which
share the channels, couple across the sides by 16 fF (Ci1 top plates), 24
fF (Ci1 bottom plates), 36 fF (Cs1 top plates) and 50 fF (Cs1 bottom
plates), with 6.3 fF from each side's Ci1 bottom plate to the other side's
top plate.

Runs with the CMFB's extracted netlist stripped of one class of coupling
(``extracted`` pointed at an edited copy of Magic's netlist, the other two
cells schematic, ``psrr_nominal`` at ff_hot) narrowed the CMFB's share. With
its couplings to vdda removed the record read 50.7 dB, with those to cmc
removed 42.6 dB, and with those to the four clock lines removed 90.0 dB
(floor 68.7 dB). The clock couplings are 0.003 to 0.041 fF to each switched
node. A 30 mV ripple of the clock swing moves about 1e-18 C through the
largest of them, about 1 uV at the input a clock, so it can reach 43 dB
only by adding up over tens of clocks, as the fs/2 lock of section 4.26
would let it, or the error is numerical, charge far under the charge
tolerance on nodes driven by fast clock edges (section 4.24). Neither has
been shown yet. The PSRR rows stay in signoff/pending with their extracted
figures.

The planted fault of the OTA's cascode gates changes only cells/ota.spice.
With the OTA drawn, the extracted netlist no longer matches that schematic,
so signoff gives the ``ota_gain`` runs no value, and a run that gives no
value is no catch. The fault stays listed as missed in signoff/pending.
The layout's own planted fault (tests/faults/caparray1_unit_on_ci.patch)
types one Cs1 unit of side a as a Ci1 unit in the placement pattern, and
LVS of signoff/caparray1.toml catches it (Cs1a 363 um2 against 484 um2).

8. Real-number model
====================

8.1 Parameters
--------------

model/ponsig_model.sv is the loop of architecture section 1 with both
integrators chopped at fs/2, each integrator's finite DC gain, parasitic
virtual-ground capacitance, settling and slew within the ph2 window and
output swing limit, a comparator with offset and hysteresis, and noise from
fixed seeds. scripts/model_bench.py (the ``model`` bench) simulates the
blocks at the corner that it is run at and writes the parameter file that
the model reads. The table below gives the source of each parameter.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - How it is read
   * - a1, g
     - benches/model_caps.sp
     - AC capacitance of caparray1's Cs1, Ci1 and Cg, extracted
   * - a2, c1, c2
     - none
     - unit counts of int2 and the adder in the corner's netlist
   * - gain1, gain2, tau1, tau2
     - benches/ota_ac.sp
     - DC gain, and the ph2 loop's unity-gain frequency, tau = 1/(2 pi f)
   * - cp1, cp2
     - benches/model_ota.sp, benches/model_caps.sp
     - OTA input capacitance (AC, one input driven) and the array's
       virtual-ground strays, over Ci
   * - swing1, swing2
     - benches/model_ota.sp
     - differential output where the incremental gain falls to a tenth
   * - slew1, slew2
     - benches/model_slew.sp
     - largest differential output current, wells 0.4 V apart, over the
       ph2 load: the wire estimate and Ci in series with Cs, the OTA input
       and the strays
   * - white1, white2, flicker1, flicker2
     - benches/model_ota.sp
     - ngspice .noise of each OTA in its integrator: density at 7.9 kHz, and
       the 1/f coefficient from 10 Hz (.noise estimates)
   * - vos1, vos2
     - benches/ota_offset.sp
     - raw offsets of the sample, of 30 fixed-seed mismatch samples, whose
       larger offset is largest
   * - cmp_offset, cmp_hyst
     - benches/model_comparator.sp
     - thresholds up and down a 50 uV staircase, one stair a clock
   * - cs1, cg, cs2, csum
     - the same
     - kT/C of every sampling capacitor

8.2 Figures at the corners
--------------------------

The table below gives the parameters and figures of the ``model`` bench at
each corner, from runs M-tt, M-ss and M-ff (``signoff sim
signoff/ponsig.toml model --corner CORNER``, one corner a run, on the
benches of commit 294ed2e after ``make extract``). The clean-clone CI of
that commit printed the same SNDR and agreement to the last digit. The OTA, CMFB and capacitor array are
extracted; the comparator, int2 and the adder are schematic. The
transistor means are those of ``benches/mod_dc.sp`` run inside the same
bench, without mismatch; the model's DC runs use the nominal parameters and
its tone run the worst sample's offsets.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - a1 = Cs1/Ci1
     - 0.2498
     - 0.2498
     - 0.2497
   * - g = Cg/Ci1
     - 0.00647
     - 0.00669
     - 0.00626
   * - OTA DC gain, both OTAs
     - 874 V/V
     - 880 V/V
     - 320 V/V
   * - cp1 (virtual-ground capacitance over Ci1)
     - 0.319
     - 0.282
     - 0.364
   * - cp2 (over Ci2)
     - 2.39
     - 2.12
     - 2.73
   * - tau1, ph2 loop
     - 7.80 us
     - 8.03 us
     - 8.21 us
   * - tau2, ph2 loop
     - 6.91 us
     - 6.89 us
     - 7.51 us
   * - slew1, differential
     - 28.3 V/ms
     - 25.8 V/ms
     - 30.7 V/ms
   * - slew2, differential
     - 87.5 V/ms
     - 77.9 V/ms
     - 97.5 V/ms
   * - Output swing, differential
     - 0.594 V
     - 0.484 V
     - 0.631 V
   * - OTA1 white density at 7.9 kHz (.noise estimate)
     - 1.14 uV/rtHz
     - 1.04 uV/rtHz
     - 1.30 uV/rtHz
   * - OTA2 white density at 7.9 kHz (.noise estimate)
     - 2.49 uV/rtHz
     - 2.15 uV/rtHz
     - 3.00 uV/rtHz
   * - OTA1 1/f coefficient (.noise estimate)
     - 2.48e-10 V2
     - 2.20e-10 V2
     - 3.02e-10 V2
   * - OTA2 1/f coefficient (.noise estimate)
     - 1.17e-09 V2
     - 9.29e-10 V2
     - 1.61e-09 V2
   * - Comparator offset
     - 0.00 mV
     - 0.00 mV
     - 0.00 mV
   * - Comparator hysteresis
     - 0.65 mV
     - 0.05 mV
     - 0.15 mV
   * - Worst offset sample of 30
     - 26
     - 26
     - 27
   * - Its raw offsets, OTA1 and OTA2
     - -3.52 mV, 7.21 mV
     - -3.61 mV, 7.31 mV
     - -0.48 mV, 7.69 mV
   * - SNDR, -4 dBFS tone, 65536 clocks
     - 54.6 dB
     - 54.6 dB
     - 52.0 dB
   * - Peak y1 and y2, differential
     - 0.275 V, 0.322 V
     - 0.254 V, 0.315 V
     - 0.287 V, 0.366 V
   * - Plain mean at + half scale, transistors and model
     - 0.4922, 0.5000
     - 0.5000, 0.5000
     - 0.4922, 0.5000
   * - Corrected mean at + half scale, transistors and model
     - 0.4980, 0.5000
     - 0.4981, 0.5000
     - 0.4973, 0.5001
   * - Plain mean at - half scale, transistors and model
     - -0.4922, -0.5000
     - -0.5000, -0.5000
     - -0.4922, -0.5000
   * - Corrected mean at - half scale, transistors and model
     - -0.4980, -0.5000
     - -0.4988, -0.5000
     - -0.4971, -0.5000
   * - Agreement of the corrected means
     - 0.205 % FS
     - 0.189 % FS
     - 0.285 % FS

sndr_model is met at every corner, with 52.0 dB at ff_hot the worst, and
model_agreement with 0.285 % FS at ff_hot the worst, against 2 % FS. The
comparator's thresholds are read to one 50 uV stair, so its offset reads
zero without mismatch and its hysteresis at ss_cold is one stair. The stretch row
(``sndr_model_typ_stretch``, 58 dB at tt) is missed at 54.6 dB.

8.3 What limits the model's SNDR
--------------------------------

Runs of the model alone on the tt parameter file of run M-tt (65536 clocks,
the same tone), each with one change, read as follows: 54.6 dB as written;
58.3 dB with both offsets at zero; 58.1 dB with the second OTA's offset
alone at zero; 52.8 dB with the first OTA's offset alone at zero; 57.3 dB
with cp2 at zero; 56.8 dB with Ci2 and Cs2 doubled (cp2 halved, tau2 1.6
times); 57.7 dB with the second offset halved; 54.7 dB without noise; 57.8
dB with an ideal OTA apart from its offsets (no finite gain, settling or
cp); 52.9 dB with the chop at fs/8. The ideal difference equations read
58.0 dB over the same record. Without offsets the model reads 57.6 to
58.3 dB over noise seeds 1, 4, 5 and 6 and 58.6 dB without noise, and with
them 53.6 to 54.6 dB over seeds 1 to 3, so the figure of one record moves
by about 1 dB with the noise draw alone.

The loss is the second OTA's chopped offset. At each swap its output steps
by (1 + cp2) 2 Vos, because the step of the virtual ground must also charge
the OTA's own input capacitance, 1.25 pF against 0.5 pF of Ci2, so cp2 reads
2.1 to 2.7. With 7.2 mV of offset y2 steps by 49 mV at fs/2, and the summer
weights it by 8. The first OTA's input capacitance is a quarter of Ci1, so
its step is small. The stretch row lies at the ideal loop's own figure, and
the ways to approach it are a smaller second-OTA offset, a larger Ci2 and
Cs2, or a second OTA with a smaller input; none has been tried in the
circuit yet. The stretch row stays in signoff/pending.

8.4 Noise budget
----------------

The in-band noise of each source, from ``scripts/noise_budget.py`` on the
parameter file of run M-tt, is given in the Ponsig datasheet, section 7. The OTA figures are .noise estimates. The circuit noise sums to
44.5 uV in the band against 281 uV of quantization noise, so the loop's own
noise sets the SNDR and the model reads 0.1 dB less with noise than without.
The first OTA's white noise is the largest circuit source (36.2 uV), above
the kT/C of Cs1 (15.8 uV).

8.5 Failures
------------

Icarus 13 stopped on a ``parameter string`` of the model's module, on
unpacked arrays as task ports, and on ``case`` over strings. The model
takes untyped parameters, keeps the flicker states in a module array, and
reads its parameter file through an ``if`` chain.

The first slew figure came from a transient step of 0.6 V on the Cs1
plates in the OTA fixture, whose virtual grounds are held by 1e15 H
inductors. At ss_cold the transient stopped at 2e-14 s with a time step
too small on a body node of the bias cell. At tt it read 51.4 kV/s in the
whole deck and 292 kV/s when run alone, and the waveform showed the output
returning to its start within 2 us, so the holders did not stay open and
the figure was not a slew rate. Changes of gmin moved it from 0.3 to
420 kV/s. The slew now comes from benches/model_slew.sp, an operating
point of the OTA with its outputs held at VCM: the largest differential
output current with the wells 0.4 V apart (47 nA at tt), over the ph2
load worked out from the measured capacitors (1.66 pF for the first
integrator). It reads 28.3 kV/s at tt for the first integrator, so a DAC
step of the largest size still settles linearly within ph2 and slewing
does not move the SNDR.

A first comparator staircase with fast steps at any point of the clock
read decisions that did not follow the stairs. The stairs now change early
in the reset phase, one a clock, and each decision is read at the end of
its clock. ``meas`` on the .noise output failed, so the densities are read
by index (7.9 kHz is index 39 of ten points a decade from 1 Hz). The swing
sweep took 108 s at a fine step because of gmin stepping at the rails, and
runs at 0.1 V steps.

Before the bench existed, a model run on guessed parameters read 55.2 dB.

8.6 Planted fault
-----------------

tests/faults/int2_ci2_units.patch enters the second integrator's Ci2 with
one unit a side in place of two, a slip in a unit count. The model reads
a2 from the unit counts of int2, so a2 becomes 1. On a patched copy of
commit 294ed2e, ``signoff sim signoff/ponsig.toml model --corner tt`` read
36.1 dB for ``sndr_model``, under its 50 dB, while ``model_agreement``
stayed met at 0.13 % FS, because the transistor loop carries the same
slip. ``signoff run`` plants it through the configuration's fault list, and
in the clean-clone CI of commit 294ed2e it read 36.1 dB at tt, 35.8 dB at
ss_cold and 36.3 dB at ff_hot, and was caught.

9. Sinc3 decimator
==================

rtl/sinc3.sv decimates the bitstream by 32 with three 16-bit integrators at
the bit rate and three combs at 500 Hz, wrapping modulo 2^16, which the
combs undo because the output range of 32^3 fits the width. It samples
DOUT on the rising CLK edge and registers a signed word, the comb output
less 16384, with a one-clock valid strobe. A word registered at rising edge
k holds the bits sampled at edges k - 3 to k - 96.

The self-checking bench (tb/sinc3_tb.sv, ``make sinc3`` and the
``sinc3_sim`` bench) drives the filter with the ideal model's bits, checks
every word against a direct convolution of the same bits with the 94-tap
sinc3 kernel, resets the filter twice in mid-record (once inside a word,
once for the single edge on which a word would be registered) and fails on
any unknown or high-impedance output after a reset. Its run on commit
294ed2e (``signoff sim signoff/ponsig.toml sinc3_sim``) reads 0 failures
of 2752 checks. The planted comb fault (tests/faults/sinc3_comb_delay.patch)
is caught by that bench in ``signoff run``, as the clean-clone CI of that
commit shows.

The flow (``make flow`` and the ``sinc3_flow`` bench) runs the kit's stock
OpenROAD flow on sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty corners and a 5 % derate, and reads the worst slack
of setup and hold at each corner from the routed design with its
extracted parasitics. The run on commit 294ed2e (``signoff sim
signoff/ponsig.toml sinc3_flow``, 1 min 41 s of wall time) reads the figures
in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Setup slack
     - 29243 ns
     - 29248 ns
   * - Hold slack
     - 0.70 ns
     - 0.16 ns
   * - Routing violations
     - 0
     - 0

Synthesis gives 778 cells, of which 118 are flip-flops, and the placed
design holds 7994 um2 at 53 % utilisation. The large setup slack comes from
the 62.5 us clock; DOUT is timed from the falling edge, half a period
before the edge that samples it. The filter sits in the chip's 1.8 V
digital domain behind the kit's level shifter, which is outside this IP.

9.1 Failures
------------

The first bench stopped with a crash when the filter's decimation was
wrong, because it indexed the DC words by position; it now counts the
words that a DC level should have given and reports a missing one as a
failure. The first stimulus was too short for the first integrator to
wrap after the last reset, so the wrap was not exercised; the high DC level
was lengthened until it does.

10. Studies outside CI
======================

10.1 Level sweep
----------------

``make sweep`` runs the ``model`` bench at the worst corner of runs M,
ff_hot, and then ``scripts/model_sweep.py``, which runs the model with that
corner's parameters and the worst sample's offsets over the 78.125 Hz tone
for 65536 clocks at each level from -60 to 0 dBFS (``make sweep``, on commit
294ed2e). Its figures are given in the table below; the source is the
model.

.. list-table::
   :header-rows: 1

   * - Level
     - -60
     - -50
     - -40
     - -30
     - -20
     - -15
     - -10
     - -6
     - -4
     - -3
     - -2
     - -1
     - 0
   * - SNDR (dB)
     - -3.8
     - 8.7
     - 20.2
     - 27.0
     - 39.7
     - 45.3
     - 50.7
     - 53.2
     - 52.0
     - 50.2
     - 48.3
     - 44.3
     - 34.2

The peak SNDR is 53.2 dB at -6 dBFS. The dynamic range, the level under
full scale at which the line of unit slope through the levels at and below
-30 dBFS reaches 0 dB, is 58.0 dB. Above -4 dBFS the SNDR falls as the
loop nears overload.

10.2 Overstress
---------------

``make overstress`` runs benches/overstress.sp, the bootstrapped switch of
``bootswitch_tran`` with its input pins at full scale (VCM +/- 0.25 V,
``over=0``) and at their absolute limits (VDDA and 0 V, ``over=1``), at
ff_hot and at ff_high_cold_high (ff, 1.1 V, 0 C, high passives), through
``signoff sim studies/crossings.toml overstress --corner
ff_hot,ff_high_cold_high --at over=0,1 -j 2 --out build/overstress``, on the
cells and benches of commit bbad0fd, which this revision keeps for the
switch. Its figures are given in the table below, against the 1.8 V of
``boot_gate`` and ``boot_stress``.

.. list-table::
   :header-rows: 1

   * - Input pins
     - Corner
     - Peak gate
     - Largest voltage across a device
     - Verdict
   * - VCM +/- 0.25 V
     - ff_hot
     - 1.779 V
     - 1.780 V
     - met
   * - VCM +/- 0.25 V
     - ff_high_cold_high
     - 1.804 V
     - 1.805 V
     - missed
   * - VDDA and 0 V
     - ff_hot
     - 2.117 V
     - 2.122 V
     - missed
   * - VDDA and 0 V
     - ff_high_cold_high
     - 2.147 V
     - 2.149 V
     - missed

The boost adds about 0.95 VDDA to the input, so an input at VDDA takes the
gate near 1.95 VDDA, and a boost low enough for that (a ratio near 0.64)
leaves far less than the 0.86 V of drive that ``boot_drive`` needs at
0.9 V. The switch as designed is therefore safe only within full scale, and
not at the pins' absolute limit of VDDA, and at full scale it still misses
by 4 to 5 mV at the cold fast crossing (section 6). A clamped boost is the
planned fix; until it is drawn the overstress target stays in
signoff/pending with these figures.

The first overstress deck read the parameter ``over`` inside the B
sources' expressions, which the run refused; the pins now read it through
the source ``vover``.

11. Ripple rejection in closed loop
===================================

The PSRR rows are now read from the whole modulator in closed loop at
u = 0 (benches/psrr.sp), with 48 settling clocks, 64 quiet clocks and one
period of 30 mV, 250 Hz ripple on the cell from clock 112. scripts/psrr.py
samples y1, y2, the bit and chop at the end of each ph2 and fits each
integrator's step on u - v, the previous bit, y1, y2, chop, chop times the
bit, the chop step, four swap columns, a constant, a 250 Hz pair from the
ripple's start and a second pair over the quiet clocks, which gives the
floor. The swap columns are nonzero only on the clocks whose ph1 swaps
chop. They hold the bit kept through the swap, that bit times the swap's
direction, and y1 and y2, the swap share of review D8. At fs/2 the chop step
equals chop and each swap column repeats another, so all five are left out
there. At fs/8 a swap column that lies in the span of the others is left
out too, because a loop locked to the chop holds the same bit through every
swap, so its bit columns repeat the chop step, and the script prints the
number of columns fitted. A fit whose column-scaled matrix has a condition number of 1000 or
more is refused, because its 250 Hz pair can then trade against the lock
terms. The script also prints the lock (the mean of chop times the bit
over the ripple), the share of each DAC step still unsettled at the end of
ph2, the swap's bit term as a share of a1, the DOUT glitches and the chop
slips. The forced-bit record of the chained integrators is kept as
``make lock`` (benches/psrr_lock.sp). Every record in this section is
from the extracted ota, cmfb and caparray1, with every other cell from its
schematic, and each was run with ``signoff sim`` on a copy of the tree in
build/ holding the cells named.

11.1 Closed-loop records
------------------------

The records without mismatch (``psrr_nominal``) are listed in the table
below, one design step a row, so that each attempt's effect can be seen.

.. list-table::
   :header-rows: 1

   * - Cells
     - tt
     - ss_cold
     - ff_hot
   * - Cells of commit 7e73d91 (fs/2, first CMFB drawing)
     - 43.5 dB, channel 40.6 dB, floor 64.4 dB, 13 slips, 6 glitches
     - not run
     - not run
   * - The same with the CMFB redrawn (section 11.3)
     - 54.5 dB, channel 49.3 dB, floor 52.7 dB, 15 slips, 4 glitches,
       1.7 % unsettled
     - 36.8 dB, channel 34.3 dB, floor 39.5 dB, 19 slips, 19 glitches,
       3.3 % unsettled
     - refused: the bits alternate purely and lock to the chop (condition
       number 2.3e16)
   * - Bias doubled, bit latch, divider loads, fs/2; the loads were 25 fF
       (section 11.5)
     - 32.5 dB, 11 slips, 0 glitches, fit condition 396
     - 30.0 dB, floor 28.8 dB, 4 slips, 0 glitches, 3.2 % unsettled
     - 32.4 dB, floor 61.9 dB, 1 slip, 0 glitches
   * - The same with 100 fF loads, fs/2
     - refused (condition 5.0e15)
     - refused (3.9e15)
     - refused (3.4e17)
   * - The same at fs/8 (kept)
     - 38.4 dB, channel 37.7 dB, floor 27.9 dB, 0 slips, 0 glitches,
       0.64 % unsettled
     - 30.9 dB, channel 24.1 dB, floor 16.1 dB, 0 slips, 0 glitches,
       2.5 % unsettled
     - 41.8 dB, channel 34.7 dB, floor 20.3 dB, 0 slips, 0 glitches,
       0.18 % unsettled
   * - The same records refitted with the swap columns
     - 34.7 dB, channel 33.5 dB, floor 33.1 dB, 0.09 % unsettled (as a
       magnitude), swap bit term 1.5 % of a1
     - 35.2 dB, channel 29.8 dB, floor 44.3 dB, 0.08 % unsettled, swap
       bit term 5.7 %
     - 41.7 dB, channel 37.0 dB, floor 41.9 dB, 0.08 % unsettled, swap
       bit term 3.6 %
   * - ph1d held by a NOR of chop and chopb, which let ph1d pulse before
       the swap (section 11.8)
     - 37.2 dB, channel 33.5 dB, floor 42.9 dB
     - 30.3 dB, channel 24.5 dB, floor 40.5 dB
     - 44.6 dB, channel 39.5 dB, floor 46.5 dB
   * - ph1d held by the divider's last master (section 11.8)
     - 77.7 dB, channel 55.6 dB, floor 82.6 dB, swap bit term 0.12 %
     - 63.5 dB, channel 52.4 dB, floor 73.5 dB, 0.026 % unsettled, swap
       bit term 0.04 %
     - 66.4 dB, channel 58.2 dB, floor 53.4 dB, swap bit term 0.23 %

With the divider loads in place, the loop's own bits at u = 0 settle into
the alternating limit cycle at all three corners and lock to the fs/2 chop
(rho = 1) over the whole record, so chop times the bit is a constant and
no fit can separate the supply's effect on the lock term from a true
conversion. This is the lock of the forced-bit record (review D1), now
shown by the loop itself, and the reason the clkgen divides by eight. At
fs/8 the records neither slip nor glitch, but the fit leaves a residual of
1 to 2 mFS on alternate clocks, whose sign follows the alignment of the
loop's four-clock bit pattern with the eight-clock chop, and its 250 Hz
part sets floors of 16 to 28 dB, far under the 65 dB of ``psrr_floor``. So
the fs/8 figures above are not results. Columns tried offline on the tt
record (chop-phase indicators, bit-transition terms, the chop step times
y1, y2 and the bit, chop times y1 and y2, and lagged states) took the
residual from 1.8 to about 1.5 mFS at best. The chop step times y1 and y2
fitted about 1 % of each state, the swap share of review D8, which the
model does not carry yet. The cause of the rest was not found.

With mismatch, three samples at tt at fs/8 (``signoff sim
signoff/ponsig.toml psrr --corner tt --samples 3``) read 24.6 to 41.5 dB
for the first integrator and 22.9 to 38.6 dB for the channel, with floors
of 29.0 to 36.8 dB, no slip and no glitch. The sign-off run of the
clean-clone CI of commit b2a59d7 read 18.0 to 41.5 dB over its nine
samples (worst at ss_cold, sample 2), 15.8 to 38.6 dB for the channel,
floors of 21.2 to 36.8 dB, and without mismatch 30.9, 38.4 and 41.8 dB at
ss_cold, tt and ff_hot, with no slip and no glitch in any record. These
are the best figures at hand, and none is a result while its floor stays
under 65 dB.

The residual on alternate clocks was traced in this revision. Split at the
end of ph1, the ph2 part of each step of y1 in the tt record of commit
b2a59d7 lies within 0.8 mFS of a1 over the clocks read, and the misfit
sits in ph1 of the clocks that swap chop, where y1 jumped by 5 to 7 mFS
with a sign that followed the bit held through the swap. The swap columns above
fit that jump (1.5 to 5.7 % of a1 as a bit term, and about 1 % of each
state as the swap share), which took the y1 residual from 1.8 to 0.9 mFS at
tt and from 4.5 to 1.3 mFS at ss_cold, and the fitted unsettled share from
2.5 % to 0.08 % at ss_cold. The cause of the jump is given in section 11.8,
and its fix brought the bit term under 0.3 % of a1 and every nominal
figure above 50 dB.

With mismatch, on the cells with ph1d held and the keeper latches (``signoff
sim signoff/ponsig.toml psrr --corner tt,ss_cold,ff_hot --samples 3``,
KLU), the nine samples read 42.3 to 70.0 dB for the first integrator and
41.1 to 61.8 dB for the channel, with floors of 54.1 to 75.0 dB, and only
ss_cold sample 2 under 45 dB. That record slipped, which section 11.9
explains. With the dynamic divider the three ss_cold samples read 45.9,
49.8 and 56.1 dB for the first integrator, 42.0, 44.8 and 45.2 dB for the
channel, floors of 57.4 to 69.5 dB, and no slip. The channel is set by the
second integrator at ss_cold, whose fit still carries a swap share of 4 to
8 % of y2, and whose 250 Hz error there is 195 to 298 uV against 47 to
152 uV for the first.
Columns for a swap share that differs between the two directions halved
the y2 residual of one ss_cold record, but moved the floors of the other
records by -8 to +17 dB, so they were left out.

The output chopper was also moved into the OTA, at the sources of the
cascodes, and the OTA redrawn (section 11.10). It was not kept.

A sign-off run in the working tree on the final cells refused two fits,
tt sample 1 and ss_cold without mismatch (condition numbers 1.5e17 and
7.6e16), because their bits held the same value through every swap, so the
swap's bit columns repeated the chop step. Such a column is now left out
(section 11), and those records read 65.6 and 55.4 dB; the clean-clone CI
ran with that script.

11.2 Chop rate
--------------

The rate was chosen on the closed-loop PSRR record, because fs/2 gives no
usable record at u = 0 once the divider stops slipping (section 11.1). The
tone record at tt and the model at both rates are given in section 11.4.
studies/chop_fs2.patch was brought to the dynamic divider and the held ph1d
of sections 11.8 and 11.9, and only ``clkgen_tran`` at tt was run on it
since. That run swaps chop 17 times in its 18 clocks, as fs/2 must, so its
``chop_period`` and ``chop_startup`` rows, written for fs/8, read 0.

11.3 CMFB redrawn
-----------------

The CMFB drawing now has a metal2 sheet at VSSA over the switch rows, gate
risers and clock buses, with a metal3 cover joined to it, the capacitors
moved 3 um up so that every plate is more than 8 um from a clock wire, and
each PMOS gate pad widened in metal1 so that its clock coupling matches the
NMOS gate's. The couplings of each sense node, from the extracted netlist
(``signoff extract`` of the drawn cell, capacitance only), are given in
the table below in aF.

.. list-table::
   :header-rows: 1

   * - Node
     - ph1 - ph1b, before
     - ph1 - ph1b, after
     - ph2 - ph2b, before
     - ph2 - ph2b, after
   * - outp, outn
     - +5.0
     - -0.06
     - +6.6
     - 0.00
   * - cmc
     - +2.8
     - -0.35
     - -1.1
     - 0.00
   * - topp, topn
     - +5.9
     - -0.25
     - +26.2
     - +0.26
   * - botp, botn
     - +6.2
     - -0.34
     - +12.8
     - -0.15

Every unbalance is now under 0.4 aF, against 20 aF (0.1 % of the 20 fF
sense capacitors). The area grew from 398 to 497 um2 and the wiring
capacitance from 67.5 to 90.0 fF, and ``cmfb_pm`` reads 87.2, 86.9 and
86.5 degrees at tt, ss_cold and ff_hot, as before. The systematic figure
with the drawn CMFB alone (ota and caparray1 from their schematics, cells
of commit 7e73d91 otherwise) at ff_hot is 43.2 dB before and 45.7 dB after
on the forced-bit record, and 37.6 dB before and 63.3 dB after on the
closed-loop record, whose floors of 63.5 and 62.9 dB (three and four
slips) leave the closed-loop pair a trend rather than a result.

Failures met in the redraw: a single metal2 shield line between the tracks
and the buses left about 6 aF, because the plate and riser edges still
reached the PMOS gates, so the line became a sheet with a metal3 cover. A
4 aF coupling from ph2b to cmc came from the capacitor bottom plates
reaching the gate risers, which the capacitor move removed (1.2 aF was
left at 1.5 um). Couplings measured with each gate on its own net did not
add up to those of the joined net, so every figure above is from the
joined netlist. The kit's PMOS couples about 4 aF less from gate to source
and drain than the NMOS of the same size, which the pad trim corrects; the
trim holds for this Magic extraction and must be redone if the switches
move.

11.4 Tone record and model at both rates
----------------------------------------

The model's 65,536-clock record at -4 dBFS was run at both rates with each
corner's block parameters and the worst of 30 samples' offsets
(``scripts/model_chop_rate.py`` on the parameter files of ``signoff sim
signoff/ponsig.toml model --corner tt,ss_cold,ff_hot``, cells of this
revision with the fs/8 clkgen). Its figures are given in the table below.
Peak swings are differential.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR, fs/2
     - SNDR, fs/8
     - Peak y1, fs/2 and fs/8
     - Peak y2, fs/2 and fs/8
   * - tt
     - 53.97 dB
     - 53.58 dB
     - 289 and 313 mV
     - 330 and 417 mV
   * - ss_cold
     - 54.66 dB
     - 53.87 dB
     - 282 and 304 mV
     - 332 and 366 mV
   * - ff_hot
     - 52.86 dB
     - 52.64 dB
     - 301 and 310 mV
     - 350 and 453 mV

fs/8 costs 0.2 to 0.8 dB of model SNDR and lifts y2's peak by up to
100 mV, because the offset square wave lasts four clocks. The model does
not carry the swap share yet (review D8), and the crossings were not run
at either rate. The transistor tone record at tt (``mod_tone``) read
50.77 dB at fs/8 and 50.82 dB at fs/2, each with no glitch and no slip, so
the tone record does not tell the rates apart. Both are well under the
63.0 dB of the extracted core of commit d4cc689 (section 7.4), close to
the 50 dB of ``sndr_tone_tt``. Which change of this revision costs the
difference (the bit latch's held bits, the doubled bias or the new ph2d
timing) was not isolated, and one 1024-clock record spreads by several dB
with its start phase (review D8).

The DC records that the model testbench simulates read no glitch and no
slip at any of the three corners at fs/8.

With ph1d held through the swap and the dynamic divider (sections 11.8 and
11.9), the tone record at tt reads 59.4 dB with no glitch and no slip
(``signoff sim signoff/ponsig.toml mod_tone --corner tt``, KLU with
bypass), so most of the loss came from the swap's collision with ph1d. The
model bench at tt on the same cells reads 53.6 dB, as before, because the
model never carried the collision, and the rest of the table above was not
rerun.

11.5 Bit latch, divider loads and settling
------------------------------------------

The comparator's decision now reaches the DAC and DOUT through a bit latch
inside the comparator cell, transparent while the strobe is high and ph2
low and holding otherwise, with 100 fF of MIM on each storage node. ph2's
delay resistor grew from 18 to 20 um, and a new slow-rise stage puts ph2d
after ph2 by 59 ns at tt, 495 ns at ss_cold and 12.9 ns at ff_hot, so the
latch closes before the DAC starts by more than its setup time and
clock-to-output delay (``bitlatch_tran``: margin 58.5, 486 and 11.8 ns).
A decision that comes after the window leaves the held bit. Each latch node
of the chop divider carries 100 fF of MIM.

Failures met here, each with its fix:

* ph2d rose 2 to 5 ns before ph2, because its path's edges are sharper than
  those of ph2's loaded buffer. A slow-rise stage was added in front of the
  ph2d delay.
* A long NMOS fall resistor on the ph2d delay node slowed the node's rise
  instead. The separate slow-rise stage replaced it.
* With a 3 um delay resistor in that stage, the margin at ff_hot was
  2.7 ns; 8 um gives 11.8 ns.
* A 24 um delay resistor for ph2 has no model for the 0.42 um PMOS; 20 um
  is the bin limit.
* The first divider and bit latch loads were written as one 3.39 um unit
  with mf=4. The kit's cap_mim_m3_1 scales only its mismatch by mf, so each
  load was 25 fF, and the records still slipped (11, 4 and 1 slips, 16 in
  ``mod_dc`` at tt), a flip moving little more charge than the tolerance.
  Each load is now one 7 um by 7 um unit of about 100 fF, and no record
  since has slipped.

The first integrator's settling was mended in the bias cell, whose input
diode now has two units instead of four, so every bias current doubles.
On the cells of commit 7e73d91 with the CMFB redrawn, the share of each DAC
step left unsettled at ss_cold went from 3.3 % to 0.002 %, and the supply
at tt from 0.576 to 1.138 uA (``supply``), under the 1.2 uA stretch row.
A wider output chopper (1.68 um instead of 0.42 um) was tried first and
read 4.2 % unsettled at ss_cold, and was not kept. With the rest of that
revision at fs/8 the same fit read 2.5 % at ss_cold, because the swap's
jump of section 11.1 had no column and the previous bit took it up. With
the swap columns the same record reads 0.08 %, and read straight from
its waveform, as the move of y1 from the end of ph2 to the end of the next
ph1 over a step, the median share over 39 clocks is 0.010 % (the clocks
that swap read up to 7 %, which is the jump, not settling). With ph1d held
the fit reads 0.026 % at ss_cold, without mismatch.

A first clean-clone CI of this revision read one chop slip in the PSRR
record of ff_hot, sample 2, and was stopped. The record's chop crossed
mid-rail 0.1 us after the first rising CLK edge, as the divider left its
operating-point state, and again one clock later, after which it swapped
every fourth clock. The slip count now leaves the record's first clock out
(scripts/bitstream.py, with a test of its own), and that record reads no
slip; the circuit was not changed.

11.6 Bootstrapped switch
------------------------

A clamped boost was tried, and the cell is unchanged. Both bootstrap rows
use a 0.75 V input, so together they need the drive at 0.9 V over the
boost at 1.1 V to reach 0.86 / 1.05 = 0.819, while any boost in proportion
to VDDA gives at most 0.9 / 1.1 = 0.818, even with no spread over the
corners. A boost set by a MIM-to-MIM ratio (Cb of 20 um by 20 um and a
trim MIM from the gate to the bottom plate) removed the MIM corner from
the ratio and met ``boot_gate`` and ``boot_stress`` at all seven corners
and crossings (1.798 V worst), but left ``boot_drive`` at 0.857 V at every
0.9 V corner, including ss_cold, a sign-off corner. Clamps tried beside it,
all on the schematic with ``bootswitch_tran``: a thick-oxide NMOS varactor
from the gate to the bottom plate (drive 0.21 V), the trim MIM to VSSA
(drive 0.83 V, because it adds a term that follows the input), MOS
varactors of other flavours (ratio 0.805 to 0.816) and an HVT PMOS clamp
from the gate to VDDA (over-range peak 1.85 to 1.98 V, drive 0.52 V). The
over-range peak stays at 2.15 V. A boost trim switched by a supply
detector was not tried. ``crossings`` and ``overstress`` stay in
signoff/pending.

11.7 Sign-off label
-------------------

The sign-off table labels the modulator's rows "met on the schematic"
because the benches also simulate cells with no layout (bias, clkgen,
adder, comparator, chopper, switches1, int2 and bootswitch), and signoff
says so whenever any cell of a bench has none, as its note line lists.
The label therefore comes from the configuration, which draws only the
first integrator's core, and not from a fault of the tool, so no 'tool:'
row was added.

11.8 Chop swap held away from ph1d
----------------------------------

The divider updates chop when ph1 opens its slave latches, and the slow
NOR gates of the chop outputs then open one chopper set and, after a
break-before-make gap, close the other. That gap (144 ns at tt, 1.19 us at
ss_cold and 32 ns at ff_hot in ``clkgen_tran``) began 21, 147 and 6 ns
after ph1 rose, while ph1d rose with ph1 at every corner. So in each clock
that swapped, the bottom plates of Cs2, Cg and the summer closed onto y1
and y2 while both OTAs were cut off from their outputs and inputs. The
floating virtual grounds followed the loaded outputs through Ci, and when
the new set closed, the input wells, still at the potentials of the old
set, shared charge with them. The error followed the bit of the previous
clock, the states and the supply, which is the jump of section 11.1. A
record with the OTA's internal nodes saved (ss_cold, without mismatch)
showed the virtual-ground difference at 8 to 11 mV just before the new set
closed, against 0.1 to 0.3 mV at the end of ph2.

The rise of ph1d now waits in every clock that swaps until the new set
conducts. The gate takes the divider's last master latch, which holds the
inverse of the new chop state from ph2 on, so it already holds ph1d off
when ph1 rises: an AOI22 of masterb2 with chop and master2 with chopb
drives one input of the NOR that replaced the inverter after the ph1d
delay stage. A first cut took a NOR of chop and chopb, which let ph1d rise
with ph1 and fall again when the old set opened, a pulse of 30 ns at tt
that still loaded the outputs, and its records are the NOR row of the
table in section 11.1. A record of the ``clkgen_tran`` circuit with ph1d
saved showed ph1d 0.21, 1.58 and 0.05 us after ph1 at tt, ss_cold and
ff_hot in a clock that swaps, with no pulse, and unchanged in the other
clocks. ph1d's fall, and so ph2, are not delayed.

11.9 Dynamic divider latches
----------------------------

With ph1d held, the PSRR record of ss_cold sample 2 slipped its chop
phase, 31 slips as the post script counts them after a phase shift, and 8
with the Sparse solver. A record with the divider's nodes saved showed the
first stage's slave node going from 0.90 to 0.05 V in one accepted step of
175 ns as ph2 rose, with its 100 fF load, its inverse rising with it. The
step's equations of a latch with a keeper have a second solution once the
step is long against the regeneration time of its loop, a few ns even with
100 fF, which is the likely way such a flip is accepted; it was not traced
inside the solver. The loads had made the flips rarer but not impossible.
The keepers of the four divider latches were removed. Each
storage node is rewritten every clock and holds on its 100 fF for half a
period, so the divider has no bistable node left, and the MIMs on the
driven inverse nodes were removed with the keepers. The first stage's
skewed inverter, which set a keeper loop out of a metastable start, has
the default sizes now. ``clkgen_tran`` meets ``chop_period`` and
``chop_startup`` at the three corners, and the three ss_cold samples of
the PSRR record read no slip. The comparator's bit latch keeps its keeper
and loads. Run with KLU, ``bitlatch_tran`` read one glitch at tt and at
ss_cold, against none with the Sparse solver that it uses, so the bit latch
carries the same risk; no whole-modulator record has shown a glitch, and
making it dynamic as well is listed in signoff/pending.

11.10 Output chopper inside the OTA
-----------------------------------

The output chopper was moved into the OTA, at the sources of the cascodes:
NMOS switches of 0.84/0.15 um between the folding nodes and the NMOS
cascodes, PMOS switches of 0.84/0.35 um between the output sources and the
PMOS cascodes, both sets conducting through the chop gap so that the
cascode currents never stop. The OTA was redrawn with the eight switches
and two inverters beside the cascode rows (12,634 um2 against 11,894 um2)
and passed ``signoff run signoff/ota.toml`` (58.9, 58.9 and 50.5 dB at tt,
ss_cold and ff_hot). The change is kept as studies/ota_chopper_inside.patch
for a copy of the tree, followed by ``make extract``.

Before ph1d was held, the nominal record at tt read 27.1 dB, channel
25.2 dB, floor 33.5 dB, against 38.4, 37.7 and 27.9 dB with the chopper
outside, and 22.4 dB with the OTA's schematic. With ph1d held and the
dynamic divider it read 79.4 dB and 76.1 dB for the first integrator at
tt and ff_hot, but 52.0 and 46.4 dB for the channel, with 183 and 355 uV
of 250 Hz error in the second integrator against 117 and 57 uV with the
chopper outside and ph1d held (keeper divider, Sparse solver), and at
ss_cold the loop's bits locked purely, so no fit
could be made (condition number 6.4e16). The chopper therefore stays
outside the OTA. The CMFB's power-up transient in ``cmfb_loop`` needed a
1e15 Ohm shunt on every node with the chopped OTA, because its nodes
floated between off switches before the bias came up.

11.11 Start-up and supply records
---------------------------------

The start-up and supply records now print chop slips and DOUT glitches.
From power-up with every node at zero, the start-up record at tt showed
one extra chop toggle in the second clock and one DOUT change after the
window in the first clock, as the divider and bit latch left their
initial states. DOUT is specified from the end of start-up, so both
counts of that record begin at 2 ms, the start-up limit, and read zero at
tt. The supply record at tt reads zero from its first clock.
