Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification
and the plan. They worked cases by hand on the kit's device models and ran no circuit. A second
reading of the plan added findings 10 and 11. Finding 12 came from the first-cut
operating-point listing. Findings 13 to 20 came from a review of the first cut, read as
netlists and waveforms with its operating points listed at the five corners. That review ran no
circuit of its own, and findings 13, 14 and 19 rest on runs of the first-cut netlists. The
rebuilt replica (finding 13) changed the architecture, so it was reviewed again by a reviewer
who had only the specification, the plan and the changed netlists. That review ran its cases in
ngspice, with 40 fixed-seed mismatch samples where mismatch matters, and added findings 21 to
23. The decoder, the top cell, the model with its bench, the logic bench, the flow and the
trim yield record were then reviewed by a reviewer who had only the specification, the plan and
those files. That review ran Icarus, ngspice, Yosys, OpenROAD's sta and the model bench in a
copy of the project, and added findings 24 to 29. The plan for the work beyond the
specification (the leaves drawn, the assembled macro, the ramp buffer and a low-power mode) was
read by one reviewer with the specification, the plan, the netlists and the measured results,
who ran short ngspice cases on scratch copies of the schematics. Its findings are L1 to L10.
The built macro (refbuf drawn whole, rampbuf on transistors) was then read as netlists, layouts
and a sign-off run of every configuration, with a hold-out run of its own on the whole
extraction at twelve corners and crossings. One reviewer then read the plan for the next work
(one nulling device for both buffers, the off devices, a low-power mode) and ran scaled copies
of the schematics. Its findings are F1 to F5 and V1 to V5. V1 to V4 concern the low-power mode,
which is not built yet, and stay open. The table keeps every finding with its fix and the test
or run that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With pfet_01v8 (VSG 1.07 V at 10 uA, 10/0.5, tt and 1.17 V at ss, -20 C) the replica stack
       needs about 2.4 V. The sink pulls vrg to vss, Mz is off and Cc is cut from out1, so the loop
       has no phase margin.
     - serious
     - Every PMOS is pfet_01v8_lvt. Mz and Mr2 are short lvt devices, each in its own n-well tied
       to its source side. vrg had to stay at 0.25 V or more at ss, -20 C to keep the replica
       sink saturated. Since finding 13 that sink sits at the servo node e, and vrg may fall to
       about 30 mV.
     - ``make oppoint`` (bench oppoint) at all five corners and vref 0.8 and 1.0 V lists vrg, the
       overdrive and Vds of Mz, and k. Then the phase_margin row at every corner.
   * - 2
     - With pfet_01v8 loads at ss, -20 C, out1 and mir sit near 0.2 to 0.4 V. At vref 1.0 V the
       pair is in triode, the loop gain falls to 35 to 45 dB and the copy error grows to 6 to 18 mV.
     - serious
     - lvt mirror and M6. Vds minus Vdsat of M1 and M2 must be 0.1 V or more at ss, -20 C and
       vref 1.0 V.
     - The dc_gain row at vref 1.0 V on ss_cold, the function row (macro bench) on ss_cold, and
       ``make oppoint CORNER=ss_cold VREF=1.0`` for the margins of M1, M2 and M5.
   * - 3
     - With k = Rz gm6 of 1.2 to 2 and p2 taken as gm6/CL, the zero lands far above the UGB and
       the full p2 is only about 2 UGB. The margin at ff, -20 C falls below 55 deg once extracted.
     - serious
     - p2 and the zero use the full two-stage expressions. k is set by the Mz to Mr2 ratio, and
       gm6 is 1.0 mS or more at ff, -20 C. The k budget is now 1.7 to 2.3 (finding 14).
     - The phase_margin row at every corner on the schematic, then ff_cold on the extracted core
       with bandwidth and margin compared before and after extraction.
   * - 4
     - The mirror devices set both the mirror pole and the mirror's share of offset. Sized for
       1.0 mV of offset, the mirror pole costs 10 to 17 deg at ff, -20 C.
     - serious
     - Larger Cc and tail together, which raise the mirror pole at the same mirror area. The
       mirror pole is held at 3 UGB or more and the offset split is 1.0 mV pair and 1.6 mV mirror.
     - The offset_sigma row (offset bench, 40 samples at tt) and the phase_margin row at ff_cold.
   * - 5
     - A trim code held in a register cleared by reset loses the production code at every reset
       and power-up.
     - serious
     - The code is a static pin bus. The only logic is a combinational two's complement to
       sign and magnitude decoder, with -32 read as -31.
     - The logic bench over all 64 codes, and the macro bench applying codes on the pins.
   * - 6
     - A DAC unit of I_tail/224 gives a trim step of 0.83 mV at 85 C.
     - minor
     - A smaller unit, so that the step stays near 0.6 to 0.75 mV with 18 mV or more of range
       each way at every corner.
     - The trim_range row at every corner.
   * - 7
     - The tail headroom left out the pair's body effect (about 40 mV), which leaves no margin at
       ss, -20 C and vref 0.8 V.
     - minor
     - Body effect counted. The pair runs in weak inversion and the tail's Vdsat is near 0.1 V.
     - ``make oppoint CORNER=ss_cold VREF=0.8``.
   * - 8
     - A linear trim sweep needs about 2,500 ngspice starts in CI.
     - minor
     - Successive approximation, six readings a sample (seven allowed), one ngspice process a
       sample.
     - The CI time of the trimmed_offset row.
   * - 9
     - With ibias absent and pd low, out1 has no DC path and the line is undefined.
     - minor
     - None in the circuit. ibias must be present whenever pd is low, and the datasheet says so.
     - None needed.
   * - 10
     - The trim polarity was undefined. With the benches making trim_sign themselves, a reversed
       sign in the shipped decoder passes every row, and a part 5 mV high ends about 10 mV high
       after trim.
     - serious
     - Offset is vout - vref. trim_sign = 1 is a negative code, and a positive code sinks the DAC
       sum from out1 and raises vout. The trim search stops with an error when a reading moves the
       wrong way.
     - Rows trim_sign_plus and trim_sign_minus (signed shift at +16 and -16 on refbuf_amp), rows
       macro_trim_plus and macro_trim_minus (through refbuf_trimdec on refbuf), rows code_trim_plus
       and code_trim_minus (signed shift at +16 and -16 through the decoder), and the trim
       procedure's reversed-polarity test.
   * - 11
     - An error with a sign passes a row that has only a maximum. A buffer 8 mV low reports -8 mV
       and passes the function rows, and a model 25% slow passes the model_ugb row.
     - serious
     - copy_error_mv is the largest magnitude of the three errors, and ugb_error_pct is a
       magnitude in percent of the transistor figure.
     - The planted fault negative_copy_error (the line about 19 mV low) must fail function_typical.
       The model bench prints ugb_error_pct as a magnitude (model_ugb row).
   * - 12
     - Mz must pass I_tail while Cc slews, which needs about 0.17 V of overdrive with k at 2 to 3.
       With vrg at 0.25 V or more at ss, -20 C the stack leaves Mz about 40 mV, so its square-law
       saturation current is 7.6 uA there and 21 uA at tt.
     - minor
     - Reassessed after finding 13. The repaired replica gives Mz 0.14 to 0.24 V of overdrive at
       k near 2, so its saturation current is 44 to 66 uA at the five corners, against the 40 uA
       tail. It is 39 uA at sf, -20 C and vref 1.0 V, a crossing.
     - ``make oppoint`` (mz_isat_ua) at every corner, the crossings record, and the settle_rise
       and settle_fall rows.
   * - 13
     - The replica does not track. At vref 0.8 V, k = Rz gm6 is 2.45 at tt, 3.61 at ss, -20 C
       and 1.85 at ff, 85 C, a wider spread than a fixed resistor would give from gm6 alone
       (2.17 to 2.90). At ss, -20 C Mz has 42 mV of overdrive, the zero falls onto the crossing
       (32 to 40 MHz of UGB, 96 to 102 deg of margin) and the rising step creeps in to 94 ns.
     - serious
     - Mz's copy is five series units, so that it carries Mz's threshold at zero Vds, and a servo
       sets the replica current at a node with headroom and drives vrg through a follower.
       k is 1.79 to 2.25 over the five corners and ten crossings.
     - ``make oppoint`` at the five corners, the oppoint runs of ``make crossings``, the
       phase_margin_ceiling row (95 deg, on the extracted core at every corner) and the
       servo_overshoot row.
   * - 14
     - The k budget of 2 to 3 assumed gm6/gm1 near 4. As built gm6/gm1 is near 2.6, and the zero
       sits at gm6/(gm1 (k - 1)) times the UGB, so k = 3 leaves it at 1.3 UGB.
     - serious
     - k is held at 1.7 to 2.3, which puts the zero at 2 UGB or more and keeps the margin near
       75 deg at the low end.
     - As finding 13.
   * - 15
     - A drawn block is simulated from its extraction, so a fault patched into its schematic
       alone moves no figure. negative_copy_error would stop failing function_typical once
       refbuf_stage1 is drawn.
     - serious
     - A fault in a drawn block patches its layout script together with its schematic and
       rebuilds the layout (build = "make layout").
     - The faults check with the core drawn.
   * - 16
     - The drawn core is simulated extracted, where devices are renumbered, so device probes stop
       ngspice. out1's capacitance is mostly M6's gate, so capacitors read from the extracted
       netlist miss most of it.
     - serious
     - Benches on drawn blocks read node voltages and source currents. The model's parameters
       will come from AC node voltages and source currents on the assembled amplifier.
     - The stage1_gm, comp_rz and servo benches, and the model_ugb row on the model bench, which
       reads held-node currents on the assembled amplifier.
   * - 17
     - With the zero near the crossing the loop rests on a shelf of gain gm1 (k - 1)/gm6, and a
       model with two poles and the zero reads its UGB 12% high at ss, -20 C.
     - serious
     - Finding 13 first, which brings the UGB at ss, -20 C from 32 to 18 MHz on the schematic.
       The model adds the pole of Rz with C1 and the mirror's pole-zero pair wherever they move
       its UGB by more than a few percent.
     - The model_ugb row at every corner.
   * - 18
     - A model that decodes trim[5:0] itself, driven by the decoder's sign and magnitude, reads
       code -1 as -31.
     - serious
     - The model has refbuf_amp's pins (sign and magnitude), and the decoder stays outside it.
     - The logic bench over all 64 codes (logic_bench row) and the planted fault
       minus32_as_plus31.
   * - 19
     - refbuf_comp's bottom-plate estimate Cbp is not one of the Cw\_ wire loads. Left in the
       schematic of a drawn block, LVS finds no such device in the layout.
     - minor
     - It was removed with the wire loads when refbuf_comp was drawn.
     - LVS of refbuf_comp.
   * - 20
     - Finding 12 follows from finding 13.
     - minor
     - Reassessed after finding 13 (see finding 12).
     - ``make oppoint`` (mz_isat_ua) at every corner.
   * - 21
     - k = Rz gm6 holds 1.7 to 2.3 only without mismatch. MR1 against MR3 (10/1 lvt each, about
       4.9 mV of threshold difference per sigma) goes straight into the replica current. Over 40
       samples at vref 1.0 V k reaches 2.50 at ss, -20 C and 2.59 at sf, -20 C, and 1.685 at fs,
       85 C. The extracted openloop reaches 96.1 deg at ss, -20 C and 97.2 deg at sf, -20 C, above
       the 95 deg ceiling in 3 and 4 of 80 runs (40 samples at two vref each). Settling is unaffected (60 to 83 ns at sf, -20 C).
     - minor
     - Repaired later. M6 went to L = 1.5 for the stretch gain, and MR1 and MR3 followed it
       to 17.5/1.5 each at M6's current per square, drawn as one ABBA quad of 8.75 um units.
       Over 40 samples k now spans 1.98 to 2.30 at sf, -20 C and 1.72 to 1.89 at fs, 85 C, and
       the extracted margin reaches 87.8 deg. Larger replica currents were tried and dropped
       (design notes, replica spread by mismatch). sf, 1.62 V, -20 C is now a sign-off corner.
     - Row phase_margin_ceiling_sampled (95 deg in every one of 40 samples at ss_cold and
       sf_cold, vref 0.8 and 1.0 V, extracted), and ``make oppoint`` with ``--samples 40``.
   * - 22
     - Mz's square-law saturation current is 38.8 uA at sf, -20 C and vref 1.0 V, below the
       40 uA tail, and 30 to 35 uA in the worst mismatch samples.
     - minor
     - None. In the specified 0.2 V step Mz's Vds peaks at 62 mV against 130 mV of overdrive
       (sf, -20 C), so Mz stays in triode while Cc slews. The budget of finding 12 is read as
       that condition.
     - The settle_rise and settle_fall rows at every corner, and the review's step run with
       Mz's Vds probed (nz - out1).
   * - 23
     - The design notes said that MR3 keeps 4 mV of saturation margin at fs, 85 C. It already
       carries 10% less than MR1 there, partly through the off clamp MS6 leaking 0.26 uA into e.
     - minor
     - The note is corrected, and ``make oppoint`` lists the ratio of MR3's current to MR1's
       (mr3_ratio).
     - ``make oppoint CORNER=fs_hot``.
   * - 24
     - The model bench passed a model wrong by a factor of 2, because its only agreement row was
       UGB and nothing tested how it derives the parameters. With the tt parameters, half RZ gave
       a UGB 7.0% low (passing) but 68.6 deg of margin instead of 86.9 deg, double C2 gave 7.6%
       and 74.6 deg, and double GO1 a DC gain 6 dB low.
     - serious
     - The bench also prints the margin, DC gain and offset of the model against the
       transistors, and rows hold them. tests/test_model_bench.tcl feeds the derivation with
       readings made from known parameter sets and checks that it returns them, and that a
       missing or garbled reading fails.
     - Rows model_pm (2 deg), model_gain (1 dB) and model_offset (0.5 mV) at every corner, and
       ``make test``. A doubled ITAIL still passes every row (only the slew moves), and a model
       offset of the wrong sign passes model_offset at tt (0.49 mV) but not at ss_cold (0.59 mV).
   * - 25
     - The model's phase margin sat 3.5 to 4.7 deg above the transistors' at every corner (86.9
       against 82.8 deg at tt), because the mirror doublet was matched to the pair's magnitude at
       20 MHz only, and the pair lags -10.4 deg there against the doublet's -5.6 deg.
     - minor
     - An excess pole of the pair (FP) is fitted with the doublet to the pair's magnitude and
       phase at 20 MHz.
     - Row model_pm.
   * - 26
     - No row limited the largest trim step. With bit 4 drawn with 20 units every row passed,
       while the step from code 15 to 16 was 3.40 mV at tt, so offsets in that gap could not be
       trimmed within 1 mV.
     - minor
     - A row on the model's largest step between neighbouring codes.
     - Row model_max_step (1.4 mV) and the planted fault dac_bit4_wide.
   * - 27
     - The yield record could not see bits 3 and 4. Its offsets reach only codes -6 to +6, and
       with WEIGHT4 halved it still gave 200 of 200 parts with the same codes.
     - minor
     - The record adds a range check, the same search on offsets from -15 to 15 mV in 1 mV
       steps, and gives the largest code chosen.
     - ``make trim-yield`` (doc/trim_yield.rst). With WEIGHT4 halved the range check fails at
       +-15 mV (a scratch run with 5 mV steps).
   * - 28
     - The flow timed ss_100C_1v60, but the routed decoder is slower at ss_n40C_1v60 (1.2845
       against 1.7085 ns of setup slack in sta), so its slow view was not the slowest.
     - minor
     - The flow times four views, ss and ff at -40 and 100 C, with the 5% derate.
     - Rows flow_setup and flow_hold.
   * - 29
     - The routed decoder and the simulated one are separate netlists, and nothing compared
       either with the RTL over all 64 codes. The transistor rows read codes 0, +-16 and +-31
       only, and would pass a ones' complement negation (-16 read as 15 gives -10.2 mV).
     - minor
     - The decoder bench runs spice/refbuf_trimdec.spice over all 64 codes at every corner, and
       the flow simulates its routed netlist with the kit's cell models against the RTL.
     - Rows decoder_codes and flow_function. A wrong gate planted in a scratch copy of either
       netlist was counted (96 and 42 wrong bits).
   * - L1
     - The ramp buffer with M6, M7 and Mz doubled keeps 47.7 to 51.7 deg at 15 pF, because M6's
       gate is most of out1's capacitance. With Cc doubled it holds 63 to 91 deg, near the
       95 deg ceiling at 5 pF and ss, -20 C.
     - serious
     - rampbuf keeps refbuf's second stage and grows Cc to ten plates (9.0 pF), chosen on margin
       at 5, 10 and 15 pF with 40 samples against eight and twelve plates (design notes, ramp
       buffer compensation and noise). The 95 deg ceiling applies at 10 pF only.
     - Rows ramp_phase_margin (5, 10 and 15 pF at every corner), ramp_phase_margin_ceiling
       (10 pF), and the sampled rows at sf_cold (10 pF) and ff_cold (15 pF).
   * - L2
     - The ramp buffer on this first stage reads 100 to 119 uV rms of output noise from 10 Hz to
       100 MHz, above its 100 uV budget.
     - serious
     - Neither the loop's bandwidth nor gm1 was the cause: four more Cc plates moved the noise by
       2 uV. ngspice's per-device contributions named the bias line, which M7 copies twelve
       times into vout above the crossing. About 10 pF of gate capacitance on nbias in
       rampbuf_stage2 brings the worst corner to 81 uV (schematic of the new cells, estimate).
     - Row ramp_noise at every corner into 10 pF.
   * - L3
     - Halving every current for a low-power mode drops k to 1.39 at fs, 85 C and the UGB to
       8.35 MHz, because M6 runs in moderate inversion.
     - serious
     - The mode needs its own design before it is built.
     - Not built yet.
   * - L4
     - A trimmed part drew up to 4.22 uA in power-down at fs, 1.62 V, 85 C (code -31), through
       the lvt PMOS of the DAC's input inverters, and the pd_current row read code 0 only.
     - serious
     - Standard-threshold PMOS (1/0.5) in the DAC's input inverters. The pd bench reads the
       macro's own supply current at codes 0, +31 and -31.
     - Row pd_current at every corner (0.13 uA worst, fs_hot, with the DAC extracted), and the pd
       bench at the crossings.
   * - L5
     - The flow resynthesises the decoder and adds hold buffers, so its routed netlist is not the
       one that the macro simulates, and LVS of an assembled macro could not match.
     - serious
     - The 12 delay cells were the flow's port buffers, which it had chosen itself, and not hold
       buffers. The flow now buffers ports with buf_1 and skips hold repair on the static code,
       and spice/make_trimdec.tcl writes the macro's netlist from the routed DEF, so the netlist
       simulated, routed and compared in LVS is one.
     - LVS of refbuf (signoff/refbuf.toml), the decoder bench on that netlist at every corner,
       and the flow bench's rows flow_function and flow_netlist.
   * - L6
     - The leaves and the decoder do not fit a 12,000 um2 macro once the dummy rings and the
       supply ring are counted.
     - minor
     - The area budget is 15,000 um2. refbuf first came to 13,597 um2 with the decoder inside
       refbuf_amp's ring on a 29.9 x 40 um die. With the Miller plates in refbuf_stage2 and comp
       redrawn around them, refbuf_amp is 12,076 um2 and refbuf 12,549 um2.
     - Row macro_area (refbuf.area_um2).
   * - L7
     - A capacitance-only extraction cannot check a resistance budget for the vout strap.
     - minor
     - The budget is dropped, and vout stays one wide strap.
     - None.
   * - L8
     - Under a layout fault only nets labelled in the top cell can be probed, and the model bench
       drives out1.
     - minor
     - out1, vrg, e and the tail are labelled in refbuf_amp's top cell.
     - The faults check on the whole extraction.
   * - L9
     - Once refbuf_amp is drawn and listed, command benches that list only the leaves lose the
       assembly's extraction without a word.
     - minor
     - The cell lists of trim_search, drift and model name refbuf_amp, which is listed with its
       layout.
     - Their runs' cells.spice, which hold refbuf_amp's extraction.
   * - L10
     - The flow must run twice in CI once refbuf is assembled, for its GDS and as its bench, and
       the two runs must agree.
     - minor
     - The decoder's SPICE is written from the routed result, the GDS is routed in a folder of its
       own, and the flow bench routes again and compares its netlist with the committed one.
       Three runs gave byte-identical DEF, netlist and database.
     - Row flow_netlist.
   * - F1
     - The drift row misses at fs, 1.62 V, 85 C because the pd clamp of out1 (MS4, an lvt PMOS
       of 1/0.35 at VGS = 0 in normal mode) leaks into out1, an input offset of I/gm1 that grows
       with temperature. The three recorded attempts moved M6, which is not the cause.
     - serious
     - Every device that is off in normal mode and touches out1, mir, nz, vrg, e, r1, nbias,
       ncas or pg is standard-threshold and 0.5 um long (MS1A, MS1B, MS2 to MS6). The offset was
       taken apart device by device and each off device's leak at fs_hot and ff_hot is tabled in
       the design notes (Leaks of the off devices). MS4 gave -0.72 mV of the -0.54 mV drift
       (scratch copies of the schematic at e295c76).
     - Rows drift_after_trim and ramp_drift_after_trim at fs_hot with 40 samples; project rows
       systematic_offset and ramp_systematic_offset (copy error without mismatch, 0.5 mV or less
       at every corner), which the planted faults ms4_lvt_clamp and ramp_ms4_lvt_clamp fail.
   * - F2
     - The offset sigma before trim reads 2.26 mV on the schematic against 1.48 mV on the
       extraction, because the schematic writes the pair and mirror as one device a side where
       the layout draws two fingers.
     - serious
     - Every device whose match sets a figure is written as the fingers or units that the
       layout draws. The gap was mostly the 40-sample draw: the same schematic reads 1.62 mV over
       200 samples (offset bench, e295c76), since the kit's mismatch follows the area law per
       instance. Writing the fingers also puts the mirror in the model bin that the extraction
       uses.
     - The offset bench on the schematic and on the extraction, both in the README.
   * - F3
     - rampbuf_comp repeats refbuf_comp's replica and servo line for line, so a replica fix must be
       made and drawn twice.
     - minor
     - The Miller plates moved to each second stage (four in refbuf_stage2, ten in
       rampbuf_stage2), rampbuf_comp is gone, and both buffers place refbuf_comp, which holds Mz,
       the replica and the servo. nz joins comp to its stage2's plates.
     - The whole extraction of refbuf before and after the move (README); the ramp benches on the
       extracted refbuf_comp.
   * - F4
     - refbuf's trim pins leave the edge in the decoder's own order, not bit order.
     - minor
     - A pin constraint for the flow (flow/refbuf_trimdec_pins.tcl) puts the decoder's inputs on
       its right edge in bit order and its outputs on its lower edge. Both macros are assembled
       by layout/macro.tcl, which takes the inputs straight out, trim5 at the top.
     - The LEF's pin order in the datasheet's pin map. layout/macro.tcl stops the build when the
       decoder's inputs are out of bit order.
   * - F5
     - 53 to 70 mV of a 100 mV supply step reaches the line, and the supply rejection is 23 to
       27 dB at 1 MHz, because the Miller capacitor couples vdd through the PMOS output stage to
       the line above the crossing. The specification fixes that topology.
     - minor
     - Stated in the datasheet with the supply rejection curve. No row asks for more.
     - The psrr bench's curve (``make datasheet-data``).
   * - V1
     - The low-power mode as planned (every current halved) gives k = 1.37 at fs_hot.
     - serious
     - Open, with the mode: stage 2 and Mz halved by width at their normal current density.
     - The mode's own rows for k, margin, UGB and settling, when the mode is built.
   * - V2
     - Halving the DAC units by width gives 0.44 times their current.
     - minor
     - Open, with the mode: twice the length, or a DAC gate line of its own.
     - The offset move between modes, when the mode is built.
   * - V3
     - In the low-power mode the margin at sf, -20 C reads 91.7 deg nominal, near the ceiling
       with mismatch.
     - minor
     - Open, with the mode: the sampled ceiling is run in that mode before anything is drawn.
     - A sampled margin-ceiling row in that mode, when the mode is built.
   * - V4
     - The plan gave a wrong reason for sharing Mz, and rampbuf's power row in the mode gated
       nothing.
     - minor
     - The plan is corrected. k is shared because Mz, the replica and M6 are.
     - The mode's rows as written, when the mode is built.
   * - V5
     - rampbuf's area by hand is 18,800 to 19,600 um2 against 20,000.
     - minor
     - The nbias decoupling lies under the top three rows of plates in rampbuf_stage2, under a
       metal2 cover on vss. rampbuf is 91.0 x 209.9 um, 19,101 um2, with the ten plates' column
       setting its height.
     - The row ramp_macro_area of signoff/mau_rampbuffer.toml, judged on the drawn macro.
   * - D1
     - The documents held the line in power-down and gave drift only for a 27 C trim.
     - minor
     - Corrected: the line drifts toward vdd; a part trimmed cold can leave the 1 mV window hot.
     - No bench reads either case.
