# Ponsig

Ponsig is the sensing-channel ADC of an implantable cardiac pacemaker on
SKY130. It is a single-bit, second-order, feed-forward switched-capacitor
delta-sigma modulator whose two integrators use bulk-driven PMOS
folded-cascode OTAs, each chopped at an eighth of the clock rate. It runs
from one 1.0 V cell (0.9 to 1.1 V) over 0 to 70 C, clocked at 16 kHz with OSR 32 for a 250 Hz band. The clock, the DAC
reference pins and a 50 nA bias current come from outside the IP. The
design adapts "A 0.8 V 816 nW Delta-Sigma Modulator for Cardiac
Pacemakers" (H. Lee, D. Heo, J. Roh, 2008, title in translation).

## 1. Block diagram

The loop is a CIFF structure with two delaying integrators, a resonator
capacitor Cg and a passive summer in front of a StrongARM comparator.

"ch" marks a chopper, which swaps its pair of lines every fourth clock
(fs/8). Each OTA has one chopper at its inputs and one at its outputs, so
every capacitor stays outside them. The comparator's bit reaches the DAC
and DOUT through one bit latch, so both always carry the same bit.

```
                           +<------------------- Cg, -g y2 --------------------+
                           |                                                   |
                           +------ Ci1 ------+             +------ Ci2 ------+ |
                           v                 |             |                 | |
 INP, INN +-> bootstrapped +-> ch > OTA1 > ch +-- y1 -> Cs2 +-> ch > OTA2 > ch +-+-- y2
          |   switch, Cs1        CMFB         |                   CMFB         |
          |        ^                          | c1 = 8                c2 = 8   |
          |   VREFP or VREFN (DAC) <--+       v                                |
          +---------------------------|-> passive summer <---------------------+
                                      |       |
                                      |       v
                                      |  StrongARM + SR latch
                                      |       |
                                      |       v
                                      +-- bit latch (open from the strobe
                                          until ph2 rises) --> DOUT
 CLK   --> clkgen --> ph1, ph1d, ph2, ph2d, latch, chop, chopb
 IBIAS --> bias   --> pb, pc, nb, nc, VCMI
 DOUT  --> level shifter (chip's, 1.8 V) --> sinc3, decimate by 32 --> data[15:0], valid
```

## 2. Results

The first integrator's OTA, CMFB and capacitor array are drawn (section 3),
and every bench that holds them simulates their extracted netlists, while
the other blocks are simulated from their schematics. The Source column
says which. Every figure below was made by the whole sign-off run
`signoff run signoff/ponsig.toml` in the clean-clone CI of commit 3edede1.
The run also writes them to build/signoff/ponsig/spec/table.md. Rows not
met, and parts not built yet, are listed in signoff/pending.

The table below gives each row of the specification and each budget row of
the design, with the worst figure over the corners (tt, ss_cold at 0.9 V and
0 C, ff_hot at 1.1 V and 70 C) and the bench that made it.

| Row | Limit | Worst figure | Where | Bench | Source | Status |
|---|---|---|---|---|---|---|
| SNDR in 250 Hz, -4 dBFS 78.125 Hz tone, 1024 clocks | at least 50 dB | 59.4 dB | tt | mod_tone | extracted core | met |
| OTA DC gain | at least 38 dB | 52.7 dB | ff_hot | ota_ac | extracted core | met |
| Integrator loop phase margin | at least 60 deg | 85.3 deg | ff_hot | ota_ac | extracted core | met |
| CMFB loop phase margin, both integrators, both phases | at least 60 deg | 86.9 deg | ss_cold | cmfb_loop | extracted core | met |
| First-integrator PSRR at 250 Hz, closed loop at u = 0, three mismatch samples | at least 45 dB | 45.9 dB | ss_cold, sample 3 | psrr | extracted core | met |
| Channel PSRR at 250 Hz, both integrators, three mismatch samples | at least 45 dB | 37.9 dB | ff_hot, sample 2 | psrr | extracted core | missed, pending |
| Floor of the PSRR record, as a rejection | at least 65 dB | 57.4 dB | ss_cold, sample 2 | psrr | extracted core | missed, pending |
| First-integrator PSRR without mismatch | at least 45 dB | 55.4 dB | ss_cold | psrr_nominal | extracted core | met |
| Raw OTA offset, worst of 30 samples | at most 10 mV | 7.4 mV | tt, sample 26 | ota_ac | extracted core | met |
| Input-well junction current over tail current, worst kick | at most 1 % | 0.0021 % | ss_cold, 70 C | junction | extracted core | met |
| DC mean error at +/- half scale, 256 clocks | at most 2 % FS | 0.0004 % FS | ss_cold | mod_dc | extracted core | met |
| DC mean error with mismatch, three samples | at most 2 % FS | 0.0003 % FS | tt, sample 2 | mod_dc | extracted core | met |
| DOUT changes outside the decision window, DC records | none | 0 | every corner | mod_dc | extracted core | met |
| DOUT changes outside the decision window, tone record | none | 0 | tt | mod_tone | extracted core | met |
| Chop slips, every whole-modulator record, and DOUT glitches of the PSRR, model, start-up and supply records | none | 0 | every corner and sample | mod_dc, mod_tone, psrr, psrr_nominal, model, startup, supply | extracted core | met |
| Share of each DAC step unsettled at the end of ph2, closed-loop fit | at most 1 % | 0.80 % | ss_cold | psrr_nominal | extracted core | met |
| Bit latch margin to ph2d, after setup and clock-to-output | at least 0 ns | 11.6 ns | ff_hot | bitlatch_tran | schematic | met |
| Supply current, VDDA and VDDD | at most 2 uA (stretch 1.2 uA) | 1.14 uA | tt | supply | extracted core | met |
| Power-up to settled common modes and running bitstream | at most 2000 us | 1469 us | tt | startup | extracted core | met |
| Peak bootstrapped gate | at most 1.8 V | 1.779 V | ff_hot | bootswitch_tran | schematic | met |
| Largest voltage across a bootstrap device | at most 1.8 V | 1.780 V | ff_hot | bootswitch_tran | schematic | met |
| Bootstrapped gate drive at 0.75 V input | at least 0.86 V | 0.865 V | ss_cold | bootswitch_tran | schematic | met |
| Input sampling error at the end of ph1d | at most 0.1 % | 0.0012 % | ff_hot | bootswitch_tran | schematic | met |
| Input switch leakage | at most 16 pA | 2.8 pA | ff_hot | bootswitch_tran | schematic | met |
| Clock non-overlap | at least 20 ns | 35 ns | ff_hot | clkgen_tran | schematic | met |
| Comparator sign at +/- 1 mV | correct | correct | every corner | comparator_tran | schematic | met |
| Peak SNDR in 250 Hz, -4 dBFS tone, 65536 clocks | at least 50 dB | 52.6 dB | ff_hot | model | model | met |
| Same, stretch at tt | at least 58 dB | 53.6 dB | tt | model | model | missed, pending |
| Model against transistors, corrected DC means at +/- half scale | at most 2 % FS | 0.122 % FS | ss_cold | model | model and extracted core | met in the model bench; pending, as the locked row reads mod_dc, which does not print it yet |
| Sinc3 output words against a direct convolution, unknown outputs after reset | none | 0 of 2752 | no corner | sinc3_sim | RTL | met |
| Sinc3 worst slack, slow and fast Liberty corners | at least 0 ns | 0.70 ns, 0.16 ns | ss 100 C, ff -40 C | sinc3_flow | routed sky130hd | met |
| Sinc3 routing violations | none | 0 | no corner | sinc3_flow | routed sky130hd | met |

The PSRR rows are read in closed loop at zero input on the loop's own bits,
with the choppers swapping every fourth clock and ph1d held in each
swapping clock until the new chopper set conducts (design notes, section
11.8). The first integrator meets 45 dB with mismatch at every corner; the
channel and the floor of the record are still missed at some samples, set
by the second integrator, and stay listed in signoff/pending with the
attempts in the design notes (section 11). The CI run's time is in the
design notes (section 2); it is over the CPU budget of 150 minutes, which
stays listed in signoff/pending. The planted fault of the OTA's cascode
gates changes only the schematic, so with the OTA drawn it is no longer
caught and is listed in signoff/pending, while the layout's planted fault
is caught by LVS, the model's (a Ci2 unit left out) by `sndr_model` and the
sinc3's (a comb with the wrong delay) by its bench. At the four corner
crossings (design notes, section 6, on the schematic) three bootstrap rows
are missed, and a clamped boost was tried without success (design notes,
section 11.6). The model's dynamic range is 58.0 dB and its peak
SNDR 53.2 dB at -6 dBFS at ff_hot (`make sweep`, on the cells of commit
7e73d91 at fs/2). The PSRR and mismatch figures are fixed-seed samples of
the kit's mismatch models. The unchopped AC PSRR of the first integrator
is printed beside them (`psrr_unchopped`, 64.7 dB worst without mismatch,
extracted core).

![Model SNDR against level at ff_hot, from make sweep](doc/images/model_sndr_level.png)

## 3. Layout

The first integrator's OTA, CMFB and capacitor array are drawn by the Magic
scripts in layout/, from the kit's device generators, and `make layout`
writes their GDS to build/layout/. The same OTA and CMFB serve the second
integrator. Each cell is signed off alone by its own configuration, which
checks DRC in Magic and KLayout, LVS and one row on its extracted netlist
at tt, ss_cold and ff_hot. The table below is from the clean-clone CI run
of commit 3edede1.

| Cell | Configuration | Area | Row on the extracted cell | Worst figure | Verdict |
|---|---|---|---|---|---|
| ota | signoff/ota.toml | 11894 um2 | DC gain, at least 38 dB | 52.7 dB at ff_hot | SIGNOFF PASS |
| cmfb | signoff/cmfb.toml | 497 um2 | CMFB loop phase margin, at least 60 deg | 86.8 deg at ff_hot | SIGNOFF PASS |
| caparray1 | signoff/caparray1.toml | 22779 um2 | a1 = Cs1/Ci1 against 1/4, within 0.5 % | -0.0013 % at ss_cold | SIGNOFF PASS |

The OTA's input pair stands in a column of six n-wells (dummy, A, B, B, A,
dummy), the sinks and sources of the two sides are interleaved, and the
NMOS and PMOS regions have their own guard rings. The capacitor array holds
Cs1 and Ci1 of both sides in a point-symmetric pattern inside a ring of
dummy units, with Cg below it. The pictures below were made by
`make pictures` (scripts/layout_png.py).

![OTA](doc/images/ota_layout.png)

![CMFB](doc/images/cmfb_layout.png)

![Capacitor array](doc/images/caparray1_layout.png)

## 4. Use

The project needs the sign-off tool `signoff`, ngspice 45, Magic, netgen, KLayout and the SKY130 PDK
under `$PDK_ROOT`, as installed on the project's machines. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. While
rows or parts stand in signoff/pending the run ends in SIGNOFF OPEN.

Two commands do all set-up:

| Command | What it does |
|---|---|
| `make run` | Installs the Python packages, builds the layouts and the OTA's merged extraction, then runs the whole modulator at tt with the -4 dBFS tone and prints its figures (about 14 minutes of one core, 814 s in the clean-clone CI of commit 3edede1). |
| `make test` | Installs the Python packages, builds the layouts and the OTA's merged extraction, runs the script tests, then runs `signoff run` whole on each configuration in signoff/ (42 minutes on 8 cores and 203 CPU-minutes in the clean-clone CI of commit 3edede1). |

`make layout` writes the GDS of the drawn cells, `make extract` adds the
OTA's merged extraction that the modulator's benches simulate, and
`make pictures` redraws the layout pictures. `make sim BENCH=name
CORNER=ss_cold` runs one bench at one corner while designing. The other
targets run single parts and the studies of the design notes outside CI:

| Target | What it runs |
|---|---|
| `make sinc3` | The sinc3's self-checking Icarus bench (tb/), as the `sinc3_sim` bench runs it |
| `make flow` | The sinc3 through the kit's stock OpenROAD flow on sky130hd, slow and fast corners, into build/flow |
| `make sweep` | The model bench at the worst corner (`WORST=ff_hot`), then the model's SNDR against input level and its spectrum (doc/images) |
| `make overstress` | The bootstrapped switch at 1.1 V with full-scale and over-range inputs |
| `make lock` | The chained integrators with forced alternating bits, the worst lock of chop and bits, three corners with three samples |
| `make chop_rate` | The model bench at three corners, then the model's SNDR and swing at fs/2 and fs/8 |
| `make plots` | The OTA loop-gain and PSRR plots of the datasheet (doc/images) |
| `make tolerance`, `make mismatch`, `make crossings` | The simulator tolerance study, 30 mismatch samples, the corner crossings |

The datasheet is doc/datasheet.rst, the design notes doc/design_notes.rst
and the design review doc/design_review.rst.

## 5. Pins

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
| DOUT | VDDD logic; changes after each falling CLK edge, before ph2d rises, and holds until the next falling edge; sample it on the rising CLK edge | 100 fF load |

Full scale is VREFP - VREFN = 0.5 V differential, and u = (INP - INN) /
(VREFP - VREFN).

## 6. Files

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per leaf block, and the parents integrator1, integrator2 and modulator, which hold instances only |
| layout/ | Magic scripts of the drawn cells |
| benches/ | Plain ngspice testbenches, one per row group, and the block decks that the model bench reads |
| model/ | The real-number SystemVerilog model of the modulator and its record harness |
| rtl/ | The sinc3 decimator, synthesisable SystemVerilog |
| tb/ | The sinc3's self-checking Icarus bench around the model |
| flow/ | The sinc3's OpenROAD flow settings, constraints and figure readers |
| scripts/ | Spectrum, DC-mean and PSRR post scripts, the ideal difference equations, the model bench, the level sweep, the noise budget, the extraction merge and the plots |
| studies/ | The corner crossings and the overstress runs, a configuration that CI never runs |
| signoff/ | The sign-off configurations (the modulator's and one for each drawn cell), the locked limits and the pending list |
| tests/ | Script tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet, design-review findings, design notes, and the plots and layout pictures |
