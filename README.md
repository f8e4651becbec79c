# mau-refbuffer

mau-refbuffer is a trimmed column-reference buffer for a CMOS image sensor on SKY130. It is an
analog hard macro that copies a reference between 0.8 and 1.0 V onto the 2 pF line feeding the
column ADCs, and settles to 0.1% within 250 ns. It works from 1.62 to 1.98 V and from -20 to 85 C.

The amplifier is a two-stage Miller amplifier in unity gain. Its nulling resistor Mz is a
pfet_01v8_lvt held in deep triode in series with the Miller capacitor. The gate of Mz comes from a
replica of the second stage and of Mz itself, so its resistance tracks 1/gm6 over process and
temperature and the compensation zero stays at a fixed ratio of the second pole. The replica of Mz
is five of its units in series, so that it carries the threshold that Mz has at zero Vds, and a
small servo holds the replica current while vrg may fall to about 30 mV. A 6-bit signed current
DAC into the first-stage load trims the offset once in production. The first stage and the
nulling device with its replica and Miller capacitor, the second stage, the bias and the trim
DAC are drawn in Magic, one script a block, and simulated from their extraction.

The top cell refbuf takes its trim code in two's complement on trim[5:0]. A combinational
decoder, refbuf_trimdec, turns it into the DAC's sign and magnitude. It is synthesised to the
kit's sky130_fd_sc_hd cells, simulated as those cells inside the macro, and placed and routed by
the stock OpenROAD flow to check its timing. A real-number SystemVerilog model of the amplifier
stands beside the transistors for system simulation and for the trim yield record.
doc/datasheet.rst is the user's guide to the macro.

## Block diagram

```
 vref ──5k──► M2 ┐ refbuf_stage1      out1 ──► M6 (PMOS CS) ──┬── vout ──► 2 pF line
 vsense ────► M1 ┘   mir │     │       │           M7 (sink) ──┘     │
                         │     │       └── Mz (triode) ── Cc (MIM) ──┘   refbuf_comp
       refbuf_trimdac ───┴─────┘             ▲ vrg
         ▲ trim_sign, trim_mag[4:0]     MR1 ── r1 ── MR2A..E ── vss      (replica)
 trim[5:0] ──► refbuf_trimdec           MR3 ── e ── sink, MF ── vrg       (servo)
 ibias 10 uA ──► refbuf_bias ──► nbias, ncas to the tail M5, M7, the servo sinks and the DAC units
 pd ──► refbuf_bias (clamps nbias and ncas, shunts ibias), out1, vrg and e pulled to vdd
```

vref drives M2, on the output side of the mirror, and vsense drives M1, so the loop through vsense
is negative. Tie vsense to the line at its far end (force and sense).

MR1 runs at M6's current density, so r1 copies out1. MR3 copies the current of the replica
stack into e, where it is held against a 10 uA sink, and the follower MF drives vrg from e. The
sink therefore keeps its headroom even where vrg sits near 30 mV (sf, 1.62 V, -20 C).

| Block | Schematic | Layout | Contents |
|---|---|---|---|
| refbuf_bias | spice/refbuf_bias.spice | layout/refbuf_bias.tcl | 10 uA input, low-voltage cascode reference, pd clamps and inverter |
| refbuf_stage1 | spice/refbuf_stage1.spice | layout/refbuf_stage1.tcl | nfet_01v8_lvt pair and pfet_01v8_lvt mirror as ABBA rows with end dummies, tail |
| refbuf_comp | spice/refbuf_comp.spice | layout/refbuf_comp.tcl | Mz in deep triode, Cc, replica MR1 and MR2A..E, servo MR3 (MR1 and MR3 as one ABBA quad), MF and its sinks, pd clamps of vrg and e |
| refbuf_stage2 | spice/refbuf_stage2.spice | layout/refbuf_stage2.tcl | M6 common source, cascoded sink, pd clamp of out1 |
| refbuf_trimdac | spice/refbuf_trimdac.spice | layout/refbuf_trimdac.tcl | five binary-weighted bits of matched units in one common-centroid array with a dummy ring, sign pair to out1 or mir, written by spice/make_trimdac.tcl |
| refbuf_amp | spice/refbuf_amp.spice | | the five blocks, wired |
| refbuf_trimdec | rtl/refbuf_trimdec.sv, spice/refbuf_trimdec.spice | flow/ (routed to check its timing and function) | two's complement trim[5:0] to trim_sign and trim_mag[4:0], -32 read as -31; the SPICE netlist of kit cells is written by spice/make_trimdec.tcl |
| refbuf | spice/refbuf.spice | | the macro: refbuf_amp and refbuf_trimdec |
| refbuf_model | model/refbuf_model.sv | | real-number model of refbuf_amp, same pins, for Icarus |

![refbuf_stage1](doc/refbuf_stage1.png) ![refbuf_comp](doc/refbuf_comp.png)
![refbuf_stage2](doc/refbuf_stage2.png) ![refbuf_bias](doc/refbuf_bias.png)
![refbuf_trimdac](doc/refbuf_trimdac.png)

The pictures are drawn from the GDS by `make layout-png`. Each drawn block has its own sign-off
configuration (signoff/CELL.toml) with DRC, LVS, a capacitance-only extraction and one row on
the block alone.

| Block | Area | Own row, bench |
|---|---|---|
| refbuf_stage1 | 1416 um2 | pair transconductance, stage1_gm |
| refbuf_comp | 5433 um2, most of it the four Cc plates | nulling resistance, comp_rz |
| refbuf_stage2 | 1650 um2 | M6 transconductance at a held out1, stage2_gm |
| refbuf_bias | 458 um2 | nbias copy into a 20/1 test sink, bias_copy |
| refbuf_trimdac | 2217 um2 | full-scale current of each sign and bit 4 against bits 0 to 3 plus one unit, trimdac_dc |

The five leaves take 11,173 um2 before they are assembled.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the decoder |
| ibias | input | 10 uA bias current, which must be present whenever pd is low |
| vref | input | reference, 0.8 to 1.0 V |
| vsense | input | feedback, tied to the line |
| vout | output | line driver, 2 pF |
| pd | input | power-down, active high. The bias is clamped, ibias is shunted to vss and vout is left at high impedance |
| trim5 to trim0 | input | static trim code in two's complement, trim5 the sign bit |

These are refbuf's pins. refbuf_amp and the model take the decoded code as trim_sign and
trim_mag[4:0] in place of trim[5:0]. Offset is vout - vref. A positive code (trim_sign low)
sinks the DAC current from out1 and raises vout, and a negative code (trim_sign high) sinks it
from mir and lowers vout. One code step is 0.68 mV at tt on the extracted core (trim_curve
bench, the run that doc/curve_runs.rst names).

## Results

The extracted column comes from `signoff run signoff/mau_refbuffer.toml` at commit 45fe021,
where refbuf_stage1 and refbuf_comp are simulated from their extracted layouts (capacitance only)
and refbuf_bias, refbuf_stage2, refbuf_trimdac, refbuf_trimdec and the kit inverters from their
schematics. signoff's own table marks these rows "met on the schematic" because part of each
netlist is a schematic; its notes and the run folders' cells.spice show the two drawn blocks
extracted. The amplifier's figures are the same as in the sign-off run at cc4ab46, before the
decoder was added. The macro rows now run on refbuf, with the code through the decoder. Its worst-corner column covers the six sign-off corners: tt (1.8 V, 27 C), ss at
1.62 V and ff at 1.98 V, each at -20 and 85 C, and fs at 1.62 V and 85 C. Where a row has bounds
on both sides, that column gives the range. The schematic column comes from
`signoff sim signoff/mau_refbuffer.toml BENCH --corner tt` at commit 65ef63b, the last state with
every block a schematic with its estimated wire loads.

| Figure | Bench | Schematic, tt | Extracted, tt | Extracted, worst corner | Specification |
|---|---|---|---|---|---|
| DC gain, vref 0.8 / 1.0 V | openloop | 72.7 / 72.2 dB | 72.3 / 71.8 dB | 67.7 dB (fs_hot) | 60 dB or more, stretch 70 dB |
| UGB, vref 0.8 / 1.0 V | openloop | 18.2 / 19.0 MHz | 17.2 / 17.9 MHz | 13.2 MHz (fs_hot) | 10 MHz or more |
| Phase margin, vref 0.8 / 1.0 V | openloop | 81.5 / 81.8 deg | 82.6 / 83.0 deg | 76.5 to 89.3 deg | 55 deg or more, 95 deg or less (project row) |
| Settling to 0.1%, rise / fall | settle | 60.1 / 41.7 ns | 64.1 / 50.5 ns | 87.4 ns (ss_hot, rise) | 250 ns or less |
| Trim range, smaller sign | trim | 20.3 mV | 20.6 mV | 17.5 mV (ss_cold) | 15 mV or more |
| Output shift at code +16 / -16 | trim | +10.8 / -10.4 mV | +10.9 / -10.5 mV | +9.3 to +13.1 / -8.9 to -12.4 mV | +7 to +15 / -15 to -7 mV (project rows) |
| Output shift at code +16 / -16 through the decoder | code_trim | | +10.9 / -10.5 mV | +9.3 to +13.1 / -8.9 to -12.4 mV | +7 to +15 / -15 to -7 mV (project rows) |
| Offset at code 0, no mismatch (`--samples 0`) | offset | +0.04 mV | -0.15 mV | | |
| Offset sigma before trim, 40 samples | offset | 1.61 mV | 1.44 mV | | 2 mV or less (stretch) |
| Share within 1 mV after trim, 40 samples | trim_search | | | 1.0 (ss_cold) | 0.95 or more at ss_cold |
| Power, bench current included | power | 0.398 mW | 0.397 mW | | 0.6 mW or less |
| Copy error, worst of 0.8, 0.9 and 1.0 V | macro | 0.04 mV | 0.15 mV | 1.17 mV (fs_hot) | 2 mV at tt, 3 mV |
| Wake from pd release | macro | 307 ns | 317 ns | 348 ns (ss_hot) | 2000 ns or less |
| Line moved by code +31 / -31 | macro | +20.7 / -20.0 mV | +21.0 / -20.2 mV | +17.8 to +25.2 / -17.2 to -24.0 mV | +13 to +30 / -30 to -13 mV (project rows) |
| Supply current in power-down | macro | 0.009 uA | 0.001 uA | 0.27 uA (fs_hot) | 1 uA or less (project row) |
| Replica servo overshoot on vrg | servo | 0% | 0% | 0.0005% (fs_hot) | 5% or less (project row) |

The schematic's power-down current at tt is higher than the extracted one because the pd
inverter was changed after commit 65ef63b (doc/design_notes.rst, power-down current at fs, 85 C).

### Model, decoder and flow

The figures come from the sign-off run at commit 45fe021 unless the run column names another.

| Figure | Bench | Value | Specification |
|---|---|---|---|
| Model UGB against the transistors, magnitude of the error | model | 0.13% (ss_cold) to 0.47% (ss_hot) | 10% or less |
| Model phase margin against the transistors | model | 0.06 to 0.14 deg | 2 deg or less (project row) |
| Model DC gain against the transistors, vref 0.9 V | model | 0.002 dB or less | 1 dB or less (project row) |
| Model offset against the transistors, codes 0, +31 and -31 | model | 0.16 to 0.25 mV | 0.5 mV or less (project row) |
| Model's smallest and largest trim step, codes -31 to 31 | model | 0.53 to 0.76 mV, 0.59 to 0.82 mV | 0.3 mV or more, 1.4 mV or less (project rows) |
| Model and transistor wake at tt | model | 317.0 and 317.4 ns | |
| Decoder netlist, wrong output bits over 64 codes | decoder, every corner | 0 | 0 (project row) |
| Logic bench failures, unknown outputs after power-up | logic | 0 and 0 | 0 and 0 |
| Setup and hold slack, four views, 5% derate | flow | 1.27 and 0.51 ns | 0 ns or more |
| Routing violations | flow | 0 | 0 |
| Routed decoder against the RTL, wrong output bits over 64 codes | flow | 0 | 0 (project row) |
| Trim yield on the model, 200 parts at ss_cold | `make trim-yield` at 45fe021 (doc/trim_yield.rst) | 200 within 1 mV, worst residual 0.29 mV | 0.95 or more |
| Range check on the model, offsets -15 to 15 mV | same | 31 of 31 within 1 mV, codes up to 27 | |

The model bench derives every parameter of the model at each corner from transistor runs on
the assembled amplifier: operating points at nine trim codes, currents into out1 and vout held
at their operating point (at 10 Hz and 20 MHz), the tail steered to each side, and a wake
transient, to which the model's bias time constant is fitted. The pair's current into a held
out1 is matched in magnitude and phase at 20 MHz by the mirror doublet and one excess pole. The
bench then simulates the model in Icarus for its UGB, phase margin, DC gain and offset against
code, and compares them with the transistors' at the same corner. tests/test_model_bench.tcl
checks the derivation against readings made from known parameter sets. A doubled tail current
in the model would still pass every row, because only the slew depends on it.

The decoder is timed against a 10 ns virtual clock with 3 ns of input and output delay, so it has
4 ns from pin to pin (flow/refbuf_trimdec.sdc gives the reasons). The flow times the kit's
ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 Liberty in one session, because
neither temperature is the slower on every arc. Its parasitics come from one nominal rule set at
every view, and only the 5% derate covers the difference. The macro simulates the decoder as
spice/refbuf_trimdec.spice, from its own Yosys run, while the flow routes a netlist of its own.
The decoder bench checks the first over all 64 codes at every corner, and the flow checks the
second against the RTL in Icarus with the kit's cell models.

### Before and after extraction

UGB and phase margin at each corner and both ends of the reference range. The schematic figures
come from `signoff sim signoff/mau_refbuffer.toml openloop --corner CORNER` at commit 65ef63b, with
the estimated wire loads (fs_hot from a scratch copy of that configuration with the corner added),
and the extracted ones from the sign-off run at commit cc4ab46.

| Corner | UGB, schematic (MHz) | UGB, extracted (MHz) | Margin, schematic (deg) | Margin, extracted (deg) |
|---|---|---|---|---|
| tt | 18.2 / 19.0 | 17.2 / 17.9 | 81.5 / 81.8 | 82.6 / 83.0 |
| ss_cold | 18.3 / 19.3 | 17.2 / 18.0 | 87.3 / 88.0 | 88.7 / 89.3 |
| ss_hot | 14.7 / 15.3 | 13.8 / 14.3 | 85.8 / 86.3 | 86.9 / 87.5 |
| ff_cold | 22.0 / 22.9 | 20.9 / 21.7 | 75.8 / 75.8 | 76.8 / 76.9 |
| ff_hot | 17.7 / 18.3 | 16.8 / 17.3 | 75.5 / 75.6 | 76.5 / 76.7 |
| fs_hot | 14.1 / 14.6 | 13.2 / 13.7 | 80.9 / 81.1 | 82.0 / 82.3 |

The extraction lowers the UGB by 5.0 to 6.6% at every corner and raises the margin by 1.0 to
1.4 deg.
Most of it is 170 fF of fringe capacitance between nz and vout that Magic finds around the four
Cc plates (`signoff extract signoff/refbuf_comp.toml`), which the kit's MIM model, counting area
only, leaves out. The schematic
estimates had put 60 fF on the bottom plate instead.

### Replica

`make oppoint` lists the replica's operating point on the schematic. Over the six sign-off
corners and the nine crossings, at vref 0.8 and 1.0 V, k = Rz gm6 spans 1.79 to 2.25 against its
budget of 1.7 to 2.3, Mz has 0.13 to 0.27 V of overdrive, and its square-law saturation current
is 44 to 72 uA at the sign-off corners and 39 uA at sf, -20 C and vref 1.0 V, against the 40 uA
tail. The first cut spread k from 1.85 to 3.61 over the five corners. These are nominal figures.
With mismatch k reaches 2.59 at sf, -20 C (40 samples, design review finding 21), which stays
open in signoff/pending. doc/design_notes.rst gives the failures met on the way.

### Offset before and after trim

| Figure | Run | Value |
|---|---|---|
| Offset before trim, tt, 40 samples | offset bench in the sign-off run at cc4ab46 | sigma 1.44 mV, worst 3.76 mV |
| Offset before trim, ss_cold, 40 samples | offset_mv of trim_search in the same run | sigma 1.52 mV, worst 3.87 mV |
| Residual after trim, ss_cold, 40 samples | residual_mv of trim_search in the same run | worst 0.30 mV, every sample within 1 mV |

### Crossings

`make crossings` runs openloop, settle, trim, macro, servo and the operating point once at nine
crossings of the specification's ranges, outside CI, and writes doc/crossings.rst (generated,
from commit c9c9211). Every binding and project row is met at every crossing. The crossing fs at
1.62 V and 85 C first missed the power-down row (1.37 uA), so the pd inverter was mended and that
corner is now a sign-off corner.

### Open items

signoff/pending lists what is open. Every binding row is met. The stretch DC gain of 70 dB is
missed at fs_hot (67.7 dB at vref 1.0 V) and at the crossing ff at 1.62 V and 85 C (68.8 dB).
With mismatch the replica's k reaches 2.59 at sf, -20 C, and the extracted open loop passes the
95 deg ceiling in a few of 80 mismatch runs (design review, finding 21). Two internal budgets
are missed, though every row is met: the trim range is 17.5 mV at ss_cold against the 18 mV
budget, and the untrimmed copy error is 1.17 mV at fs_hot against the 1 mV budget for
systematic offset.

## Using it

You need ngspice 45, tclsh 8.6 with tcllib's tcltest, GNU make, Magic, netgen and KLayout, Yosys
with read_slang, Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`
(default /opt/orfs/flow), the SKY130 kit under `$PDK_ROOT` (sky130A with sky130_fd_sc_hd), and
the `signoff` command, which is the project's sign-off tool. `signoff run` ends in one verdict
line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs every transistor bench at tt and prints each row's result |
| `make check` | runs the tests, builds the layouts, then runs `signoff run` on each configuration in signoff/ |
| `make test` | runs the tests of the trim procedure, the yield script, the model bench's arithmetic, the flow reader and the routed netlist check, and checks both generated netlists against their scripts |
| `make layout` | writes build/gds/CELL.gds from each layout/CELL.tcl with Magic |
| `make layout-png` | draws doc/refbuf_stage1.png and doc/refbuf_comp.png from the GDS (needs `$PYTHON_EXE` with the klayout module) |
| `make oppoint CORNER=ss_cold VREF=0.8` | lists vrg, e, the replica current, MR3's current over MR1's and its saturation margin, the overdrive and Vds of Mz, Rz, gm6, k = Rz gm6, Mz's saturation current, and Vds minus Vdsat of M1, M2 and M5, on the schematic |
| `make crossings` | runs the shortest benches at the nine crossings and writes doc/crossings.rst |
| `make trimdac` | writes spice/refbuf_trimdac.spice again from spice/make_trimdac.tcl |
| `make trimdec` | synthesises refbuf_trimdec and writes spice/refbuf_trimdec.spice again |
| `make logic` | runs the decoder and model testbench in Icarus |
| `make flow` | places and routes refbuf_trimdec with the stock flow into build/flow and prints its slack, violations and wrong bits of the routed netlist against the RTL |
| `make trim-yield` | runs the trim search on the model for 200 parts and for the range check and writes doc/trim_yield.rst and doc/trim_yield.csv (about 9 minutes) |
| `make datasheet-data` | runs the openloop, settle, psrr, noise and trim_curve benches at every sign-off corner into build/datasheet |
| `make datasheet` | writes doc/electrical.rst and the datasheet's curves from the last `make signoff` and `make datasheet-data` (installs matplotlib from PyPI into build/venv) |

CI runs `.ci/run`, which checks the tools and calls `make check`. The three sign-off runs take
about seven minutes on 8 cores, most of it the planted faults.

## Trim procedure

tcl/trim.tcl is the production trim procedure. It reads a tester-style meter line
(`meter code=<code> vdiff=<volts>`, with vdiff = vout - vref) and rejects a missing, repeated or
garbled reading. It reads the offset at code 0, picks the correcting sign and finds the magnitude
by successive approximation, in 6 readings. It keeps the code with the smallest reading and stops
with an error when a correcting code drives the offset further out, which is what a reversed
polarity would do. benches/trim_search.tcl runs it on the transistors, one ngspice process a
mismatch sample, and tcl/trim_yield.tcl runs it on the model, one Icarus process a part, reading
the model's line through the same meter format (benches/trim_tester.sv).

## Documents

doc/datasheet.rst is the user's guide, with the electrical characteristics (doc/electrical.rst,
generated) and the main curves. doc/design_review.rst holds the review of the plan with the test
or run that covers each finding. doc/design_notes.rst keeps the design failures met on the way,
with their causes and fixes. doc/crossings.rst is the generated record of the crossings run, and
doc/trim_yield.rst the generated record of the trim yield on the model.
