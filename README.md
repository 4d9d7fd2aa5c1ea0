# Ponsig

Ponsig is the sensing-channel ADC of an implantable cardiac pacemaker on
SKY130. It is a single-bit, second-order, feed-forward switched-capacitor
delta-sigma modulator whose two integrators use bulk-driven PMOS
folded-cascode OTAs, each chopped at half the clock rate. It runs from one 1.0 V cell (0.9 to 1.1 V) over 0 to
70 C, clocked at 16 kHz with OSR 32 for a 250 Hz band. The clock, the DAC
reference pins and a 50 nA bias current come from outside the IP. The
design adapts "A 0.8 V 816 nW Delta-Sigma Modulator for Cardiac
Pacemakers" (H. Lee, D. Heo, J. Roh, 2008, title in translation).

## 1. Block diagram

The loop is a CIFF structure with two delaying integrators, a resonator
capacitor Cg and a passive summer in front of a StrongARM comparator.

```
              +-------------------------------------------------+
              |                    Cg (-g y2)                   |
              v                                                 |
 INP/INN --+--> [bootstrapped  ]--> integrator1 --y1--> integrator2 --y2--+
           |    [switches, Cs1 ]    a1 = 1/4            a2 = 1/2          |
           |          ^                 |                                 |
           |          | VREFP/VREFN     | c1 = 8                  c2 = 8  |
           |          |  (DAC)          v                                 v
           +----------+-----------> passive summer <----------------------+
                      |                 |
                      |                 v
                      +-------- StrongARM + SR latch --> DOUT
 CLK --> clkgen (ph1, ph1d, ph2, ph2d, latch)
 IBIAS --> bias (pb, pc, nb, nc, VCMI)
```

## 2. Results

Every figure below comes from the schematic, because no block is drawn yet,
and was made by the whole sign-off run `signoff run signoff/ponsig.toml`,
which also writes them to build/signoff/ponsig/spec/table.md. Rows not met,
and parts not built yet, are listed in signoff/pending.

The table below gives each row of the specification and each budget row of
the design, with the worst figure over the corners (tt, ss_cold at 0.9 V and
0 C, ff_hot at 1.1 V and 70 C) and the bench that made it.

| Row | Limit | Worst figure | Where | Bench | Status |
|---|---|---|---|---|---|
| SNDR in 250 Hz, -4 dBFS 78.125 Hz tone, 1024 clocks | at least 50 dB | 56.6 dB | tt | mod_tone | met |
| OTA DC gain | at least 38 dB | 50.1 dB | ff_hot | ota_ac | met |
| Integrator loop phase margin | at least 60 deg | 86.7 deg | ff_hot | ota_ac | met |
| CMFB loop phase margin, both integrators, both phases | at least 60 deg | 86.4 deg | ff_hot | cmfb_loop | met |
| First-integrator PSRR at 250 Hz, chopped, three mismatch samples | at least 45 dB | 26.1 dB | tt, sample 2 | psrr | missed, pending |
| Channel PSRR at 250 Hz, both integrators, three mismatch samples | at least 45 dB | 20.3 dB | tt, sample 2 | psrr | missed, pending |
| Floor of the PSRR record, as a rejection | at least 65 dB | 28.5 dB | tt, sample 2 | psrr | missed, pending |
| First-integrator PSRR without mismatch | at least 45 dB | 41.9 dB | ss_cold | psrr_nominal | missed, pending |
| Raw OTA offset, worst of 30 samples | at most 10 mV | 5.8 mV | tt, sample 8 | ota_ac | met |
| Input-well junction current over tail current, worst kick | at most 1 % | 0.00043 % | ss_cold, 70 C | junction | met |
| DC mean error at +/- half scale, 256 clocks | at most 2 % FS | 0.78 % FS | tt | mod_dc | met |
| DC mean error with mismatch, three samples | at most 2 % FS | 0.78 % FS | tt, sample 1 | mod_dc | met |
| DOUT changes outside the decision window, DC records | none | 20 | ss_cold | mod_dc | missed, pending |
| DOUT changes outside the decision window, tone record | none | 16 | tt | mod_tone | missed, pending |
| Supply current, VDDA and VDDD | at most 2 uA (stretch 1.2 uA) | 0.58 uA | tt | supply | met |
| Power-up to settled common modes and running bitstream | at most 2000 us | 1720 us | ss_cold | startup | met |
| Peak bootstrapped gate | at most 1.8 V | 1.779 V | ff_hot | bootswitch_tran | met |
| Largest voltage across a bootstrap device | at most 1.8 V | 1.780 V | ff_hot | bootswitch_tran | met |
| Bootstrapped gate drive at 0.75 V input | at least 0.86 V | 0.865 V | ss_cold | bootswitch_tran | met |
| Input sampling error at the end of ph1d | at most 0.1 % | 0.0012 % | ff_hot | bootswitch_tran | met |
| Input switch leakage | at most 16 pA | 2.8 pA | ff_hot | bootswitch_tran | met |
| Clock non-overlap | at least 20 ns | 36 ns | ff_hot | clkgen_tran | met |
| Comparator sign at +/- 1 mV | correct | correct | every corner | comparator_tran | met |

The whole run took 21 min 53 s of wall time on 8 cores and 136 CPU-minutes
(design notes, section 2). The planted fault of the OTA's cascode gates is
no longer caught by the gain row and is listed in signoff/pending. At the
four corner crossings (design notes, section 6) three bootstrap rows are
missed, and 30 mismatch samples at tt (section 5) meet the offset row in
every sample.

The model rows (peak SNDR at the worst corner, agreement with the
transistors) and the sinc3 rows are not built yet and stand in
signoff/pending, with the layouts, the remaining planted faults and the
datasheet. The PSRR and mismatch figures are fixed-seed samples of the
kit's mismatch models. The unchopped AC PSRR of the first integrator is
printed beside them (``psrr_unchopped``, 96.0 dB worst without mismatch).

## 3. Use

The project needs the sign-off tool `signoff`, ngspice 45 and the SKY130 PDK
under `$PDK_ROOT`, as installed on the project's machines. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. While
rows or parts stand in signoff/pending the run ends in SIGNOFF OPEN.

Two commands do all set-up:

| Command | What it does |
|---|---|
| `make run` | Installs the Python packages, then runs the whole modulator at tt with the -4 dBFS tone and prints its figures (about 20 minutes of one core). |
| `make test` | Installs the Python packages, runs the script tests, then runs `signoff run` whole on each configuration in signoff/ (about 22 minutes on 8 cores and 140 CPU-minutes). |

`make tolerance`, `make mismatch` and `make crossings` run the studies of the
design notes outside CI. `make sim BENCH=name CORNER=ss_cold` runs one bench
at one corner while designing.

## 4. Pins

The modulator's pins are listed in the table below, with the bench source
that every testbench uses.

| Pin | Level | Bench source |
|---|---|---|
| VDDA, VDDD | 0.9 to 1.1 V, one cell | ideal source |
| VSSA, VSSD | 0 V | ideal source |
| INP, INN | VCM +/- 0.125 V at half scale, +/- 0.25 V at full scale, 0 V to VDDA absolute | 10 kOhm |
| VREFP, VREFN, VCM | 0.75 V, 0.25 V, 0.50 V | 1 kOhm |
| IBIAS | 50 nA into the chip | current source, 100 MOhm in parallel |
| CLK | 16 kHz, 50 % duty, 20 ns edges | 1 kOhm |
| DOUT | VDDD logic, valid from the falling CLK edge to the next | 100 fF load |

Full scale is VREFP - VREFN = 0.5 V differential, and u = (INP - INN) /
(VREFP - VREFN).

## 5. Files

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per leaf block, and the parents integrator1, integrator2 and modulator, which hold instances only |
| benches/ | Plain ngspice testbenches, one per row group |
| scripts/ | Spectrum, DC-mean and PSRR post scripts, and the ideal difference equations |
| studies/ | The corner crossings, a configuration that CI never runs |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Script tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Design-review findings and design notes |
