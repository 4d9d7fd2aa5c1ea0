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
within 0.3 dB on a mismatch sample.

2. Sign-off run
===============

The whole run of ``signoff run signoff/ponsig.toml`` on the chopped
schematic took 28 min of wall time on 8 cores and 186 CPU-minutes (user
time, from ``time``), against a budget of 150 CPU-minutes and an aim of 30
minutes of wall time. The CPU budget is therefore missed and is listed in
signoff/pending. The run time of each bench, summed over its runs from the
start and end of each run's files, is given in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
   * - ``mod_dc`` (two 320-clock records a run)
     - 6
     - 4562
   * - ``psrr`` (168 clocks, with mismatch)
     - 9
     - 2228
   * - ``junction``
     - 6
     - 1669
   * - ``mod_tone`` (1088 clocks)
     - 1
     - 1212
   * - ``psrr_nominal``
     - 3
     - 829
   * - ``startup``
     - 3
     - 257
   * - all others
     - 51
     - 426

The committed tree then passed ``.ci/run`` on a clean clone (pytest and the
whole sign-off run, ending in SIGNOFF OPEN) in 23 min 53 s of wall time and
162 CPU-minutes of user time, also over the budget.

The runs shared the 8 cores, so each clock took about 1.2 s in ``mod_dc``
against 0.86 s in the tolerance study. The junction bench became slower
once the choppers sat between the virtual grounds and the wells. The next
steps are fewer settling clocks in ``mod_dc`` and a coarser maximum step in
``junction``, each to be shown by a run that the figure does not move.
The run ends in SIGNOFF OPEN while the rows and parts in signoff/pending
stand.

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
the whole-modulator runs.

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

5. Mismatch
===========

The ``mismatch`` make target runs 30 fixed-seed samples of ``ota_ac`` and
``psrr`` at tt. Only the ``ota_ac`` half was run, as the ``ota_offset`` row
of the sign-off run (``signoff sim signoff/ponsig.toml ota_ac --corner tt
--samples 30``), with the results in the table below. The 30 ``psrr``
samples were not run. Every figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Range
     - Sigma
   * - Raw offset, larger of the two OTAs
     - 34.3 mV (sample 12)
     - 4.6 to 34.3 mV
     - 8.2 mV (of the larger magnitude)
   * - Raw offset, first integrator's OTA, signed
     - 34.3 mV
     - -32.1 to 34.3 mV
     - 16.8 mV
   * - Raw offset, second integrator's OTA, signed
     - 28.3 mV
     - -22.8 to 28.3 mV
     - 13.9 mV
   * - DC gain
     - 45.3 dB
     - 45.3 to 47.5 dB
     - 0.6 dB
   * - Loop phase margin
     - 89.0 deg
     - 89.0 to 89.1 deg
     - 0.04 deg

23 of the 30 samples miss the 10 mV limit. The PSRR figures of the sign-off
run's nine samples (three a corner) are 13.5 to 34.4 dB for the first
integrator and 10.8 to 29.6 dB for the channel, and none is a result,
because their floors read 12.0 to 31.4 dB against 65 dB. Without mismatch
the same record reads 56.0 to 89.3 dB for the first integrator. The
chopped DC mean with mismatch (``dc_mean_mismatch``, three samples at tt)
reads 0.78 % FS in every sample, the ideal loop's end-state term, so the
first OTA's offset no longer reaches it.

6. Crossings
============

The ``crossings`` make target runs ``ota_ac``, ``cmfb_loop``,
``clkgen_tran``, ``comparator_tran``, ``bootswitch_tran``, ``junction``,
``supply`` and ``startup`` at the four crossings of ``studies/crossings.toml``
(ff 0.9 V 70 C with low passives, ss 0.9 V 70 C with high passives, ss 0.9 V
0 C with low passives, ff 1.1 V 0 C with high passives). It has not been run
yet, and it stands in signoff/pending.
