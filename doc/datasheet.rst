=====================================
Ponsig datasheet
=====================================

1. Description
==============

Ponsig is the sensing-channel ADC of an implantable cardiac pacemaker on
SKY130. It is a single-bit, second-order, feed-forward switched-capacitor
delta-sigma modulator that runs from one 1.0 V cell (0.9 to 1.1 V) over 0 to
70 C, clocked at 16 kHz with an oversampling ratio of 32 for a 250 Hz band.
Its output is a bitstream on DOUT, which a sinc3 filter (section 11),
placed in the chip's 1.8 V digital domain behind the chip's level shifter,
decimates by 32 to 16-bit words at 500 Hz. A real-number SystemVerilog
model of the modulator (section 10) serves the chip's system simulation.

The loop is a CIFF structure with two delaying integrators. The first
integrator samples the input through bootstrapped NMOS switches onto Cs1
(1 pF a side) and integrates onto Ci1 (4 pF), so a1 = 1/4. The second
samples y1 onto Cs2 (0.25 pF) and integrates onto Ci2 (0.5 pF), so
a2 = 1/2. A resonator capacitor Cg (25.6 fF, g = 0.0064) feeds -g y2 back
into the first integrator and places the NTF zeros at 144 Hz. A passive
summer adds u, y1 and y2 in the ratio 1 : 8 : 8 in front of a StrongARM
comparator, whose bit selects VREFP or VREFN on Cs1 in the next phase.

Both integrators use the same bulk-driven PMOS folded-cascode OTA, whose
input devices each sit in their own n-well with the gate tied to VSSA and
the signal on the well. The wells are held at VCMI, a replica of the input
pair's source made in the bias cell. Each OTA carries two choppers, one on
its inputs at VCMI and one on its outputs at VCM, which swap together
every fourth clock (fs/8, a 2 kHz chop frequency), so every capacitor stays
outside them and the feedback sign holds in both states. At fs/2 the
loop's own bits at zero input alternate in step with the chop, so any
error that differs between the two chop states would reach the input as a
DC error that follows the supply (design notes, section 11). A
switched-capacitor CMFB sets each OTA's output common mode to VCM. The
comparator's bit reaches the DAC switches and DOUT through one bit latch,
transparent from the strobe until ph2 rises, so DOUT never changes outside
its window and always equals the bit that the DAC uses.

The block diagram is shown below. "ch" marks a chopper.

.. code-block:: text

                               +<--------------------- Cg, -g y2 ----------------------+
                               |                                                       |
                               +------- Ci1 -------+               +------- Ci2 -------+
                               v                   |               |                   |
    INP, INN +-> boot --> Cs1 -+-> ch > OTA1 > ch -+-- y1 --> Cs2 -+-> ch > OTA2 > ch -+-- y2
             |   switch    ^            CMFB       |                        CMFB       |
             |             |                       |                                   |
             |      VREFP or VREFN                 | c1 = 8                    c2 = 8  |
             |      by the bit (DAC)               v                                   |
             +----------------------------> passive summer <---------------------------+
                                                   |
                                                   v
                                         StrongARM + SR latch --> DOUT

    CLK   --> clock generator --> ph1, ph1d, ph2, ph2d, latch, chop, chopb
    IBIAS --> bias            --> pb, pc, nb, nc, VCMI
    DOUT  --> level shifter (the chip's, 1.8 V) --> sinc3, decimate by 32 --> data, valid

2. Pins
=======

The modulator's pins are listed in the table below, with the source that
every testbench drives them from. Full scale is VREFP - VREFN = 0.5 V
differential, and u = (INP - INN) / (VREFP - VREFN).

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Direction
     - Normal level
     - Minimum
     - Maximum
     - Bench source
   * - VDDA
     - analog supply
     - input
     - 1.0 V
     - 0.9 V
     - 1.1 V
     - ideal source, tied to VDDD (one cell)
   * - VDDD
     - digital supply
     - input
     - 1.0 V
     - 0.9 V
     - 1.1 V
     - ideal source, tied to VDDA (one cell)
   * - VSSA, VSSD
     - ground
     - supply
     - 0 V
     - 0 V
     - 0 V
     - ideal source
   * - INP, INN
     - analog
     - input
     - VCM +/- 0.125 V at half scale, +/- 0.25 V at full scale
     - 0 V
     - VDDA
     - 10 kOhm
   * - VREFP
     - analog reference
     - input
     - 0.75 V
     - not characterised
     - not characterised
     - 1 kOhm
   * - VREFN
     - analog reference
     - input
     - 0.25 V
     - not characterised
     - not characterised
     - 1 kOhm
   * - VCM
     - analog reference
     - input
     - 0.50 V
     - not characterised
     - not characterised
     - 1 kOhm
   * - IBIAS
     - bias current
     - input, current into the chip
     - 50 nA
     - not characterised
     - not characterised
     - current source, 100 MOhm in parallel
   * - CLK
     - digital
     - input
     - 16 kHz, 50 % duty, 20 ns edges
     - 0 V
     - VDDD
     - 1 kOhm
   * - DOUT
     - digital
     - output
     - VDDD logic; changes after each falling CLK edge, before ph2d
       rises (section 5.6), and holds until the next falling edge;
       sample it on the rising CLK edge
     - 0 V
     - VDDD
     - 100 fF load

The minimum and maximum are the operating range for the supplies and the
absolute limits for the input and clock pins. The references and the bias
current were simulated at their normal values only. The bootstrapped input
switch exceeds its 1.8 V limit with an input pin at VDDA (section 6.4).

3. Conditions and sources of the figures
========================================

Every figure was simulated at the three corners in the table below. Passives
are the kit's resistor and capacitor corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.0 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 0.9 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.1 V
     - 70 C
     - low

The first integrator's OTA, CMFB and capacitor array are drawn, and every
bench that holds them simulates their extracted netlists (capacitance only,
from Magic). The second integrator uses the same extracted OTA and CMFB.
Its capacitors, the bias cell, the choppers, the switches, the summer, the
comparator, the clock generator and the bootstrapped switches are simulated
from their schematics. Each table names its source.

The runs quoted in this datasheet are listed in the table below. Run CI is
the sign-off run of this revision, whose cells double every bias current,
add a bit latch in the comparator, divide the chop by eight with dynamic
latches and hold ph1d in each clock that swaps until the new chopper set
conducts. Runs B, S and O were made on the cells and benches of
commit bbad0fd after ``make extract``, and runs M, W and the noise budget
on those of commit 7e73d91. They were not rerun on this revision's cells,
so the block tables of sections 5 to 7 and the model figures of section 10
describe the earlier cells, chopped at fs/2, with half the bias current,
and section 4 supersedes them where a row gives the same figure.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - What it holds
   * - CI
     - ``signoff run signoff/ponsig.toml``, clean-clone CI of commit 3edede1
     - every row of section 4, worst figure over the corners and samples
   * - B
     - ``signoff sim signoff/ponsig.toml ota_ac cmfb_loop comparator_tran
       clkgen_tran bootswitch_tran --corner tt,ss_cold,ff_hot -j 2 --out
       build/blocks``
     - block figures of section 5, and 30 mismatch samples of ``ota_ac`` at
       each corner
   * - S
     - ``signoff sim signoff/ponsig.toml switch_table --corner
       tt,ss_cold,ff_hot -j 2 --out build/switches``
     - switch table of section 6 (schematic devices, bias cell for VCMI and
       nb)
   * - P
     - ``psrr_nominal`` at tt in run CI
     - closed-loop PSRR record of figure 1, without mismatch
   * - O
     - ``signoff sim studies/crossings.toml overstress --corner
       ff_hot,ff_high_cold_high --at over=0,1 -j 2 --out build/overstress``
       (``make overstress``)
     - bootstrapped switch at the pin limits (section 6.4)
   * - M-tt, M-ss, M-ff
     - ``signoff sim signoff/ponsig.toml model --corner tt`` (and
       ``ss_cold``, ``ff_hot``), one corner a run, on the cells and benches
       of commit 294ed2e after ``make extract``
     - model parameters, model figures and the transistor DC means compared
       with them (sections 7 and 10)
   * - W
     - ``make sweep`` (the ``model`` bench at ff_hot, then
       ``scripts/model_sweep.py``), on commit 294ed2e
     - model SNDR against input level and the model's spectrum at ff_hot
       (section 10)
   * - T
     - ``signoff sim signoff/ponsig.toml sinc3_sim``, on commit 294ed2e
     - sinc3 bench figures (section 11)
   * - F
     - ``signoff sim signoff/ponsig.toml sinc3_flow``, on commit 294ed2e
     - sinc3 flow figures (section 11)

4. Electrical characteristics
=============================

The table below gives each row of the specification and each budget row of
the design with the worst figure over the corners, from run CI, the model and
sinc3 rows included. Rows that are missed are marked
so, with their figure.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst figure
     - Where
     - Bench
     - Source
     - Status
   * - SNDR in 250 Hz, -4 dBFS 78.125 Hz tone, 1024 clocks
     - at least 50 dB
     - 59.4 dB
     - tt
     - ``mod_tone``
     - extracted core
     - met
   * - DC mean error at +/- half scale, 256 clocks
     - at most 2 % FS
     - 0.0004 % FS
     - ss_cold
     - ``mod_dc``
     - extracted core
     - met
   * - DC mean error with mismatch, three samples
     - at most 2 % FS
     - 0.0003 % FS
     - tt, sample 2
     - ``mod_dc``
     - extracted core
     - met
   * - Supply current, VDDA and VDDD
     - at most 2 uA
     - 1.14 uA
     - tt
     - ``supply``
     - extracted core
     - met
   * - Power-up to settled common modes and running bitstream
     - at most 2000 us
     - 1469 us
     - tt
     - ``startup``
     - extracted core
     - met
   * - First-integrator PSRR at 250 Hz, closed loop at u = 0, three mismatch samples
     - at least 45 dB
     - 45.9 dB
     - ss_cold, sample 3
     - ``psrr``
     - extracted core
     - met
   * - Channel PSRR at 250 Hz, both integrators, three mismatch samples
     - at least 45 dB
     - 37.9 dB
     - ff_hot, sample 2
     - ``psrr``
     - extracted core
     - missed
   * - Floor of the PSRR record, as a rejection
     - at least 65 dB
     - 57.4 dB
     - ss_cold, sample 2
     - ``psrr``
     - extracted core
     - missed
   * - First-integrator PSRR without mismatch
     - at least 45 dB
     - 55.4 dB
     - ss_cold
     - ``psrr_nominal``
     - extracted core
     - met
   * - First-integrator PSRR in AC, choppers held straight (printed for
       comparison)
     - 45 dB, not binding
     - 64.7 dB
     - ss_cold
     - ``psrr_ac``
     - extracted core
     - met
   * - DOUT changes outside the decision window, DC records
     - none
     - 0
     - every corner
     - ``mod_dc``
     - extracted core
     - met
   * - DOUT changes outside the decision window, tone record
     - none
     - 0
     - tt
     - ``mod_tone``
     - extracted core
     - met
   * - Chop slips of every whole-modulator record, DOUT glitches of the
       PSRR, model, start-up and supply records
     - none
     - 0
     - every corner and sample
     - ``mod_dc``, ``mod_tone``, ``psrr``, ``psrr_nominal``, ``model``,
       ``startup``, ``supply``
     - extracted core
     - met
   * - Share of each DAC step unsettled at the end of ph2, closed-loop fit
     - at most 1 %
     - 0.80 %
     - ss_cold
     - ``psrr_nominal``
     - extracted core
     - met
   * - Bit latch margin to ph2d, after setup and clock-to-output delay
     - at least 0 ns
     - 11.6 ns
     - ff_hot
     - ``bitlatch_tran``
     - schematic
     - met
   * - OTA DC gain
     - at least 38 dB
     - 52.7 dB
     - ff_hot
     - ``ota_ac``
     - extracted core
     - met
   * - Integrator loop phase margin
     - at least 60 deg
     - 85.3 deg
     - ff_hot
     - ``ota_ac``
     - extracted core
     - met
   * - CMFB loop phase margin, both integrators, both phases
     - at least 60 deg
     - 86.9 deg
     - ss_cold
     - ``cmfb_loop``
     - extracted core
     - met
   * - Raw OTA offset, worst of 30 samples
     - at most 10 mV
     - 7.4 mV
     - tt, sample 26
     - ``ota_ac``
     - extracted core
     - met
   * - Input-well junction current over tail current, worst kick
     - at most 1 %
     - 0.0021 %
     - ss_cold, 70 C
     - ``junction``
     - extracted core
     - met
   * - Peak bootstrapped gate, full-scale input
     - at most 1.8 V
     - 1.779 V
     - ff_hot
     - ``bootswitch_tran``
     - schematic
     - met
   * - Largest voltage across a bootstrap device
     - at most 1.8 V
     - 1.780 V
     - ff_hot
     - ``bootswitch_tran``
     - schematic
     - met
   * - Bootstrapped gate drive at 0.75 V input
     - at least 0.86 V
     - 0.865 V
     - ss_cold
     - ``bootswitch_tran``
     - schematic
     - met
   * - Input sampling error at the end of ph1d
     - at most 0.1 %
     - 0.0012 %
     - ff_hot
     - ``bootswitch_tran``
     - schematic
     - met
   * - Input switch leakage
     - at most 16 pA
     - 2.8 pA
     - ff_hot
     - ``bootswitch_tran``
     - schematic
     - met
   * - Clock non-overlap
     - at least 20 ns
     - 35 ns
     - ff_hot
     - ``clkgen_tran``
     - schematic
     - met
   * - Comparator sign at +/- 1 mV
     - correct
     - correct
     - every corner
     - ``comparator_tran``
     - schematic
     - met
   * - Peak SNDR in 250 Hz, -4 dBFS tone, 65536 clocks
     - at least 50 dB
     - 52.6 dB
     - ff_hot
     - ``model``
     - model
     - met
   * - Same, stretch at tt
     - at least 58 dB
     - 53.6 dB
     - tt
     - ``model``
     - model
     - missed
   * - Model against transistors, DC means corrected for the end state
     - at most 2 % FS
     - 0.122 % FS
     - ss_cold
     - ``model``
     - model and extracted core
     - met
   * - Sinc3 words against a direct convolution, and unknown outputs
       after reset
     - none
     - 0 of 2752
     - no corner
     - ``sinc3_sim`` (run T)
     - RTL
     - met
   * - Sinc3 worst slack, slow and fast Liberty corners
     - at least 0 ns
     - 0.70 ns and 0.16 ns
     - ss 100 C 1.60 V, ff -40 C 1.95 V
     - ``sinc3_flow`` (run F)
     - routed sky130hd netlist
     - met
   * - Sinc3 routing violations
     - none
     - 0
     - no corner
     - ``sinc3_flow`` (run F)
     - routed sky130hd netlist
     - met

The specification holds the supply current at tt only. The supply current
and the start-up time at each corner are given in the table below, from
run CI (extracted core). The current is averaged over 1 to 3 ms with the
modulator running, and start-up is counted in whole clocks of 62.5 us.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Supply current, VDDA and VDDD
     - 1.138 uA
     - 1.078 uA
     - 1.334 uA
   * - of which VDDA
     - 1.128 uA
     - 1.068 uA
     - 1.205 uA
   * - of which VDDD
     - 0.010 uA
     - 0.010 uA
     - 0.129 uA
   * - Power from the cell
     - 1.14 uW
     - 0.97 uW
     - 1.47 uW
   * - Current into the reference pins, sum of magnitudes
     - 9.5 nA
     - 10.7 nA
     - 8.6 nA
   * - Power-up to settled common modes and running bitstream
     - 1469 us
     - 1282 us
     - 1156 us

The 50 nA bias current and the reference currents come from outside the IP
and are not counted in the supply current.

The PSRR record is the whole modulator in closed loop at zero input, with
30 mV of 250 Hz ripple on the cell from 7.0 ms, fitted on its own bits.
Without mismatch at tt (run P, extracted core) it reads 92.8 dB for the
first integrator and 51.4 dB for the channel, against 45 dB, with a floor
of 80.3 dB. Over the nine mismatch samples of run CI the first integrator
reads 45.9 to 77.5 dB and the channel 37.9 to 57.7 dB, set by the second
integrator, with floors of 57.4 to 77.3 dB (design notes, section 11.1).
Figure 1 shows the sampled integrator states of run P, with the four-clock
bit pattern that the loop settles into at zero input.

.. figure:: images/psrr_record.png

   Figure 1. Differential y1 and y2 at the end of each ph2 in the
   closed-loop PSRR record, with the supply, run P (``psrr_nominal`` at tt,
   extracted core, fs/8 chopping), drawn by ``scripts/plot_datasheet.py``.

5. Block characteristics
========================

Every figure of this section is from run B. The OTA and CMFB benches
simulate the extracted OTA and CMFB with the bias cell from its schematic.
The comparator, clock generator and bootstrapped switch are schematic.

5.1 OTA
-------

Each integrator's OTA is measured in ph2 with its real capacitors and its
CMFB, and the loop is broken at the OTA inputs by voltage and current
injection. The first integrator's load is Ci1 = 4 pF in feedback, Cs1 = 1 pF
and Cg at its input and 0.15 pF of wiring on each output. The second
integrator's load is Ci2 = 0.5 pF, Cs2 = 0.25 pF and the same wiring. The
figures are listed in the table below. The OTA bandwidth is the DC gain
times the -3 dB frequency, because the input wells' feedthrough can keep the
open-loop gain above one.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Supply
     - 1.0 V
     - 0.9 V
     - 1.1 V
   * - DC gain, lower of the two OTAs
     - 58.8 dB
     - 58.9 dB
     - 50.1 dB
   * - Integrator loop phase margin, integrator 1
     - 86.6 deg
     - 87.1 deg
     - 86.2 deg
   * - Integrator loop phase margin, integrator 2
     - 86.3 deg
     - 86.8 deg
     - 86.4 deg
   * - Loop unity-gain frequency, integrator 1
     - 20.4 kHz
     - 19.8 kHz
     - 19.4 kHz
   * - Loop unity-gain frequency, integrator 2
     - 23.0 kHz
     - 23.1 kHz
     - 21.2 kHz
   * - OTA bandwidth (gain times -3 dB frequency), lower OTA
     - 53.0 kHz
     - 48.5 kHz
     - 54.2 kHz
   * - Current, one OTA
     - 191 nA
     - 183 nA
     - 202 nA
   * - of which tail
     - 146 nA
     - 140 nA
     - 155 nA
   * - Power, one OTA
     - 191 nW
     - 165 nW
     - 222 nW
   * - Raw input offset, worst of 30 samples
     - 7.21 mV
     - 7.31 mV
     - 7.69 mV
   * - Raw input offset, sigma of the larger magnitude
     - 1.65 mV
     - 1.69 mV
     - 1.56 mV
   * - DC gain, range over 30 samples
     - 57.8 to 59.5 dB
     - 57.7 to 59.7 dB
     - 48.4 to 50.9 dB
   * - Input common mode (VCMI)
     - 0.441 V
     - 0.573 V
     - 0.282 V
   * - Output common mode
     - 0.497 V
     - 0.495 V
     - 0.502 V

The offset row of the specification is held at tt only. Run B drew the same
30 fixed seeds at every corner. The loop gain and phase are plotted in
figure 2. Below about 10 Hz the loop gain falls, because the bench's DC
holders close the loop there.

.. figure:: images/ota_loop_gain.png

   Figure 2. Integrator loop gain and phase in ph2 at the three corners,
   run B (``ota_ac``, extracted OTA and CMFB), drawn by
   ``scripts/plot_datasheet.py``.

5.2 CMFB
--------

The CMFB is a switched-capacitor loop with 20 fF sense and 20 fF refresh
capacitors on each side. Its loop is measured on both integrators in both
phases, and the figures are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Phase margin, lowest of the four loops (integrator 2 in ph1)
     - 87.2 deg
     - 86.9 deg
     - 86.6 deg
   * - DC loop gain, range of the four loops
     - 32.0 to 34.4 dB
     - 31.8 to 34.3 dB
     - 30.7 to 33.0 dB
   * - Unity-gain frequency, range of the four loops
     - 9.3 to 31.0 kHz
     - 9.7 to 31.0 kHz
     - 9.0 to 31.0 kHz
   * - Output common mode against VCM = 0.50 V
     - 0.497 V
     - 0.495 V
     - 0.502 V
   * - Control voltage (cmc)
     - 0.440 V
     - 0.483 V
     - 0.382 V
   * - Power-up, output common mode within 10 mV of its final value
     - 971 us
     - 1285 us
     - 661 us

5.3 Comparator
--------------

The comparator is a StrongARM latch with lvt input devices, isolation
inverters and a NOR SR latch, clocked by the latch phase. Its figures are
listed in the table below, with inputs of +1 mV and -1 mV about 0.5 V,
each fed through 10 MOhm onto 0.45 pF as the summer's nodes are.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Decision at +1 mV and -1 mV
     - correct
     - correct
     - correct
   * - Delay at 1 mV
     - 31.7 ns
     - 155.7 ns
     - 10.7 ns
   * - Kickback, largest excursion of one input
     - 1.63 mV
     - 1.27 mV
     - 2.08 mV
   * - Kickback, differential
     - 0.36 mV
     - 0.22 mV
     - 0.51 mV
   * - Supply current
     - 1.7 nA
     - 1.4 nA
     - 15.6 nA

5.4 Bootstrapped switch
-----------------------

The input switch is an NMOS (W/L = 0.84/0.5) whose gate is boosted by
charge sharing from a 9.8 by 9.8 um MIM capacitor, so the gate sits at the
input plus about 0.95 VDDA during ph1d. The bench samples a full-scale
input through 10 kOhm onto 1 pF, with the opposite reference applied in the
other phase, and its figures are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Peak gate, full-scale input (limit 1.8 V)
     - 1.706 V
     - 1.615 V
     - 1.779 V
   * - Largest voltage across a device (limit 1.8 V)
     - 1.706 V
     - 1.615 V
     - 1.780 V
   * - Gate drive at a 0.75 V input (limit 0.86 V)
     - 0.955 V
     - 0.865 V
     - 1.028 V
   * - Gate drive at a 0.25 V input
     - 0.964 V
     - 0.873 V
     - 1.038 V
   * - On-resistance at 1 uA, 0.75 V input
     - 14.4 kOhm
     - 34.3 kOhm
     - 9.8 kOhm
   * - Sampling error at the end of ph1d (limit 0.1 %)
     - 0.00002 %
     - 0.00004 %
     - 0.0012 %
   * - Off leakage, 0.75 V across (limit 16 pA)
     - 0.83 pA
     - 0.76 pA
     - 2.84 pA
   * - Supply current, one switch
     - 0.19 nA
     - 0.12 nA
     - 1.05 nA

5.5 Chopper
-----------

Each chopper is four lvt transmission gates (NMOS 0.42/0.15, PMOS
0.42/0.35), each set driven from its own local inverter, so both sets are
off while chop and chopb are both low. The input chopper sits at VCMI and
the output chopper at VCM. Their figures are listed in the table below, the
gates' resistance and leakage from run S and the chop timing from run B
(``clkgen_tran``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Chop frequency (swap every fourth clock)
     - 2 kHz
     - 2 kHz
     - 2 kHz
   * - On-resistance, input chopper at VCMI
     - 292 kOhm
     - 428 kOhm
     - 8.1 kOhm
   * - On-resistance, output chopper at VCM
     - 192 kOhm
     - 1.52 MOhm
     - 36.9 kOhm
   * - Off leakage at VCMI, 0.25 V across
     - 0.62 pA
     - 0.87 pA
     - 7.9 pA
   * - Off leakage at VCM, 0.25 V across
     - 0.66 pA
     - 0.61 pA
     - 7.9 pA
   * - Break-before-make gap (chop and chopb both low)
     - 142 ns
     - 1192 ns
     - 37 ns
   * - Chop edge after ph2d falls
     - 136 ns
     - 1225 ns
     - 29 ns
   * - Time left before ph1d falls
     - 30.9 us
     - 28.8 us
     - 31.2 us

5.6 Clock generator
-------------------

The clock generator makes ph1 and ph2 with their complements, the delayed
phases ph1d and ph2d, the comparator's latch phase and the chop pair from
CLK. Its figures are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Non-overlap, smallest gap between the ph1 and ph2 families (limit
       20 ns)
     - 141 ns
     - 1199 ns
     - 36 ns
   * - Delay of ph1d after ph1, falling edges
     - 55.7 ns
     - 459 ns
     - 13.6 ns
   * - Delay of ph2d after ph2, falling edges
     - 55.7 ns
     - 456 ns
     - 12.8 ns
   * - Latch phase after ph1d falls
     - 23 ns
     - 202 ns
     - 5.5 ns
   * - Latch phase ends before ph1 rises
     - 205 ns
     - 1694 ns
     - 53 ns
   * - Skew between ph1 and its complement
     - 0.9 ns
     - 8.9 ns
     - 0.2 ns
   * - Supply current
     - 18.8 nA
     - 16.6 nA
     - 101 nA

The clock generator draws 101 nA at ff_hot, mostly leakage at 70 C, against
the 20 nA budgeted at tt. The supply row is still met (section 4).

The chop divider is a synchronous three-bit counter of dynamic latches,
each storage node loaded with 100 fF of MIM and rewritten every clock, so
chop swaps every fourth clock, early in ph1, with a break-before-make gap
between the two chopper sets. In a clock that swaps, ph1d rises only once
the new set conducts, so that the sampling capacitors never load the
integrator outputs while the OTAs are cut off from them. This delays ph1d
by 0.21 us at tt, 1.58 us at ss_cold and 0.05 us at ff_hot in those clocks
(a record of the ``clkgen_tran`` circuit with ph1d saved, schematic).

6. Switches
===========

6.1 Switch table
----------------

Every switch type of the modulator is listed in the table below, with its
on-resistance at ss_cold and its off leakage at ff_hot. A switch alone is
not a subcircuit, so ``benches/switch_table.sp`` copies each device from its
cell with the same flavour, size and junction areas, takes VCMI and nb from
the bias cell at each corner, and reads the on-resistance with 1 mV across
the switch and the leakage with 0.25 V across it (0.5 V for the DAC
switches, which hold the other reference), the worse of the two signs. The
leakage includes the held side's drain junction. All figures are from run S
except those of the bootstrapped switch, which are from run B
(``bootswitch_tran``). Sizes are W/L in um.

.. list-table::
   :header-rows: 1

   * - Switch
     - Cells and function
     - Devices
     - Level
     - Capacitor
     - On-resistance at ss_cold
     - Leakage at ff_hot
   * - Bootstrapped input
     - bootswitch: INP and INN onto Cs1 in ph1d
     - nfet_01v8 0.84/0.5, gate boosted
     - 0.25 to 0.75 V
     - Cs1, 1 pF
     - 34.3 kOhm (0.75 V)
     - 2.84 pA
   * - Top plate, integrator 1
     - switches1: Cs1 top plates to VCMI in ph1 and to the virtual grounds in
       ph2
     - pfet_01v8_lvt 1/0.35
     - VCMI (0.57 V)
     - Cs1, 1 pF
     - 163 kOhm
     - 1.09 pA
   * - Top plate, integrator 2
     - int2: Cs2 top plates to VCMI and to the virtual grounds
     - pfet_01v8_lvt 0.42/0.35
     - VCMI (0.57 V)
     - Cs2, 0.25 pF
     - 428 kOhm
     - 1.08 pA
   * - DAC, VREFP
     - switches1: Cs1 bottom plates to VREFP in ph2d
     - pfet_01v8_lvt 2/0.35
     - 0.75 V
     - Cs1, 1 pF
     - 15.6 kOhm
     - 29.9 pA
   * - DAC, VREFN
     - switches1: Cs1 bottom plates to VREFN in ph2d
     - nfet_01v8_lvt 1/0.15
     - 0.25 V
     - Cs1, 1 pF
     - 228 kOhm
     - 0.94 pA
   * - Transmission gate at VCM
     - switches1 (Cg bottom plates to y2 and VCM), int2 (Cs2 bottom plates
       to y1 and VCM), adder (y1, y2 and VCM branches, sum-node reset),
       chopper (output side), cmfb (sense and refresh plates to the outputs
       and VCM)
     - nfet_01v8_lvt 0.42/0.15 and pfet_01v8_lvt 0.42/0.35
     - VCM (0.50 V)
     - up to Cs2, 0.25 pF
     - 1.52 MOhm
     - 7.94 pA
   * - Transmission gate at VCMI
     - chopper (input side)
     - as above
     - VCMI (0.57 V)
     - in series with the OTA inputs
     - 428 kOhm
     - 7.86 pA
   * - Transmission gate at nb
     - cmfb (refresh plates to nb and to cmc)
     - as above
     - nb (0.49 V)
     - 20 fF
     - 1.96 MOhm
     - 1.34 pA
   * - Transmission gate over the input range
     - adder (u branch onto its 25 fF unit)
     - as above
     - 0.25 to 0.75 V
     - 25 fF
     - 1.52 MOhm (0.50 V); 1.01 MOhm at 0.25 V, 84 kOhm at 0.75 V
     - 7.94 pA

The levels in the table are those of ss_cold. VCMI reads 0.44 V at tt and
0.28 V at ff_hot, and nb 0.44 V and 0.38 V, where the same switches read
the figures of run S at those corners.

6.2 Settling
------------

The slowest switch is the transmission gate at VCM, whose 1.52 MOhm at
ss_cold on Cs2 gives a time constant of 0.38 us. A 0.1 % settling takes
seven time constants, 2.7 us, against a phase of about 30 us. The top-plate
and DAC switches of the first integrator give 0.16 us and 0.23 us on Cs1.
The integrators' own settling is set by their OTAs (section 5.1), not by
the switches.

6.3 Leakage
-----------

A charge held for half a period (31.25 us) moves by 0.1 % of full scale
(0.5 mV) under a leakage of 16 pA per pF. In normal operation every switched
capacitor is driven in both phases, so the nodes that hold a charge for
half a period are the virtual grounds in ph1 and the summer's sum nodes
from the fall of ph2 until the comparator fires. The first integrator's
virtual grounds see the off top-plate switch, 1.09 pA against Ci1 (4 pF),
0.002 % of full scale. The second integrator's see 1.08 pA against Ci2
(0.5 pF), 0.014 % of full scale. The chopper's off set joins two nodes at
nearly the same level, so its leakage with 0.25 V across (section 5.5) is a
bound. The
sum nodes see 7.94 pA from the reset gates against about 0.43 pF, 0.12 % of
full scale at the comparator input, where an error is noise-shaped like the
comparator's offset. The DAC switch to VREFP leaks 29.9 pA at ff_hot with
0.5 V across it, but only into a bottom plate that the input switch drives
at the same time.

6.4 Bootstrapped switch at the pin limits
-----------------------------------------

``benches/overstress.sp`` is the bootstrapped switch bench with the input
pins moved to their absolute limits. The figures of run O are listed in the
table below, with the limit of 1.8 V on the gate and across every device
(``boot_gate`` and ``boot_stress``). ff_high_cold_high is the crossing at
ff, 1.1 V, 0 C with high passives (design notes, section 6).

.. list-table::
   :header-rows: 1

   * - Input pins
     - Corner
     - Peak gate
     - Largest voltage across a device
     - Verdict
   * - VCM +/- 0.25 V (full scale)
     - ff_hot
     - 1.779 V
     - 1.780 V
     - met
   * - VCM +/- 0.25 V (full scale)
     - ff_high_cold_high
     - 1.804 V
     - 1.805 V
     - missed
   * - VDDA and 0 V (absolute limits)
     - ff_hot
     - 2.117 V
     - 2.122 V
     - missed
   * - VDDA and 0 V (absolute limits)
     - ff_high_cold_high
     - 2.147 V
     - 2.149 V
     - missed

The boost adds about 0.95 VDDA to the input, so an input at VDDA puts the
gate near 1.95 VDDA. A ratio low enough to keep that under 1.8 V at 1.1 V
(0.64) would leave far less than the 0.86 V of drive needed at 0.9 V, so
the input pins' absolute maximum of VDDA is not safe for the bootstrapped
switch as designed. The input at 0 V stays within the limit at
both corners (1.309 V and 1.364 V).

7. Noise budget
===============

The in-band noise of each source is given in the table below, referred to
the differential input, per clock and in the 250 Hz band, from
``scripts/noise_budget.py`` on the parameter files of runs M-tt, M-ss and
M-ff. The OTA figures are .noise estimates: ngspice .noise runs of each OTA
in its integrator in ph2 (benches/model_ota.sp, extracted OTA), whose
input-referred density is read at 7.9 kHz, next to the 8 kHz chop rate of
the revision that made these runs (commit 7e73d91, fs/2). They were not
rerun at fs/8, where the flicker noise moves to 2 kHz, still outside the
band but where the OTA's density is higher.
kT/C is computed from the capacitors that benches/model_caps.sp measures.
Sources at the first integrator's input keep 1/32 of their power in the
band; those at the second integrator's input are divided by the first
integrator's gain as well. The quantization noise is that of the ideal
difference equations for the -4 dBFS tone over 65536 clocks. These are
estimates of a clocked circuit, not transient noise runs.

.. list-table::
   :header-rows: 1

   * - Source
     - Per clock at tt
     - In band at tt
     - In band at ss_cold
     - In band at ff_hot
   * - kT/C of Cs1
     - 89.2 uV
     - 15.8 uV
     - 14.2 uV
     - 18.0 uV
   * - kT/C of Cg
     - 14.4 uV
     - 2.5 uV
     - 2.3 uV
     - 2.8 uV
   * - First OTA, thermal (.noise estimate)
     - 204.7 uV
     - 36.2 uV
     - 32.6 uV
     - 40.0 uV
   * - kT/C of Cs2
     - 178.3 uV
     - 7.2 uV
     - 6.4 uV
     - 8.2 uV
   * - Second OTA, thermal (.noise estimate)
     - 472.9 uV
     - 19.0 uV
     - 16.4 uV
     - 22.0 uV
   * - Both OTAs, flicker (.noise estimate)
     - moved to the chop frequency
     - outside the band
     - outside the band
     - outside the band
   * - Circuit noise, root sum of squares
     - not given per clock
     - 44.5 uV
     - 39.7 uV
     - 49.8 uV
   * - Quantization noise, ideal loop
     - not given per clock
     - 281.0 uV
     - 281.0 uV
     - 281.0 uV

The densities behind the OTA rows are given in the table below, from the
same runs. The 1/f coefficient K gives a density of sqrt(K / f).

.. list-table::
   :header-rows: 1

   * - Figure (.noise estimate)
     - tt
     - ss_cold
     - ff_hot
   * - First OTA, white density at 7.9 kHz
     - 1.14 uV/rtHz
     - 1.04 uV/rtHz
     - 1.30 uV/rtHz
   * - Second OTA, white density at 7.9 kHz
     - 2.49 uV/rtHz
     - 2.15 uV/rtHz
     - 3.00 uV/rtHz
   * - First OTA, 1/f coefficient K, from 10 Hz
     - 2.48e-10 V2
     - 2.20e-10 V2
     - 3.02e-10 V2
   * - Second OTA, 1/f coefficient K, from 10 Hz
     - 1.17e-09 V2
     - 9.29e-10 V2
     - 1.61e-09 V2

The first OTA's flicker corner lies near 190 Hz at tt, inside the band.
Without the choppers its flicker noise from 1 to 250 Hz would add about
37 uV, as much as its white noise. The .noise run is of the whole OTA, so
the folding sinks' flicker noise is included. The circuit noise lies at least
15 dB under the quantization noise at every corner, so the loop's own noise sets
the SNDR of section 10.

8. Mismatch and crossings
=========================

8.1 Mismatch
------------

Thirty fixed-seed samples of ``ota_ac`` and ``psrr`` at tt were run on the
schematic (``make mismatch``, design notes, section 5). Their figures are
listed in the table below, beside those of the extracted core where they
were rerun.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, 30 samples at tt
     - Extracted core
   * - Raw offset, larger of the two OTAs
     - 5.81 mV worst, sigma 1.46 mV
     - 7.36 mV worst at tt (run CI); 7.31 mV at ss_cold and 7.69 mV at
       ff_hot with half the bias current (run B), 30 samples each
   * - DC gain, lower of the two OTAs
     - 57.7 to 59.3 dB
     - 52.7 to 59.0 dB over the corners, without mismatch (run CI)
   * - Loop phase margin
     - 86.7 to 87.0 deg
     - 86.3 to 86.5 deg at tt (run B)
   * - First-integrator PSRR
     - 26.1 to 67.2 dB; 15 samples under 45 dB
     - 45.9 dB worst of 9 closed-loop samples over the corners (run CI)
   * - Channel PSRR
     - 20.3 to 57.2 dB; 24 samples under 45 dB
     - 37.9 dB worst of 9 closed-loop samples (run CI)
   * - Floor of the PSRR record
     - 23.8 to 91.2 dB; 23 floors under 65 dB
     - 57.4 dB worst of 9 closed-loop samples (run CI)

The 30 PSRR samples were not rerun on the extracted core. The schematic's
samples came from the forced-bit record, whose phase divider slipped in
simulation (design notes, section 4.26), so they are not a result, and
the nine closed-loop samples of run CI are too few to stand for the 30.

8.2 Crossings
-------------

The short benches were run once, without mismatch, at four crossings of
process, supply, temperature and passives outside the three corners
(``make crossings``, design notes, section 6), on the schematic. The
figures that miss a limit are listed in the table below. Every other figure
of those runs met its limit.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - Crossing
     - Figure
   * - Peak bootstrapped gate (at most 1.8 V)
     - ff, 1.1 V, 0 C, high passives
     - 1.804 V
   * - Largest voltage across a bootstrap device (at most 1.8 V)
     - ff, 1.1 V, 0 C, high passives
     - 1.805 V
   * - Bootstrapped gate drive at 0.75 V (at least 0.86 V)
     - ff, 0.9 V, 70 C, low passives
     - 0.851 V
   * - Bootstrapped gate drive at 0.75 V (at least 0.86 V)
     - ss, 0.9 V, 0 C, low passives
     - 0.855 V

The boost is a charge share, and meeting both bootstrap limits over the
crossings needs its ratio between 0.9545 and 0.9556, while the gate's
parasitic load moves it from 0.946 to 0.957, so a clamped or regulated
boost is needed. Only the bootstrap figures have been rerun since, by run O,
which reads the same 1.804 V and 1.805 V. The other crossings were not rerun
with the first integrator's core extracted.

9. Layout
=========

The first integrator's OTA, CMFB and capacitor array are drawn by the Magic
scripts in layout/ from the kit's device generators. Each is signed off
alone by its own configuration (DRC in Magic and KLayout, LVS, and one row
on its extracted netlist at the three corners), and the table below gives
the clean-clone CI run of commit d4cc689. The same OTA and CMFB serve the
second integrator. The other blocks are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Row on the extracted cell
     - Worst figure
   * - ota
     - 11894 um2 (137.0 by 86.8 um)
     - DC gain, at least 38 dB
     - 50.1 dB at ff_hot
   * - cmfb
     - 398 um2
     - CMFB loop phase margin, at least 60 deg
     - 86.5 deg at ff_hot
   * - caparray1
     - 22779 um2
     - a1 = Cs1/Ci1 against 1/4, within 0.5 %
     - -0.0013 % at ss_cold

The OTA's input pair stands in a column of six n-wells (dummy, A, B, B, A,
dummy), whose end dummies sit on VSSA. The NMOS and PMOS regions have their
own guard rings. The capacitor array holds Cs1 and Ci1 of both sides in a
point-symmetric pattern inside a ring of dummy units, with Cg below it.

.. figure:: images/ota_layout.png

   Figure 3. OTA.

.. figure:: images/cmfb_layout.png

   Figure 4. CMFB.

.. figure:: images/caparray1_layout.png

   Figure 5. First integrator's capacitor array.

10. Real-number model
=====================

model/ponsig_model.sv is a real-number SystemVerilog model of the
modulator for the chip's system simulation. It clocks the difference
equations of the loop once a clock, in full-scale units, with both
integrators chopped at fs/8 and each OTA's raw offset stepping its output
at every swap, each integrator's finite DC gain, virtual-ground
capacitance, settling and slew within ph2 and output swing, a comparator
with offset and hysteresis, and noise drawn from a fixed seed: kT/C of
every sampling capacitor and the OTAs' thermal and flicker noise from
.noise runs (section 7). With its parameter file empty it is the ideal
loop, and a test shows it bit for bit equal to the ideal difference
equations over a record. model/ponsig_run.sv runs it over an input file
and writes the bits and both states.

The ``model`` bench simulates the blocks at its corner, writes the
parameter file, runs the model over the -4 dBFS 78.125 Hz tone for 65536
clocks with the offsets of the worst of 30 mismatch samples, and compares
its DC means at plus and minus half scale over 256 clocks with those of
the transistor modulator, simulated in the same bench. The means are
corrected for the first integrator's end state, and the plain means are
printed beside them. The figures of runs M-tt, M-ss and M-ff are listed in
the table below; the source is the model, with parameters from the
extracted OTA, CMFB and capacitor array and the other blocks' schematics,
and the transistor means are from the same netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Peak SNDR in 250 Hz, -4 dBFS tone, 65536 clocks (``sndr_model``)
     - at least 50 dB
     - 54.6 dB
     - 54.6 dB
     - 52.0 dB
   * - Same, stretch at tt (``sndr_model_typ_stretch``)
     - at least 58 dB
     - 54.6 dB, missed
     - tt only
     - tt only
   * - Model against transistors, corrected DC means (``model_agreement``)
     - at most 2 % FS
     - 0.205 % FS
     - 0.189 % FS
     - 0.285 % FS
   * - Corrected mean at + half scale, transistors and model
     - none set
     - 0.4980, 0.5000
     - 0.4981, 0.5000
     - 0.4973, 0.5001
   * - Corrected mean at - half scale, transistors and model
     - none set
     - -0.4980, -0.5000
     - -0.4988, -0.5000
     - -0.4971, -0.5000
   * - Plain mean at + half scale, transistors and model
     - none set
     - 0.4922, 0.5000
     - 0.5000, 0.5000
     - 0.4922, 0.5000
   * - Plain mean at - half scale, transistors and model
     - none set
     - -0.4922, -0.5000
     - -0.5000, -0.5000
     - -0.4922, -0.5000
   * - Raw offsets of the worst sample, OTA1 and OTA2
     - none set
     - -3.52 mV, 7.21 mV
     - -3.61 mV, 7.31 mV
     - -0.48 mV, 7.69 mV

The parameters behind these figures, and the model runs that separate
their effects, are given in the design notes (section 8). The model's SNDR
lies under the ideal loop's 58.0 dB over the same record mostly because of
the second OTA's offset: at each chop swap its output steps by (1 + cp2)
2 Vos, where cp2 = 2.1 to 2.7 is the OTA's input capacitance over Ci2, and
the summer weights y2 by 8. Without offsets the model reads 58.3 dB at tt.
The stretch row is missed and listed in signoff/pending.
The specification's row ``model_agreement`` is read from the ``mod_dc``
bench, which does not print the comparison yet, so that row is listed in
signoff/pending; the figures above are the ``model`` bench's.

10.1 SNDR against level
-----------------------

``make sweep`` runs the ``model`` bench at the worst corner of runs M,
ff_hot, and then ``scripts/model_sweep.py``, which runs the model with that
corner's parameters and the worst sample's offsets over the 78.125 Hz tone
for 65536 clocks at each level from -60 to 0 dBFS (run W, on this
revision). Its figures are given in the table below; the source is the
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

Figures 6 and 7 show the SNDR against level and the spectrum at -4 dBFS.

.. figure:: images/model_sndr_level.png

   Figure 6. Model SNDR in 250 Hz against input level at ff_hot, run W,
   drawn by ``scripts/model_sweep.py``.

.. figure:: images/model_spectrum.png

   Figure 7. Model spectrum of the -4 dBFS tone at ff_hot, 65536 clocks,
   Blackman window, run W, drawn by ``scripts/model_sweep.py``, at fs/2
   on the cells of commit 7e73d91. The line at 8 kHz is the choppers'
   offset step, which sits at 2 kHz with the fs/8 chop.

11. Sinc3 decimator
===================

rtl/sinc3.sv is a sinc3 filter that decimates the bitstream by 32 to
500 Hz. It is synthesisable SystemVerilog for the chip's 1.8 V digital
domain, and takes DOUT through the chip's level shifter, which is not part
of this IP. Its ports are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - the modulator's CLK at 16 kHz, level-shifted; DOUT is sampled on its
       rising edge
   * - rst_n
     - input
     - 1
     - synchronous reset, active low
   * - dout
     - input
     - 1
     - the modulator's bit, level-shifted
   * - data
     - output
     - 16, signed
     - the filtered word, from -16384 (all bits 0) to +16384 (all bits 1)
   * - valid
     - output
     - 1
     - high for one clock when a new word is in data, once every 32 clocks

The filter's transfer function is ((1 - z^-32) / (1 - z^-1))^3, with three
16-bit integrators at the bit rate and three combs at the word rate. The
integrators wrap modulo 2^16, which the combs undo, because the output range
of 32^3 = 32768 fits the 16 bits. A word registered at rising edge k holds
the bits sampled at edges k - 3 to k - 96: three clocks of latency before
the 94-tap kernel, whose group delay is 46.5 clocks. The first three words
after a reset span fewer than 94 sampled bits and are not full outputs. The filter's response
falls by 3 dB at 131 Hz and by 11.8 dB at 250 Hz, the edge of the band and
the word rate's Nyquist frequency, so a later filter of the chip at the
word rate corrects the droop and sets the final band.

The figures of the bench and the flow are listed in the table below, from
runs T (``signoff sim signoff/ponsig.toml sinc3_sim``) and F (``signoff sim
signoff/ponsig.toml sinc3_flow``) of commit 294ed2e.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Run
   * - Words that differ from the direct convolution of the same bits, and
       unknown outputs after reset
     - none
     - 0
     - T
   * - Words checked
     - at least 64
     - 2752
     - T
   * - Worst slack, setup or hold, slow corner (ss, 100 C, 1.60 V)
     - at least 0 ns
     - 0.70 ns (hold; setup 29243 ns)
     - F
   * - Worst slack, setup or hold, fast corner (ff, -40 C, 1.95 V)
     - at least 0 ns
     - 0.16 ns (hold; setup 29248 ns)
     - F
   * - Routing violations
     - none
     - 0
     - F
   * - Cells after synthesis, of which flip-flops
     - none set
     - 778, 118
     - F
   * - Placed area, utilisation
     - none set
     - 7994 um2, 53 %
     - F

The flow is the kit's stock OpenROAD flow on sky130hd with a 5 % derate,
the 62.5 us clock and DOUT timed from the falling edge, when the
modulator's latch opens (flow/sinc3.sdc). The testbench drives the filter
with the ideal model's bits over a tone, two DC levels and a ramp, with two
resets in mid-record.

12. Comparison with the published design
========================================

Ponsig adapts "A 0.8 V 816 nW Delta-Sigma Modulator for Cardiac
Pacemakers" (H. Lee, D. Heo, J. Roh, 2008, title in translation). Each
change is listed in the table below with its reason. The published figures
are measured on silicon, and Ponsig's are simulated. The figure of merit is
that of the published design's Table 3 and equation 13,
FOM = DR + 10 log(BW / P).

.. list-table::
   :header-rows: 1

   * - Item
     - Published design
     - Ponsig
     - Reason
   * - Process
     - 0.18 um CMOS, 1 poly, 4 metal (section III)
     - SKY130
     - The project's process.
   * - Supply
     - 0.8 V (the English abstract gives 0.9 V for the dynamic range)
     - 1.0 V, 0.9 to 1.1 V, 0 to 70 C
     - One cell over its whole range, as the specification sets it.
   * - Order and loop
     - third order, distributed feed-forward, three integrators and one
       resonator (section II.1)
     - second order, CIFF, two delaying integrators, resonator Cg and a
       passive summer
     - With OSR 32 a second-order loop meets the 50 dB SNDR row (59.4 dB at
       tt, section 4) with one OTA fewer.
   * - Coefficients
     - a1, a2, a3 and g1 of its Fig. 1, whose values are not in the text
     - a1 = 1/4, a2 = 1/2, g = 0.0064, c1 = 8, c2 = 8
     - The NTF zeros sit at fB/sqrt(3) = 144 Hz. The STF is 1, so the
       integrators carry only shaped quantization noise.
   * - Clock and OSR
     - 10 kHz, OSR 20, 250 Hz band
     - 16 kHz, OSR 32, 250 Hz band
     - The second-order loop needs the larger OSR, and the sinc3 decimates
       by a power of two.
   * - Chopping
     - none
     - both OTAs, with input and output choppers swapping every fourth
       clock (fs/8)
     - The first OTA's offset is integrated like an input. Unchopped, the DC
       mean error read 3.9 to 7.0 % FS (design review, S2). At fs/2 the
       loop's own bits at zero input lock to the chop, so fs/8 is used
       (design notes, section 11).
   * - Input devices
     - gate biased for strong inversion, signal on the bulk (section II.2.a)
     - gate tied to VSSA, each device in its own n-well, weak inversion
     - Every device stays in weak inversion inside 0.9 V at the slow and
       cold corner, on the 50 nA bias.
   * - Input common mode
     - VCM 400 mV, VCMC 485 mV (Table 2)
     - VCMI 0.44 V at tt, 0.57 V at ss_cold and 0.28 V at ff_hot (run B),
       below the 0.65 V named in the specification
     - The input devices are sized for body transconductance
       (pfet_01v8_lvt, W/L = 0.4). VCMI is a replica of the pair's source,
       so each well stays close to its source at any level.
   * - Bias
     - not described in the text
     - 50 nA into IBIAS from outside
     - The specification supplies the bias current from outside the IP.
   * - Input switch
     - bootstrapped switch on ph1d (section II.2.b)
     - bootstrapped NMOS with a charge-sharing boost of about 0.95 VDDA
     - SKY130's 1.8 V devices limit the boosted gate to 1.8 V at 1.1 V
       (section 6.4).
   * - DAC references
     - VCC and ground (section II.2.c)
     - VREFP = 0.75 V and VREFN = 0.25 V from pins
     - The specification's pins define them.
   * - OTA
     - bulk-driven folded cascode, 45 dB, 49 kHz, 90 deg, 680 fF, 400 nW
       at 0.8 V (Table 1)
     - bulk-driven PMOS folded cascode, 50.1 to 58.9 dB, 48 to 54 kHz,
       loop margin at least 86 deg, 165 to 222 nW (section 5.1)
     - Same topology, with each input device in its own n-well.
   * - CMFB
     - switched capacitor, 86 deg (Table 2)
     - switched capacitor, 20 fF, at least 86.9 deg (section 4)
     - Same topology.
   * - SNDR, -4 dB tone at 78.125 Hz
     - 48.19 dB, measured with 64K points
     - 59.4 dB at tt (run CI, extracted core, 1024 clocks); 53.6 dB at tt
       and 52.6 dB at ff_hot from the model over 65536 clocks with the worst
       mismatch sample's offsets (run CI)
     - Result. The transistor record holds 1024 clocks, and the model's
       65536, the length of the published record.
   * - Power
     - 816 nW at 0.8 V
     - 1.14 uW at tt, 0.97 to 1.47 uW over the corners (run CI)
     - The bias and reference currents come from outside and are not
       counted.
   * - Dynamic range
     - 49 dB
     - 58.0 dB at ff_hot (run W, model)
     - Result, from the model's level sweep (section 10.1).
   * - FOM
     - 133.9 dB (Table 3)
     - 141.4 dB, from the model's dynamic range at ff_hot (run W, earlier
       cells) and 1.14 uW at tt (run CI)
     - The corners of the two figures differ, and Ponsig's power leaves out
       the bias and reference currents that come from outside.
   * - Core area
     - 1000 by 500 um
     - not measured
     - Only the first integrator's core is drawn.
