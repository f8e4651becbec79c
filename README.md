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
DAC into the first-stage load trims the offset once in production. The first stage, the nulling
device with its replica, the second stage with the Miller capacitor, the bias and the trim DAC
are drawn in Magic, one script a block, assembled with the routed decoder into one macro with its
LEF, and simulated from the extraction of the whole. Each schematic writes a drawn device as the
fingers or units that its layout draws, one instance each, so that the kit's mismatch model and
model bins see what the layout has.

The top cell refbuf takes its trim code in two's complement on trim[5:0]. A combinational
decoder, refbuf_trimdec, turns it into the DAC's sign and magnitude. It is synthesised to the
kit's sky130_fd_sc_hd cells, simulated as those cells inside the macro, and placed and routed by
the stock OpenROAD flow to check its timing. A real-number SystemVerilog model of the amplifier
stands beside the transistors for system simulation and for the trim yield record.
doc/datasheet.rst is the user's guide to the macro. rampbuf, a second macro in the same
repository, buffers the ramp of the same column ADC from the same cells (see below).

## Block diagram

```
 vref ──5k──► M2 ┐ refbuf_stage1      out1 ──► M6 (PMOS CS) ──┬── vout ──► 2 pF line
 vsense ────► M1 ┘   mir │     │       │           M7 (sink) ──┘     │   refbuf_stage2
                         │     │       └── Mz (triode) ── nz ── Cc (MIM) ──┘
       refbuf_trimdac ───┴─────┘             ▲ vrg                   refbuf_comp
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
| refbuf_comp | spice/refbuf_comp.spice | layout/refbuf_comp.tcl | Mz in deep triode, replica MR1 and MR2A..E, servo MR3 (MR1 and MR3 as one ABBA quad), MF and its sinks with the servo capacitor, pd clamps of vrg and e; shared with rampbuf |
| refbuf_stage2 | spice/refbuf_stage2.spice | layout/refbuf_stage2.tcl | M6 common source, cascoded sink, Cc of four 21 x 21 um MIM plates from nz to vout, pd clamp of out1 |
| refbuf_trimdac | spice/refbuf_trimdac.spice | layout/refbuf_trimdac.tcl | five binary-weighted bits of matched units in one common-centroid array with a dummy ring, sign pair to out1 or mir, written by spice/make_trimdac.tcl |
| refbuf_amp | spice/refbuf_amp.spice | layout/refbuf_amp.tcl | the five blocks, placed and wired inside a vdd and vss ring |
| refbuf_trimdec | rtl/refbuf_trimdec.sv, spice/refbuf_trimdec.spice | flow/ (stock OpenROAD flow) | two's complement trim[5:0] to trim_sign and trim_mag[4:0], -32 read as -31; the SPICE netlist of kit cells is written from the routed DEF by spice/make_trimdec.tcl |
| refbuf | spice/refbuf.spice | layout/refbuf.tcl | the macro: refbuf_amp and the routed refbuf_trimdec, with its LEF |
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
| refbuf_comp | 1645 um2 | nulling resistance from out1 to nz, comp_rz |
| refbuf_stage2 | 4238 um2, most of it the four Cc plates | M6 transconductance at a held out1, stage2_gm |
| refbuf_bias | 472 um2 | nbias copy into a 20/1 test sink, bias_copy |
| refbuf_trimdac | 2217 um2 | full-scale current of each sign and bit 4 against bits 0 to 3 plus one unit, trimdac_dc |
| refbuf_amp | 12,076 um2 (91.0 x 132.7 um) | open-loop UGB into 2 pF at vref 0.9 V, amp_ugb |
| refbuf | 12,549 um2 (91.0 x 137.9 um), against a 15,000 um2 budget | output move per 16 codes through the decoder, refbuf_code |

![refbuf](doc/refbuf.png)

refbuf_amp places the five leaves inside a vdd and vss ring. The DAC sits at the bottom, comp on
the DAC against the Miller plates of stage2, so that nz is a 2.3 um metal4 jog with 6.5 fF to
vss in the extraction, and stage1 on comp, so that out1 stays short. The bias block sits between
stage1 and stage2's rows, and vout runs in one metal3 strap from stage2's bar to the pin. refbuf places refbuf_amp and the routed decoder, which sits inside refbuf_amp's ring beside
the DAC on a 29.9 x 40 um die. `make layout` builds the leaves, refbuf_amp, the decoder's GDS
from the stock flow and then refbuf, whose LEF it writes to build/lef/refbuf.lef.
doc/datasheet.rst gives the pins' places.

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
from mir and lowers vout. One code step is 0.68 mV at tt on the whole extraction (trim_curve
bench, the run that doc/curve_runs.rst names).

## Results

The extracted columns come from `make signoff` at commit f4a0e78, where the whole macro is
simulated from its extraction (capacitance only): the five analog blocks, the wiring between
them and the routed decoder, and only the kit inverters that drive the code pins in the benches
from their schematics. Benches on refbuf_amp simulate its extraction, and benches on refbuf the
extraction of the whole macro. signoff's own table marks these rows "met on the schematic"
because the bench's code drivers are schematics; its notes and the run folders' cells.spice show
the extraction. The worst-corner column covers the seven sign-off corners: tt (1.8 V, 27 C), ss
at 1.62 V and ff at 1.98 V, each at -20 and 85 C, fs at 1.62 V and 85 C, and sf at 1.62 V and
-20 C. Where a row has bounds on both sides, that column gives the range. The schematic column
comes from `signoff sim signoff/mau_refbuffer.toml BENCH --corner tt --schematic` at commit
e306124, where every block is its schematic without wire loads (the circuits are the same at
both commits).

| Figure | Bench | Schematic, tt | Extracted, tt | Extracted, worst corner | Specification |
|---|---|---|---|---|---|
| DC gain, vref 0.8 / 1.0 V | openloop | 76.0 / 75.5 dB | 75.6 / 75.2 dB | 70.9 dB (fs_hot) | 60 dB or more, stretch 70 dB |
| UGB, vref 0.8 / 1.0 V | openloop | 18.3 / 19.0 MHz | 17.2 / 17.8 MHz | 13.2 MHz (fs_hot) | 10 MHz or more |
| Phase margin, vref 0.8 / 1.0 V | openloop | 75.1 / 74.8 deg | 74.5 / 74.3 deg | 67.6 to 82.7 deg | 55 deg or more, 95 deg or less (project row) |
| Phase margin, worst of 40 samples at ss_cold and sf_cold | openloop | | | 86.1 deg (sf_cold) | 95 deg or less (project row) |
| Settling to 0.1%, rise / fall | settle | 54.6 / 57.9 ns | 53.3 / 65.2 ns | 76.9 ns (fs_hot, fall) | 250 ns or less |
| Trim range, smaller sign | trim | 20.3 mV | 20.6 mV | 17.5 mV (ss_cold) | 15 mV or more |
| Output shift at code +16 / -16 | trim | +10.8 / -10.4 mV | +10.9 / -10.5 mV | +9.3 to +13.1 / -8.9 to -12.4 mV | +7 to +15 / -15 to -7 mV (project rows) |
| Output shift at code +16 / -16 through the decoder | code_trim | +10.8 / -10.4 mV | +10.9 / -10.5 mV | +9.3 to +13.1 / -8.9 to -12.4 mV | +7 to +15 / -15 to -7 mV (project rows) |
| Offset at code 0, no mismatch (`--samples 0`) | offset | +0.15 mV | -0.02 mV | | |
| Offset sigma before trim, 40 samples | offset | 2.26 mV | 1.48 mV | | 2 mV or less (stretch) |
| Share within 1 mV after trim, 40 samples | trim_search | | | 1.0 (ss_cold) | 0.95 or more at ss_cold |
| Offset drift after trim, 27 C to -20 and 85 C, worst of 40 samples | drift | | 0.34 mV | 0.60 mV (ff_hot) | 1 mV or less (project row) |
| Power, bench current included | power | 0.399 mW | 0.397 mW | | 0.6 mW or less |
| Copy error, worst of 0.8, 0.9 and 1.0 V | macro | 0.16 mV | 0.03 mV | 0.84 mV (fs_hot) | 2 mV at tt, 3 mV |
| Wake from pd release | macro | 316 ns | 342 ns | 366 ns (ss_hot) | 2000 ns or less |
| Line moved by code +31 / -31 | macro | +20.7 / -20.0 mV | +21.1 / -20.2 mV | +17.9 to +25.2 / -17.2 to -24.0 mV | +13 to +30 / -30 to -13 mV (project rows) |
| Supply current in power-down, worst of codes 0, +31 and -31 | pd | 0.0004 uA | 0.0008 uA | 0.13 uA (fs_hot) | 1 uA or less (project row) |
| Replica servo overshoot on vrg | servo | 0% | 0.003% | 0.06% (ff_hot) | 5% or less (project row) |
| Macro area | layout | | 13,597 um2 | | 15,000 um2 or less (project row) |

The offset at code 0 comes from `--samples 0` runs at commit e306124 with the five blocks
extracted apart, which is a DC figure and so the same on the whole extraction.

The schematic's offset sigma is higher than the extracted one because the kit's mismatch model
spreads one wide device more than the fingers it is drawn as. With the pair and mirror of the
schematic split into the drawn fingers (two of 15 um and two of 5 um each), the same 40 samples
give 1.66 mV (a scratch copy, doc/design_notes.rst). The extraction keeps each finger as its own
device, so the sign-off figure follows the layout.

### Model, decoder and flow

The figures come from `make signoff` at commit f4a0e78 unless the run column names another.

| Figure | Bench | Value | Specification |
|---|---|---|---|
| Model UGB against the transistors, magnitude of the error | model | 0.21% (ss_hot) to 1.77% (ff_cold) | 10% or less |
| Model phase margin against the transistors | model | 0.07 to 0.53 deg | 2 deg or less (project row) |
| Model DC gain against the transistors, vref 0.9 V | model | 0.002 dB or less | 1 dB or less (project row) |
| Model offset against the transistors, codes 0, +31 and -31 | model | 0.16 to 0.25 mV | 0.5 mV or less (project row) |
| Model's smallest and largest trim step, codes -31 to 31 | model | 0.53 to 0.76 mV, 0.59 to 0.82 mV | 0.3 mV or more, 1.4 mV or less (project rows) |
| Model and transistor wake at tt | model | 343.0 and 342.2 ns | |
| Decoder netlist, wrong output bits over 64 codes | decoder, every corner | 0 | 0 (project row) |
| Logic bench failures, unknown outputs after power-up | logic | 0 and 0 | 0 and 0 |
| Setup and hold slack, four views, 5% derate | flow | 1.67 and 0.35 ns | 0 ns or more |
| Routing violations | flow | 0 | 0 |
| Routed decoder against the RTL, wrong output bits over 64 codes | flow | 0 | 0 (project row) |
| Routed decoder against the committed netlist, differences | flow | 0 | 0 (project row) |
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
every view, and only the 5% derate covers the difference. The decoder has one netlist.
spice/make_trimdec.tcl writes spice/refbuf_trimdec.spice from the flow's routed DEF, the file
that its GDS is streamed from, and the macro simulates it. The decoder bench checks it over all
64 codes at every corner, and the flow bench routes the decoder again, simulates its routed
netlist against the RTL in Icarus with the kit's cell models, and compares it cell by cell with
the committed SPICE (row flow_netlist). The flow buffers each port with buf_1 and repairs no
hold, because the code is static after trim.

### Before and after extraction

UGB and phase margin at each corner and both ends of the reference range. The schematic figures
come from `signoff sim signoff/mau_refbuffer.toml openloop --schematic` at commit e306124, every
block its schematic without wire loads, and the extracted ones from `make signoff` at the same
commit, with the five analog blocks extracted.

| Corner | UGB, schematic (MHz) | UGB, extracted (MHz) | Margin, schematic (deg) | Margin, extracted (deg) |
|---|---|---|---|---|
| tt | 18.3 / 19.0 | 17.2 / 17.9 | 75.1 / 74.8 | 75.2 / 75.0 |
| ss_cold | 18.4 / 19.3 | 17.2 / 18.0 | 81.8 / 81.8 | 81.5 / 81.5 |
| ss_hot | 14.8 / 15.4 | 13.9 / 14.4 | 80.3 / 80.4 | 80.3 / 80.3 |
| ff_cold | 22.1 / 23.0 | 20.7 / 21.6 | 68.4 / 67.9 | 68.8 / 68.3 |
| ff_hot | 17.8 / 18.4 | 16.6 / 17.2 | 68.4 / 68.1 | 68.8 / 68.6 |
| fs_hot | 14.2 / 14.8 | 13.3 / 13.8 | 75.1 / 74.9 | 74.7 / 74.6 |
| sf_cold | 18.6 / 19.4 | 17.7 / 18.6 | 83.1 / 83.2 | 83.3 / 83.4 |

The extraction lowers the UGB by 4.1 to 6.7% and moves the margin by -0.3 to +0.5 deg. Most of
the UGB's share is the 170 fF of fringe capacitance between nz and vout that Magic finds around
the four Cc plates (`signoff extract signoff/refbuf_comp.toml`), which the kit's MIM model,
counting area only, leaves out. The same shift, 5.0 to 6.6%, was seen when only the first stage
and refbuf_comp were drawn (commit cc4ab46, against the schematic with estimated wire loads at
65ef63b).

### Leaves apart and the whole macro

Each cell gives the figure with the five leaves extracted apart, from `make signoff` at commit
e306124 (the last run before the assembly), then the figure on the whole extraction from `make
signoff` at commit f4a0e78. UGB and margin are at vref 0.8 V. Power comes from the power bench
run at every corner with `signoff sim --corner` at each commit, which the sign-off holds at tt
only.

| Corner | UGB (MHz) | Margin (deg) | Rise (ns) | Fall (ns) | Copy error (mV) | Trim range (mV) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 17.2 / 17.2 | 75.2 / 74.5 | 55.4 / 53.3 | 63.1 / 65.2 | 0.03 / 0.03 | 20.6 / 20.6 | 0.396 / 0.396 |
| ss_cold | 17.2 / 17.2 | 81.5 / 80.9 | 66.9 / 65.6 | 56.6 / 54.0 | 0.10 / 0.10 | 17.5 / 17.5 | 0.352 / 0.352 |
| ss_hot | 13.9 / 13.8 | 80.3 / 79.6 | 77.6 / 75.3 | 62.9 / 59.9 | 0.02 / 0.02 | 21.2 / 21.2 | 0.353 / 0.353 |
| ff_cold | 20.7 / 20.7 | 68.8 / 68.0 | 37.0 / 45.6 | 54.6 / 54.9 | 0.05 / 0.05 | 20.6 / 20.6 | 0.442 / 0.442 |
| ff_hot | 16.6 / 16.6 | 68.8 / 68.1 | 59.8 / 61.3 | 66.8 / 67.6 | 0.33 / 0.33 | 24.3 / 24.3 | 0.442 / 0.442 |
| fs_hot | 13.3 / 13.2 | 74.7 / 74.1 | 66.8 / 63.8 | 74.1 / 76.9 | 0.84 / 0.84 | 21.3 / 21.3 | 0.356 / 0.356 |
| sf_cold | 17.7 / 17.7 | 83.3 / 82.7 | 68.7 / 67.5 | 59.7 / 57.3 | 0.09 / 0.09 | 19.8 / 19.8 | 0.354 / 0.354 |

The assembly moves the UGB by 0.1 to 0.7% and takes 0.6 to 0.7 deg of margin, against a budget
of 5%. The copy error, the trim range and the power are DC figures, which a capacitance-only
extraction leaves unchanged. Settling moves by 5% or less except for the rising step at ff_cold,
37.0 to 45.6 ns. The assembly adds 27.6 fF to mir, which runs about 160 um from the DAC to stage1,
and 24.2 fF to out1 (`signoff extract signoff/refbuf_amp.toml`, against the leaves extracted
alone). With either capacitance added to the leaves-apart run at ff_cold the margin falls by
0.45 and 0.21 deg. Together they lift the small overshoot of the rising step from 0.15 to
0.22 mV, just past the 0.2 mV band of 0.1%, so the last crossing of the band moves from the
approach to the return of that overshoot.

### Replica

`make oppoint` lists the replica's operating point on the schematic. Over the seven sign-off
corners and the eight crossings, at vref 0.8 and 1.0 V, k = Rz gm6 spans 1.81 to 2.19 against
its budget of 1.7 to 2.3, and Mz's square-law saturation current is 43 uA or more against the
40 uA tail. With 40 mismatch samples (`signoff sim signoff/mau_refbuffer.toml oppoint
--schematic --samples 40`, commit e306124) k spans 1.94 to 2.25 at ss_cold, 1.98 to 2.30 at
sf_cold and 1.72 to 1.89 at fs_hot. MR1 and MR3, whose match sets the replica current, are one
ABBA quad at M6's channel length. The first cut spread k from 1.85 to 3.61 over the five corners,
and the first rebuilt replica reached 2.59 with mismatch. doc/design_notes.rst gives the
failures met on the way.

### Offset before and after trim

| Figure | Run | Value |
|---|---|---|
| Offset before trim, tt, 40 samples | offset bench in `make signoff` at f4a0e78 | sigma 1.48 mV, worst 3.55 mV |
| Offset before trim, ss_cold, 40 samples | offset_mv of trim_search in the same run | sigma 1.54 mV, worst 3.55 mV |
| Residual after trim, ss_cold, 40 samples | residual_mv of trim_search in the same run | worst 0.30 mV, every sample within 1 mV |
| Drift after trim, 40 samples trimmed at 27 C, read at -20 and 85 C | drift bench in the same run, tt, ss_cold and ff_hot | worst 0.34, 0.36 and 0.60 mV |
| Offset of a trimmed part at -20 and 85 C, 40 samples | the same runs | worst 0.59, 0.56 and 0.76 mV |

The drift bench trims each sample with tcl/trim.tcl at 27 C, as the tester does, and then reads
the offset at the same code at -20 and 85 C in the same ngspice session. It runs on the corner's
process and supply, and sets its own temperatures.

### Crossings

`make crossings` runs openloop, settle, trim, macro, pd, servo and the operating point once at
eight crossings of the specification's ranges, outside CI, with the whole macro extracted, and
writes doc/crossings.rst (generated, from commit 42cfdba). Every binding and project row is
met at every crossing. The crossing fs at 1.62 V and 85 C first missed the power-down row
(1.37 uA), so the pd inverter was mended and that corner became a sign-off corner. sf at 1.62 V
and -20 C became one where the replica's mismatch spread most.

### Open items

signoff/pending lists what is open. Every binding and stretch row is met at every sign-off
corner. The project's drift row misses at fs_hot (fast PMOS, slow NMOS, 1.62 V, 85 C), where one
of 40 samples drifts 1.00 mV between 27 and 85 C (1.18 mV in rampbuf, which shares the first
stage, DAC and bias). The trimmed offset there moves by about 0.6 mV even without mismatch, with
the systematic offset that the copy error shows (0.84 mV at fs_hot). Three recorded attempts at
M6 did not bring it inside 1 mV (doc/design_notes.rst), so the row is listed with its figure. One
internal budget is missed, though every row is met: the trim range
is 17.5 mV at ss_cold against the 18 mV budget. The longer M6 cost phase margin, which is now
75 deg at tt and 68.3 deg at ff_cold (82.6 and 76.8 deg with M6 at L = 1), still above the
budgets of 65 and 60 deg. The trim pins leave the macro in the decoder's own pin order, not in
bit order, and refbuf keeps a 5.2 um channel under refbuf_amp for the decoder's outputs (see
doc/design_notes.rst).

## rampbuf, the ramp-generator buffer

In a single-slope column ADC every column compares its pixel level with one ramp. rampbuf copies
that ramp from the sensor's ramp generator onto the ramp line that feeds every column's
comparator. It matches refbuf: the same input window of 0.8 to 1.0 V, the same supply and
temperature ranges, and refbuf's own bias, first stage, trim DAC, decoder and trim procedure,
used unchanged as cells, so that the two lines' offsets and drifts come from the same devices.
It places refbuf_comp too, the nulling device with its replica and servo, because k = Rz gm6 is
set by Mz, the replica and M6, which both buffers share. Only the second stage with its Miller
capacitor is its own, for a 10 pF line that must stay stable
from 5 to 15 pF. The ramp falls from 1.0 to 0.8 V in 2 to 20 us, then resets to 1.0 V and holds
for at least 1 us while the comparators auto-zero. rampbuf is simulated from the schematic of
its own second stage, with estimated wire loads, and from the extraction of refbuf's drawn cells.
It is not drawn yet.

```
 vramp ──5k──► refbuf_stage1 ── out1 ──► rampbuf_stage2 (M6, M7, Cc of ten plates) ──┬── vout ──► 10 pF ramp line
 vsense ─────►        ▲ mir, out1  └──── refbuf_comp (Mz, replica, servo) ── nz ───────┘
 trim[5:0] ──► refbuf_trimdec ──► refbuf_trimdac;  ibias 10 uA ──► refbuf_bias ──► nbias (decoupled in stage 2);  pd
```

| Block | Schematic | Contents |
|---|---|---|
| rampbuf_stage2 | spice/rampbuf_stage2.spice | refbuf's M6 and cascoded sink, Cc of ten 21 x 21 um plates (9.0 pF) from nz to vout, about 10 pF of gate capacitance on nbias, pd clamp of out1 |
| rampbuf_amp | spice/rampbuf_amp.spice | refbuf_bias, refbuf_stage1, refbuf_comp, refbuf_trimdac and rampbuf_stage2 |
| rampbuf | spice/rampbuf.spice | rampbuf_amp and refbuf_trimdec |

Its pins are refbuf's (vdd, vss, ibias, vsense, vout, pd, trim5 to trim0), with vramp in place of
vref. Tie vsense to the ramp line at its far end.

The second stage keeps refbuf's sizes, because a wider M6 adds most of out1's capacitance and
barely moves the second pole at 15 pF. The Miller capacitor grows to ten plates instead, chosen
against eight and twelve on margin at 5, 10 and 15 pF with 40 mismatch samples, and with k =
Rz gm6 set by Mz, the replica and M6, refbuf's comp serves unchanged. M7 copies nbias twelve
times into the line, where the loop no longer suppresses it above the crossing, so the second
stage decouples nbias with about 10 pF of gate capacitance. doc/design_notes.rst gives the
figures behind both choices.

### Results by corner

The figures come from `make signoff` at commit 42cfdba (signoff/mau_rampbuffer.toml), with
refbuf's drawn cells extracted and the new cells from their schematics with estimated wire
loads. Each cell is the worst of the rows' points at that corner: vramp 0.8 and 1.0 V for the
loop, both slopes (0.1 and 0.01 V/us) for the tracking and the reset, codes 0, +31 and -31 for
the power-down current.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | fs_hot | sf_cold | Limit |
|---|---|---|---|---|---|---|---|---|
| UGB into 10 pF (MHz) | 6.7 | 6.7 | 5.4 | 8.0 | 6.5 | 5.2 | 6.9 | 3 MHz or more |
| Margin, 5 / 10 / 15 pF (deg) | 89.0 / 78.5 / 70.2 | 93.5 / 84.2 / 76.6 | 92.2 / 82.9 / 75.3 | 84.5 / 72.9 / 64.4 | 84.3 / 72.7 / 64.3 | 88.1 / 78.4 / 70.6 | 94.4 / 85.0 / 77.2 | 55 deg or more; 95 deg or less at 10 pF |
| DC gain, 10 pF (dB) | 75.2 | 74.2 | 73.9 | 75.6 | 73.9 | 71.0 | 73.6 | 60 dB or more |
| Tracking error variation, worst slope (uV) | 55 | 67 | 69 | 43 | 35 | 47 | 64 | 100 uV or less |
| Reset settling to 0.2 mV (ns) | 148 | 172 | 199 | 104 | 119 | 181 | 173 | 500 ns or less |
| Output noise, 10 pF (uV rms, estimate) | 71 | 62 | 77 | 66 | 81 | 80 | 61 | 100 uV or less |
| k = Rz gm6 | 1.98 to 2.00 | 2.12 to 2.15 | 2.04 to 2.06 | 1.89 to 1.92 | 1.87 to 1.89 | 1.82 to 1.84 | 2.15 to 2.19 | 1.7 to 2.3 |
| Trim range (mV) | 20.6 | 17.5 | 21.2 | 20.6 | 24.3 | 21.3 | 19.8 | 15 mV or more |
| Copy error, untrimmed (mV) | 0.04 | 0.11 | 0.03 | 0.05 | 0.34 | 0.93 | 0.06 | 3 mV or less |
| Wake (ns) | 951 | 1060 | 1022 | 884 | 844 | 964 | 1053 | 2000 ns or less |
| Power-down current (uA) | 0.001 | 0.001 | 0.002 | 0.000 | 0.045 | 0.129 | 0.000 | 1 uA or less |

| Figure | Value | Limit (project row) |
|---|---|---|
| Phase margin into 10 pF, worst of 40 samples at sf_cold | 89.6 deg | 95 deg or less |
| Phase margin into 15 pF, worst of 40 samples at ff_cold | 58.8 deg | 55 deg or more |
| Share within 1 mV after the trim search, 40 samples at ss_cold (tcl/trim.tcl unchanged) | 1.0 | 0.95 or more |
| Drift after trim, 27 C to -20 and 85 C, worst of 40 samples at tt, ss_cold, ff_hot and fs_hot | 0.36, 0.39, 0.72 and 1.18 mV | 1 mV or less, missed at fs_hot and listed |
| Power at 1.8 V, 27 C, bench current included | 0.400 mW | 1 mW or less |
| Line moved by code +31 / -31 at 0.8 V | +18.6 to +26.0 / -17.9 to -24.8 mV | +14 to +32 / -32 to -14 mV |

The output noise is a small-signal estimate from `.noise` from 10 Hz to 100 MHz at vramp 0.9 V,
with the ramp source's own noise left out. The planted fault ramp_cc_four_plates, refbuf's four
Miller plates left in rampbuf_comp, fails the margin row (about 36 deg into 15 pF). `make
crossings` runs ramp_openloop, ramp_track, ramp_macro, ramp_pd and the operating point at the
same eight crossings as refbuf's and writes doc/crossings_rampbuf.rst.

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
| `make test` | runs the tests of the trim procedure, the yield script, the drift bench's arithmetic, the model bench's arithmetic, the flow reader and the routed netlist check, and checks both generated netlists against their scripts |
| `make layout` | writes build/gds/CELL.gds from each layout/CELL.tcl with Magic |
| `make layout-png` | draws doc/CELL.png of every drawn block from its GDS (needs `$PYTHON_EXE` with the klayout module) |
| `make oppoint CORNER=ss_cold VREF=0.8` | lists vrg, e, the replica current, MR3's current over MR1's and its saturation margin, the overdrive and Vds of Mz, Rz, gm6, k = Rz gm6, Mz's saturation current, and Vds minus Vdsat of M1, M2 and M5, on the schematic |
| `make crossings` | runs the shortest benches of both buffers at the eight crossings and writes doc/crossings.rst and doc/crossings_rampbuf.rst |
| `make trimdac` | writes spice/refbuf_trimdac.spice again from spice/make_trimdac.tcl |
| `make trimdec` | routes refbuf_trimdec and writes spice/refbuf_trimdec.spice and build/gds/refbuf_trimdec.gds again from the routed result |
| `make logic` | runs the decoder and model testbench in Icarus |
| `make flow` | places and routes refbuf_trimdec with the stock flow into build/flow, prints its slack, violations, wrong bits of the routed netlist against the RTL and its differences from the committed SPICE, and writes its GDS |
| `make trim-yield` | runs the trim search on the model for 200 parts and for the range check and writes doc/trim_yield.rst and doc/trim_yield.csv (about 9 minutes) |
| `make datasheet-data` | runs the openloop, settle, psrr, noise and trim_curve benches at every sign-off corner into build/datasheet |
| `make datasheet` | writes doc/electrical.rst and the datasheet's curves from the last `make signoff` and `make datasheet-data` (installs matplotlib from PyPI into build/venv) |

CI runs `.ci/run`, which checks the tools and calls `make check`. It routes the decoder, builds
every layout and runs `signoff run` on the nine configurations in signoff/, which took 12 to 13
minutes on 8 cores (`make signoff` at 42cfdba), most of it the planted faults on the whole
extraction and the sampled rows.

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
with their causes and fixes. doc/crossings.rst and doc/crossings_rampbuf.rst are the generated
records of the crossings runs of the two buffers, and doc/trim_yield.rst the generated record of
the trim yield on the model.
