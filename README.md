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
doc/datasheet.rst is the user's guide to both macros. rampbuf, a second macro in the same
repository, buffers the ramp of the same column ADC from the same cells and is drawn the same
way, with its own LEF (see below).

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
| refbuf_stage2 | spice/refbuf_stage2.spice | layout/refbuf_stage2.tcl, layout/stage2.tcl | M6 common source, cascoded sink, Cc of four 21 x 21 um MIM plates from nz to vout, pd clamp of out1 |
| refbuf_trimdac | spice/refbuf_trimdac.spice | layout/refbuf_trimdac.tcl | five binary-weighted bits of matched units in one common-centroid array with a dummy ring, sign pair to out1 or mir, written by spice/make_trimdac.tcl |
| refbuf_amp | spice/refbuf_amp.spice | layout/refbuf_amp.tcl, layout/amp.tcl | the five blocks, placed and wired inside a vdd and vss ring |
| refbuf_trimdec | rtl/refbuf_trimdec.sv, spice/refbuf_trimdec.spice | flow/ (stock OpenROAD flow) | two's complement trim[5:0] to trim_sign and trim_mag[4:0], -32 read as -31; the SPICE netlist of kit cells is written from the routed DEF by spice/make_trimdec.tcl |
| refbuf | spice/refbuf.spice | layout/refbuf.tcl, layout/macro.tcl | the macro: refbuf_amp and the routed refbuf_trimdec, with its LEF |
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
stage1 and stage2's rows, and vout runs in one metal3 strap from stage2's bar to the pin.
refbuf places refbuf_amp and the routed decoder, which sits inside refbuf_amp's ring beside
the DAC on a 29.9 x 40 um die. A pin constraint for the flow (flow/refbuf_trimdec_pins.tcl) puts
the decoder's inputs on its right edge in bit order and its outputs on its lower edge, so that
trim5 to trim0 leave the macro's right edge in order, trim5 at the top, and each output drops
straight to its track under refbuf_amp. layout/amp.tcl and layout/macro.tcl hold the floorplan
of the core and of the macro, and both buffers use them. `make layout` builds the leaves, both
cores, the decoder's GDS from the stock flow and then both macros, whose LEFs it writes to
build/lef/refbuf.lef and build/lef/rampbuf.lef. doc/datasheet.rst gives the pins' places.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the decoder |
| ibias | input | 10 uA bias current, which must be present whenever pd is low |
| vref | input | reference, 0.8 to 1.0 V |
| vsense | input | feedback, tied to the line |
| vout | output | line driver, 2 pF |
| pd | input | power-down, active high. The bias is clamped, ibias is shunted to vss, vout is released, and the line drifts toward vdd |
| trim5 to trim0 | input | static trim code in two's complement, trim5 the sign bit |

These are refbuf's pins. refbuf_amp and the model take the decoded code as trim_sign and
trim_mag[4:0] in place of trim[5:0]. Offset is vout - vref. A positive code (trim_sign low)
sinks the DAC current from out1 and raises vout, and a negative code (trim_sign high) sinks it
from mir and lowers vout. One code step is 0.68 mV at tt on the whole extraction (trim_curve
bench, the run that doc/curve_runs.rst names).

## Results

The extracted columns come from `make signoff` at commit fb6b05a, where the whole macro is
simulated from its extraction (capacitance only): the five analog blocks, the wiring between
them and the routed decoder, and only the kit inverters that drive the code pins in the benches
from their schematics. `make signoff` at commit 96f732b, after the trim pins were put in bit
order, gives every extracted figure of the table again at the precision shown (the wake and the
power-down current move in their fourth digit). Benches on refbuf_amp simulate its extraction, and benches on refbuf the
extraction of the whole macro. signoff's own table marks these rows "met on the schematic"
because the bench's code drivers are schematics; its notes and the run folders' cells.spice show
the extraction. The worst-corner column covers the seven sign-off corners: tt (1.8 V, 27 C), ss
at 1.62 V and ff at 1.98 V, each at -20 and 85 C, fs at 1.62 V and 85 C, and sf at 1.62 V and
-20 C. Where a row has bounds on both sides, that column gives the range. The schematic column
comes from `signoff sim signoff/mau_refbuffer.toml BENCH --corner tt --schematic` at the same
commit, where every block is its schematic, written as the fingers that the layout draws.

| Figure | Bench | Schematic, tt | Extracted, tt | Extracted, worst corner | Specification |
|---|---|---|---|---|---|
| DC gain, vref 0.8 / 1.0 V | openloop | 75.6 / 75.2 dB | 75.6 / 75.2 dB | 71.2 dB (fs_hot) | 60 dB or more, stretch 70 dB |
| UGB, vref 0.8 / 1.0 V | openloop | 18.1 / 18.9 MHz | 17.1 / 17.8 MHz | 13.1 MHz (fs_hot) | 10 MHz or more |
| Phase margin, vref 0.8 / 1.0 V | openloop | 74.7 / 74.5 deg | 74.4 / 74.2 deg | 67.4 to 82.7 deg | 55 deg or more, 95 deg or less (project row) |
| Phase margin, worst of 40 samples at ss_cold and sf_cold | openloop | | | 86.5 deg (sf_cold) | 95 deg or less (project row) |
| Settling to 0.1%, rise / fall | settle | 54.4 / 58.3 ns | 53.4 / 65.1 ns | 77.6 ns (fs_hot, fall) | 250 ns or less |
| Trim range, smaller sign | trim | 20.6 mV | 20.6 mV | 17.5 mV (ss_cold) | 15 mV or more |
| Output shift at code +16 / -16 | trim | +10.9 / -10.5 mV | +10.9 / -10.5 mV | +9.3 to +13.1 / -8.9 to -12.4 mV | +7 to +15 / -15 to -7 mV (project rows) |
| Output shift at code +16 / -16 through the decoder | code_trim | +10.9 / -10.5 mV | +10.9 / -10.5 mV | +9.3 to +13.1 / -8.9 to -12.4 mV | +7 to +15 / -15 to -7 mV (project rows) |
| Offset sigma before trim, 40 samples | offset | 1.37 mV | 1.73 mV | | 2 mV or less (stretch) |
| Offset sigma before trim, 200 samples | offset, `--samples 200` | 1.46 mV | 1.59 mV | | |
| Share within 1 mV after trim, 40 samples | trim_search | | | 1.0 (ss_cold) | 0.95 or more at ss_cold |
| Offset drift after trim, 27 C to -20 and 85 C, worst of 40 samples | drift | | 0.41 mV | 0.49 mV (fs_hot) | 1 mV or less (project row) |
| Power, bench current included | power | 0.396 mW | 0.396 mW | | 0.6 mW or less |
| Copy error without mismatch, worst of 0.8, 0.9 and 1.0 V | macro | 0.03 mV | 0.03 mV | 0.10 mV (ff_hot) | 2 mV at tt, 3 mV; 0.5 mV (project row) |
| Wake from pd release | macro | 316 ns | 341 ns | 365 ns (ss_hot) | 2000 ns or less |
| Line moved by code +31 / -31 | macro | +21.1 / -20.2 mV | +21.1 / -20.2 mV | +17.9 to +25.2 / -17.2 to -23.9 mV | +13 to +30 / -30 to -13 mV (project rows) |
| Supply current in power-down, worst of codes 0, +31 and -31 | pd | 0.0007 uA | 0.0008 uA | 0.13 uA (fs_hot) | 1 uA or less (project row) |
| Replica servo overshoot on vrg | servo | 0% | 0.002% | 0.03% (ff_cold) | 5% or less (project row) |
| Macro area | layout | | 12,549 um2 | | 15,000 um2 or less (project row) |

The DC figures (gain, trim, copy error, power) now read the same on the schematic and on the
extraction, because the schematic writes each drawn finger as its own device in the same model
bin. The offset sigma differs by its draws. The kit's threshold mismatch follows the area law for
each instance, so the schematic and the extraction have the same expected spread, and they draw
their samples in a different order of instances. The 200-sample runs (commit fb6b05a) show how far
40 samples can stray. The stretch row, judged on the extraction, is met on both.

### Model, decoder and flow

The figures come from `make signoff` at commit fb6b05a unless the run column names another.

| Figure | Bench | Value | Specification |
|---|---|---|---|
| Model UGB against the transistors, magnitude of the error | model | 0.23% (ss_hot) to 1.81% (ff_cold) | 10% or less |
| Model phase margin against the transistors | model | 0.06 to 0.47 deg | 2 deg or less (project row) |
| Model DC gain against the transistors, vref 0.9 V | model | 0.001 dB or less | 1 dB or less (project row) |
| Model offset against the transistors, codes 0, +31 and -31 | model | 0.16 to 0.24 mV | 0.5 mV or less (project row) |
| Model's smallest and largest trim step, codes -31 to 31 | model | 0.53 to 0.76 mV, 0.59 to 0.82 mV | 0.3 mV or more, 1.4 mV or less (project rows) |
| Model and transistor wake at tt | model | 341.0 and 341.5 ns | |
| Decoder netlist, wrong output bits over 64 codes | decoder, every corner | 0 | 0 (project row) |
| Logic bench failures, unknown outputs after power-up | logic | 0 and 0 | 0 and 0 |
| Setup and hold slack, four views, 5% derate | flow, `make signoff` at 96f732b | 1.64 and 0.36 ns | 0 ns or more |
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

UGB and phase margin at each corner and both ends of the reference range (vref 0.8 / 1.0 V). The
schematic figures come from `signoff sim signoff/mau_refbuffer.toml openloop --schematic` at
commit fb6b05a, every block its schematic, and the extracted ones from `make signoff` at the same
commit, on the whole extraction.

| Corner | UGB, schematic (MHz) | UGB, extracted (MHz) | Margin, schematic (deg) | Margin, extracted (deg) |
|---|---|---|---|---|
| tt | 18.1 / 18.9 | 17.1 / 17.8 | 74.7 / 74.5 | 74.4 / 74.2 |
| ss_cold | 18.1 / 18.9 | 17.2 / 17.9 | 81.4 / 81.3 | 80.8 / 80.8 |
| ss_hot | 14.5 / 15.1 | 13.8 / 14.4 | 79.8 / 79.9 | 79.5 / 79.6 |
| ff_cold | 22.0 / 22.9 | 20.6 / 21.5 | 68.1 / 67.7 | 68.0 / 67.5 |
| ff_hot | 17.5 / 18.2 | 16.5 / 17.1 | 67.7 / 67.4 | 67.7 / 67.4 |
| fs_hot | 13.8 / 14.3 | 13.1 / 13.6 | 73.3 / 73.1 | 73.0 / 72.8 |
| sf_cold | 18.6 / 19.5 | 17.6 / 18.4 | 83.3 / 83.5 | 82.6 / 82.7 |

The extraction lowers the UGB by 4.7 to 6.1% and the margin by 0.8 deg or less. Most of the UGB's
share is the 170 fF of fringe capacitance between nz and vout that Magic finds around the four
Cc plates, which the kit's MIM model, counting area only, leaves out. nz itself has 6.5 fF to
vss (`signoff extract signoff/refbuf_amp.toml`), well under the 30 fF at which its pole would
start to reach the crossing.

### Before and after the move of the Miller plates

The Miller plates moved from refbuf_comp to refbuf_stage2, so that rampbuf can place refbuf's
comp with its own plates, and in the same step the off devices were made standard-threshold and
the schematics written as drawn. Each cell gives the figure on the whole extraction before, from
`signoff sim signoff/mau_refbuffer.toml openloop settle macro drift` at commit e295c76, and
after, from `make signoff` at commit fb6b05a. UGB and margin are at vref 0.8 V, and the copy
error is without mismatch.

| Corner | UGB (MHz) | Margin (deg) | Rise (ns) | Fall (ns) | Copy error (mV) | Drift, worst of 40 (mV) |
|---|---|---|---|---|---|---|
| tt | 17.2 / 17.1 | 74.5 / 74.4 | 53.3 / 53.4 | 65.2 / 65.1 | 0.03 / 0.03 | 0.34 / 0.41 |
| ss_cold | 17.2 / 17.2 | 80.9 / 80.8 | 65.6 / 65.7 | 54.0 / 54.0 | 0.10 / 0.10 | 0.36 / 0.41 |
| ss_hot | 13.8 / 13.8 | 79.6 / 79.5 | 75.3 / 75.4 | 59.9 / 59.8 | 0.02 / 0.01 | |
| ff_cold | 20.7 / 20.6 | 68.0 / 68.0 | 45.6 / 44.9 | 54.9 / 54.6 | 0.05 / 0.04 | |
| ff_hot | 16.6 / 16.5 | 68.1 / 67.7 | 61.3 / 61.1 | 67.6 / 66.7 | 0.33 / 0.10 | 0.60 / 0.38 |
| fs_hot | 13.2 / 13.1 | 74.1 / 73.0 | 63.8 / 59.9 | 76.9 / 77.6 | 0.84 / 0.09 | 1.00 / 0.49 |
| sf_cold | 17.7 / 17.6 | 82.7 / 82.6 | 67.5 / 67.6 | 57.3 / 57.3 | 0.09 / 0.09 | |

The move itself shifts the UGB by 0.6% or less and the margin by 0.1 deg or less where the clamps
did not leak (tt, ss_hot and the cold corners). At the fast hot corners the old lvt clamps of vrg and
e leaked enough to raise k by up to 3.7% (fs_hot), and with them gone the margin there falls by
0.4 and 1.1 deg. The copy error and the drift at ff_hot and fs_hot fell with the clamp of out1.
At tt and ss_cold the worst drift rose by about 0.06 mV. The 40 samples are drawn anew over the
new extraction's instances, and the old clamp's leak at 85 C had partly cancelled the rest of the
circuit's drift, which runs the other way (doc/design_notes.rst).

### Replica

`make oppoint` lists the replica's operating point on the schematic. Over the seven sign-off
corners at vref 0.8 and 1.0 V, k = Rz gm6 spans 1.71 to 2.22 against its budget of 1.7 to 2.3
(`make oppoint` at each corner, commit fb6b05a), and 1.84 to 2.13 over the eight crossings
(`make crossings` at 96f732b). Mz's square-law
saturation current is 42 uA or more against the 40 uA tail. With 40 mismatch samples
(`signoff sim signoff/mau_refbuffer.toml oppoint --schematic --samples 40 --at vref=0.8,1.0`,
commit fb6b05a) k spans 1.87 to 2.34 at ss_cold, 1.93 to 2.45 at sf_cold and 1.60 to 1.79 at
fs_hot. The samples' phase margin stays within 95 deg at the cold corners (the sampled ceiling
row, 86.5 deg worst on the whole extraction) and reads 71.7 to 74.3 deg at fs_hot over 40
samples on the whole extraction (`signoff sim ... openloop --corner fs_hot --samples 40`). fs_hot
sits lowest because MR3 runs at the edge of triode there (doc/design_notes.rst, k of the ramp
buffer from node voltages), and the lvt clamps of vrg and e had lifted it by 3.7% until they
were made standard-threshold. MR1 and MR3, whose match sets the replica current, are one ABBA
quad at M6's channel length. The first cut spread k from 1.85 to 3.61 over the five corners, and
the first rebuilt replica reached 2.59 with mismatch. doc/design_notes.rst gives the failures met
on the way.

### Offset before and after trim

| Figure | Run | Value |
|---|---|---|
| Offset before trim, tt, 40 samples | offset bench in `make signoff` at fb6b05a | sigma 1.73 mV, worst 3.70 mV |
| Offset before trim, ss_cold, 40 samples | offset_mv of trim_search in the same run | sigma 1.83 mV, worst 3.82 mV |
| Residual after trim, ss_cold, 40 samples | residual_mv of trim_search in the same run | worst 0.30 mV, every sample within 1 mV |
| Drift after trim, 40 samples trimmed at 27 C, read at -20 and 85 C | drift bench in the same run, tt, ss_cold, ff_hot and fs_hot | worst 0.41, 0.41, 0.38 and 0.49 mV |
| Offset of a trimmed part at -20 and 85 C, 40 samples | the same runs | worst 0.73, 0.63, 0.59 and 0.74 mV |

The drift bench trims each sample with tcl/trim.tcl at 27 C and then reads the offset at the
same code at -20 and 85 C in the same ngspice session. It runs on the corner's process and
supply, and sets its own temperatures.

### Crossings

`make crossings` runs openloop, settle, trim, macro, pd, servo and the operating point once at
eight crossings of the specification's ranges, outside CI, with the whole macro extracted, and
writes doc/crossings.rst (generated, from commit 96f732b). Every binding and project row is
met at every crossing. The crossing fs at 1.62 V and 85 C first missed the power-down row
(1.37 uA), so the pd inverter was mended and that corner became a sign-off corner. sf at 1.62 V
and -20 C became one where the replica's mismatch spread most.

### Open items

signoff/pending is empty: every binding, stretch and project row is met at every sign-off
corner, on the whole extraction. The drift row at fs_hot (fast PMOS, slow NMOS, 1.62 V, 85 C),
which three attempts at M6 had not closed, was the pd clamp of out1 leaking into out1, and it
reads 0.49 mV worst of 40 samples on the whole extraction with the clamps made standard-threshold
(`make signoff` at fb6b05a, doc/design_notes.rst).
One internal budget is missed, though every row is met: the trim range is 17.5 mV at ss_cold
against the 18 mV budget. The longer M6 cost phase margin, which is 74 deg at tt and 67.5 deg at
ff_cold on the whole extraction (`make signoff` at fb6b05a; 82.6 and 76.8 deg with M6 at L = 1),
still above the budgets of 65 and 60 deg. At
fs_hot MR3 runs at the edge of triode (e sits high, with the slow NMOS follower's VGS), so it
copies about 0.9 of the replica current and k there is the lowest of the corners, 1.73 to 1.74
on rampbuf's row against its floor of 1.7 (ramp_oppoint in `make signoff` at 96f732b, whole
extraction; doc/design_notes.rst gives the attempts at it). Both macros keep a 5.2 um channel
under their cores for the decoder's outputs (see doc/design_notes.rst), and rampbuf leaves 38 x
72 um free beside its column of plates.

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
for at least 1 us while the comparators auto-zero. rampbuf is drawn whole, with its LEF, and
every rampbuf bench simulates the extraction of the whole macro or of rampbuf_amp.

```
 vramp ──5k──► refbuf_stage1 ── out1 ──► rampbuf_stage2 (M6, M7, Cc of ten plates) ──┬── vout ──► 10 pF ramp line
 vsense ─────►        ▲ mir, out1  └──── refbuf_comp (Mz, replica, servo) ── nz ───────┘
 trim[5:0] ──► refbuf_trimdec ──► refbuf_trimdac;  ibias 10 uA ──► refbuf_bias ──► nbias (decoupled in stage 2);  pd
```

| Block | Schematic | Layout | Contents |
|---|---|---|---|
| rampbuf_stage2 | spice/rampbuf_stage2.spice | layout/rampbuf_stage2.tcl, layout/stage2.tcl | refbuf's M6 and cascoded sink, Cc of ten 21 x 21 um plates (9.0 pF) from nz to vout, about 10 pF of gate capacitance on nbias under the plates, pd clamp of out1 |
| rampbuf_amp | spice/rampbuf_amp.spice | layout/rampbuf_amp.tcl, layout/amp.tcl | refbuf_bias, refbuf_stage1, refbuf_comp, refbuf_trimdac and rampbuf_stage2 inside a vdd and vss ring |
| rampbuf | spice/rampbuf.spice | layout/rampbuf.tcl, layout/macro.tcl | rampbuf_amp and the routed refbuf_trimdec, with its LEF |

Its pins are refbuf's (vdd, vss, ibias, vsense, vout, pd, trim5 to trim0), with vramp in place of
vref. Tie vsense to the ramp line at its far end.

The second stage keeps refbuf's sizes, because a wider M6 adds most of out1's capacitance and
barely moves the second pole at 15 pF. The Miller capacitor grows to ten plates instead, chosen
against eight and twelve on margin at 5, 10 and 15 pF with 40 mismatch samples, and with k =
Rz gm6 set by Mz, the replica and M6, refbuf's comp serves unchanged. M7 copies nbias twelve
times into the line, where the loop no longer suppresses it above the crossing, so the second
stage decouples nbias with about 10 pF of gate capacitance. doc/design_notes.rst gives the
figures behind both choices.

### Layout

rampbuf_stage2 is refbuf_stage2 with three more rows of plates below its rows, two columns of
five, drawn by the same script (layout/stage2.tcl), and the three nbias capacitors (lvt nfet 20 x 20 um) lie under the top three rows of
plates, where they take no area of their own. A metal2 sheet on vss covers their gates, so that
the plates' vout sheet couples 3.1 fF onto nbias in the extraction (`signoff run
signoff/rampbuf_stage2.toml`), against 31 fF in a scratch copy without the cover. nz has 7.8 fF
to vss and 424 fF of fringe to vout there, besides the plates. rampbuf_amp follows refbuf_amp's
floorplan exactly (layout/amp.tcl): comp, stage1 and the bias block are raised by the 72 um that
stage2 grows, so every strap between them and stage2's rows keeps its shape, nz meets the plates
in the gap between their top two rows, and only the DAC's lines to comp and stage1 grow. rampbuf
places rampbuf_amp and the same routed decoder as refbuf, at the same place and with the same
straps (layout/macro.tcl), so the trim pins sit where refbuf's do.

| Block | Area | Own row, bench |
|---|---|---|
| rampbuf_stage2 | 7,799 um2 (49.5 x 157.7 um), most of it the ten Cc plates | Miller capacitance from nz to vout at 1 MHz, ramp_cc |
| rampbuf_amp | 18,628 um2 (91.0 x 204.7 um) | open-loop UGB into 10 pF at vramp 0.9 V, ramp_openloop |
| rampbuf | 19,101 um2 (91.0 x 209.9 um), against a 20,000 um2 budget | output move at code +16 through the decoder, ramp_code_trim |

![rampbuf](doc/rampbuf.png) ![rampbuf_stage2](doc/rampbuf_stage2.png)

The column of ten plates sets rampbuf's height, and it leaves 38 x 72 um free in the left column
between the DAC and comp. The planted fault ramp_leaves_not_raised, rampbuf_amp.tcl with refbuf's
rise of 0, fails LVS (signoff/rampbuf_amp.toml).

### Results by corner

The figures come from `make signoff` at commit 96f732b (signoff/mau_rampbuffer.toml), on the
extraction of the whole macro or of rampbuf_amp. Each cell is the worst of the rows' points at
that corner: vramp 0.8 and 1.0 V for the loop, both slopes (0.1 and 0.01 V/us) for the tracking
and the reset, codes 0, +31 and -31 for the power-down current. k comes from node voltages in the
closed buffer (gm6 from out1's swing under a current into the line at 1 kHz, Rz from the voltage
across Mz under a current into nz at 1 Hz), because device probes do not reach an extracted
block.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | fs_hot | sf_cold | Limit |
|---|---|---|---|---|---|---|---|---|
| UGB into 10 pF (MHz) | 6.6 | 6.7 | 5.4 | 8.0 | 6.4 | 5.1 | 6.9 | 3 MHz or more |
| Margin, 5 / 10 / 15 pF (deg) | 88.3 / 77.7 / 69.5 | 92.8 / 83.4 / 75.8 | 91.6 / 82.1 / 74.5 | 83.9 / 72.2 / 63.8 | 83.1 / 71.7 / 63.4 | 85.7 / 76.0 / 68.4 | 94.4 / 84.9 / 77.2 | 55 deg or more; 95 deg or less at 10 pF |
| DC gain, 10 pF (dB) | 75.2 | 74.2 | 73.9 | 75.6 | 74.1 | 71.2 | 73.6 | 60 dB or more |
| Tracking error variation, worst slope (uV) | 55 | 66 | 69 | 43 | 46 | 58 | 66 | 100 uV or less |
| Reset settling to 0.2 mV (ns) | 145 | 171 | 197 | 103 | 114 | 167 | 173 | 500 ns or less |
| Output noise, 10 pF (uV rms, estimate) | 70 | 61 | 76 | 65 | 81 | 79 | 60 | 100 uV or less |
| k = Rz gm6 | 1.99 to 2.01 | 2.12 to 2.15 | 2.04 to 2.06 | 1.91 to 1.93 | 1.85 to 1.87 | 1.73 to 1.74 | 2.20 to 2.24 | 1.7 to 2.3 |
| Trim range (mV) | 20.6 | 17.5 | 21.2 | 20.6 | 24.3 | 21.3 | 19.8 | 15 mV or more |
| Copy error, untrimmed, no mismatch (mV) | 0.03 | 0.10 | 0.01 | 0.04 | 0.10 | 0.09 | 0.09 | 3 mV or less; 0.5 mV (project row) |
| Wake (ns) | 956 | 1067 | 1024 | 891 | 845 | 960 | 1062 | 2000 ns or less |
| Power-down current (uA) | 0.001 | 0.001 | 0.002 | 0.001 | 0.046 | 0.129 | 0.000 | 1 uA or less |

| Figure | Value | Limit (project row) |
|---|---|---|
| Phase margin into 10 pF, worst of 40 samples at sf_cold | 89.8 deg | 95 deg or less |
| Phase margin into 15 pF, worst of 40 samples at ff_cold | 62.0 deg | 55 deg or more |
| Share within 1 mV after the trim search, 40 samples at ss_cold (tcl/trim.tcl unchanged) | 1.0 | 0.95 or more |
| Drift after trim, 27 C to -20 and 85 C, worst of 40 samples at tt, ss_cold, ff_hot and fs_hot | 0.56, 0.61, 0.53 and 0.67 mV | 1 mV or less |
| Power at 1.8 V, 27 C, bench current included | 0.396 mW | 1 mW or less |
| Line moved by code +31 / -31 at 0.8 V | +18.6 to +26.0 / -17.9 to -24.8 mV | +14 to +32 / -32 to -14 mV |
| Area | 19,101 um2 | 20,000 um2 or less |

The output noise is a small-signal estimate from `.noise` from 10 Hz to 100 MHz at vramp 0.9 V,
with the ramp source's own noise left out. The worst drift is sample 13 at every corner, the
sample with the largest untrimmed offset (-4.5 mV at tt), because a part trimmed further drifts
further. The next worst reads 0.33 to 0.43 mV. The planted fault ramp_cc_four_plates, refbuf's
four Miller plates left in rampbuf_stage2's schematic and layout, fails the margin row (32.9 deg
into 15 pF at ff_cold), and ramp_ms4_lvt_clamp, the pd clamp of out1 put back to lvt 1/0.35 in
both, fails ramp_systematic_offset (0.84 mV at fs_hot). `make crossings` runs ramp_openloop,
ramp_track, ramp_macro, ramp_pd and the operating point at the same eight crossings as refbuf's
and writes doc/crossings_rampbuf.rst (generated, from commit 96f732b, on the whole extraction).
Every rampbuf row is met at every crossing there, and k spans 1.85 to 2.15.

### Before and after drawing

Each cell gives the figure before rampbuf was drawn, from `make signoff` at commit fb6b05a with
rampbuf_stage2 and the wiring of rampbuf_amp from their schematics and estimated wire loads and
refbuf's drawn cells extracted, and after, from `make signoff` at commit 96f732b on the whole
extraction. UGB and margin are the lower of vramp 0.8 and 1.0 V, tracking is the worse slope and
k the lower end. k before was read with ammeters in nz and stage 2's supply, and after from node
voltages (each agrees with the device probes to 1% on the schematic).

| Corner | UGB, 10 pF (MHz) | Margin, 5 pF (deg) | Margin, 10 pF (deg) | Margin, 15 pF (deg) | Tracking (uV) | Reset (ns) | Noise (uV rms) | k |
|---|---|---|---|---|---|---|---|---|
| tt | 6.66 / 6.63 | 89.0 / 88.3 | 78.3 / 77.7 | 70.1 / 69.5 | 55 / 55 | 147 / 145 | 70.8 / 70.4 | 1.99 / 1.99 |
| ss_cold | 6.72 / 6.69 | 93.4 / 92.8 | 84.0 / 83.4 | 76.2 / 75.8 | 66 / 66 | 172 / 171 | 61.4 / 61.1 | 2.12 / 2.12 |
| ss_hot | 5.41 / 5.39 | 92.1 / 91.6 | 82.7 / 82.1 | 74.9 / 74.5 | 69 / 69 | 198 / 197 | 76.3 / 75.9 | 2.04 / 2.04 |
| ff_cold | 8.00 / 7.96 | 84.6 / 83.9 | 72.9 / 72.2 | 64.4 / 63.8 | 43 / 43 | 105 / 103 | 65.5 / 65.4 | 1.91 / 1.91 |
| ff_hot | 6.43 / 6.40 | 83.8 / 83.1 | 72.3 / 71.7 | 64.0 / 63.4 | 46 / 46 | 116 / 114 | 81.2 / 81.0 | 1.86 / 1.85 |
| fs_hot | 5.13 / 5.11 | 86.3 / 85.7 | 76.6 / 76.0 | 68.8 / 68.4 | 58 / 58 | 170 / 167 | 79.4 / 79.0 | 1.73 / 1.73 |
| sf_cold | 6.90 / 6.87 | 95.0 / 94.4 | 85.5 / 84.9 | 77.7 / 77.2 | 66 / 66 | 175 / 173 | 60.6 / 60.4 | 2.21 / 2.20 |

Drawing moves the UGB by 0.5% or less and the margin by 0.8 deg or less, because the estimated
wire loads were close to what Magic finds (420 fF of fringe between nz and vout estimated, 424
fF extracted). The drift moved most, from 0.35, 0.36, 0.31 and 0.43 mV to the figures above,
because the 40 samples are drawn anew over the extraction's instances, and sample 13 of the new
draw is the one trimmed furthest.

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
| `make datasheet` | writes both macros' electrical tables (doc/electrical.rst, doc/electrical_rampbuf.rst) from the last `make signoff`, their pin maps (doc/pins_refbuf.rst, doc/pins_rampbuf.rst) from their LEFs, and the datasheet's curves from `make datasheet-data` (installs matplotlib from PyPI into build/venv) |

CI runs `.ci/run`, which checks the tools and calls `make check`. It routes the decoder, builds
every layout and runs `signoff run` on the twelve configurations in signoff/. On a clean clone of
commit 798c87c with an empty HOME it took 18.5 minutes on 8 cores, most of it the planted faults on
the whole extraction and the sampled rows.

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

doc/datasheet.rst is the user's guide to both macros, with their electrical characteristics
(doc/electrical.rst and doc/electrical_rampbuf.rst, generated), their pin maps (generated from
their LEFs) and the main curves. doc/design_review.rst holds the review of the plan with the test
or run that covers each finding. doc/design_notes.rst keeps the design failures met on the way,
with their causes and fixes. doc/crossings.rst and doc/crossings_rampbuf.rst are the generated
records of the crossings runs of the two buffers, and doc/trim_yield.rst the generated record of
the trim yield on the model.
