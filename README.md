# mau-refbuffer

mau-refbuffer is a trimmed column-reference buffer for a CMOS image sensor on SKY130. It is an
analog hard macro that copies a reference between 0.8 and 1.0 V onto the 2 pF line feeding the
column ADCs, and settles to 0.1% within 250 ns. It works from 1.62 to 1.98 V and from -20 to 85 C.

The amplifier is a two-stage Miller amplifier in unity gain. Its nulling resistor is a
pfet_01v8_lvt held in deep triode in series with the Miller capacitor. The gate of that device
comes from a replica of the second stage and of the device itself, so its resistance tracks 1/gm6
over process and temperature and the compensation zero stays at a fixed ratio of the second pole.
A 6-bit signed current DAC into the first-stage load trims the offset once in production.

## Block diagram

```
 vref ──5k──► M2 ┐ refbuf_stage1      out1 ──► M6 (PMOS CS) ──┬── vout ──► 2 pF line
 vsense ────► M1 ┘   mir │     │       │           M7 (sink) ──┘     │
                         │     │       └── Mz (triode) ── Cc (MIM) ──┘   refbuf_comp
       refbuf_trimdac ───┴─────┘             ▲ vrg
         ▲ trim_sign, trim_mag[4:0]     replica Mr1 ── r1 ── Mr2 ── sink
 ibias 10 uA ──► refbuf_bias ──► nbias, ncas to the tail M5, M7, the replica sink and the DAC units
 pd ──► refbuf_bias (clamps nbias and ncas, shunts ibias), out1 and vrg pulled to vdd
```

vref drives M2, on the output side of the mirror, and vsense drives M1, so the loop through vsense
is negative. Tie vsense to the line at its far end (force and sense).

| Block | File | Contents |
|---|---|---|
| refbuf_bias | spice/refbuf_bias.spice | 10 uA input, low-voltage cascode reference, pd clamps and inverter |
| refbuf_stage1 | spice/refbuf_stage1.spice | nfet_01v8_lvt pair, pfet_01v8_lvt mirror, tail, dummies |
| refbuf_comp | spice/refbuf_comp.spice | Mz in deep triode, Cc, replica Mr1 and Mr2, pd clamp of vrg |
| refbuf_stage2 | spice/refbuf_stage2.spice | M6 common source, cascoded sink, pd clamp of out1 |
| refbuf_trimdac | spice/refbuf_trimdac.spice | five binary-weighted bits of matched units, sign pair to out1 or mir, written by spice/make_trimdac.tcl |
| refbuf_amp | spice/refbuf_amp.spice | the five blocks, wired |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the logic |
| ibias | input | 10 uA bias current, which must be present whenever pd is low |
| vref | input | reference, 0.8 to 1.0 V |
| vsense | input | feedback, tied to the line |
| vout | output | line driver, 2 pF |
| pd | input | power-down, active high. The bias is clamped, ibias is shunted to vss and vout is left at high impedance |
| trim_sign, trim_mag[4:0] | input | static trim code in sign and magnitude |

Offset is vout - vref. A positive code (trim_sign low) sinks the DAC current from out1 and raises
vout, and a negative code (trim_sign high) sinks it from mir and lowers vout. One code step is
about 0.68 mV at tt.

## Results

Every figure below comes from ngspice on the schematic (no block is drawn yet), from
`signoff run signoff/mau_refbuffer.toml` at tt (1.8 V, 27 C) unless the row says otherwise. The
trim search figure is from `signoff sim signoff/mau_refbuffer.toml trim_search --corner tt`, and
the worst corner column is from the same sign-off run over all five corners. Where a row has
bounds on both sides, that column gives the range over the corners.

| Figure | Bench | tt | Worst corner | Specification | First-cut target |
|---|---|---|---|---|---|
| DC gain, vref 0.8 / 1.0 V | openloop | 72.7 / 72.2 dB | 70.8 dB (ss_hot) | 60 dB or more | 70 dB or more |
| UGB, vref 0.8 / 1.0 V | openloop | 19.9 / 21.2 MHz | 15.8 MHz (ss_hot) | 10 MHz or more | 18 to 22 MHz |
| Phase margin, vref 0.8 / 1.0 V | openloop | 88.8 / 89.5 deg | 75.7 deg (ff_hot) | 55 deg or more | 65 deg or more |
| Settling to 0.1%, rise / fall | settle | 71.8 / 60.3 ns | 95.4 ns (ss_cold) | 250 ns or less | 150 ns or less |
| Trim range, smaller sign | trim | 20.3 mV | 17.1 mV (ss_cold) | 15 mV or more | 18 mV or more |
| Output shift at code +16 / -16 | trim | +10.8 / -10.4 mV | +9.0 to +13.0 / -8.7 to -12.4 mV | +7 to +15 / -15 to -7 mV (project rows) | |
| Offset at code 0, no mismatch (`signoff sim ... offset --corner tt --samples 0`) | offset | 0.04 mV | | | 0.5 mV or less |
| Offset sigma before trim, 40 samples | offset | 1.61 mV | | 2 mV or less (stretch) | 1.9 mV |
| Share within 1 mV after trim, 40 samples | trim_search | 1.0 | 1.0 (ss_cold) | 0.95 or more at ss_cold | |
| Power, bench current included | power | 0.378 mW (210 uA) | | 0.6 mW or less | 250 uA or less |
| Copy error, worst of 0.8, 0.9, 1.0 V | macro | 0.04 mV | 0.29 mV (ff_hot) | 2 mV at tt, 3 mV | |
| Wake from pd release | macro | 295 ns | 326 ns (ss_cold) | 2000 ns or less | 1000 ns or less |
| Line moved by code +31 / -31 | macro | +20.7 / -20.0 mV | +17.4 to +25.0 / -16.7 to -24.0 mV | +13 to +30 / -30 to -13 mV (project rows) | |
| Supply current in power-down | macro | 0.009 uA | 0.80 uA (ff_hot) | 1 uA or less (project row) | 1 uA or less |

Every first-cut target is met at tt. Three internal budgets are still missed at the corners,
though every row is met: vrg is 0.23 V at ss_cold against 0.25 V, k = Rz gm6 spans 1.9 to 3.7
against 2 to 3, and Mz's square-law saturation current is below the 40 uA tail current
(`make oppoint`, schematic). doc/design_notes.rst gives the figures. The extracted-core rows are
judged on the schematic until the core is drawn. The model, the decoder and its flow are not built yet, so their rows stand open
in signoff/pending with every other part still to come.

## Using it

You need ngspice 45, tclsh 8.6, GNU make, the SKY130 kit under `$PDK_ROOT` (sky130A) and the
`signoff` command, which is the project's sign-off tool. `signoff run` ends in one verdict line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs every transistor bench at tt and prints each row's result |
| `make check` | runs the trim procedure's tests, then `signoff run` on each configuration in signoff/ |
| `make oppoint CORNER=ss_cold VREF=0.8` | lists vrg, the overdrive and Vds of Mz, Rz, gm6, k = Rz gm6, and Vds minus Vdsat of M1, M2 and M5 |
| `make test` | runs the trim procedure's tests and checks refbuf_trimdac.spice against its script |
| `make trimdac` | writes spice/refbuf_trimdac.spice again from spice/make_trimdac.tcl |

CI runs `.ci/run`, which checks the tools and calls `make check`. A whole sign-off run takes
under a minute on 8 cores.

## Trim procedure

tcl/trim.tcl is the production trim procedure. It reads a tester-style meter line
(`meter code=<code> vdiff=<volts>`, with vdiff = vout - vref) and rejects a missing, repeated or
garbled reading. It reads the offset at code 0, picks the correcting sign and finds the magnitude
by successive approximation, in 6 readings. It keeps the code with the smallest reading and stops
with an error when a correcting code drives the offset further out, which is what a reversed
polarity would do. benches/trim_search.tcl runs it on the transistors, one ngspice process a
mismatch sample.

## Documents

doc/design_review.rst holds the review of the plan with the test or run that covers each finding.
doc/design_notes.rst keeps the design failures met on the way, with their causes and fixes.
