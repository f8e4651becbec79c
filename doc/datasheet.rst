mau-refbuffer datasheet
=======================

mau-refbuffer (cell refbuf) is a trimmed reference buffer for the column line of a CMOS image
sensor, a hard macro on SKY130. It copies a reference between 0.8 and 1.0 V onto a 2 pF line and
settles to 0.1% within 250 ns. You set its offset once in production with a 6-bit code on its
trim pins, and it works from 1.62 to 1.98 V and from -20 to 85 C.

The amplifier is a two-stage Miller amplifier in unity gain. The zero-nulling resistor in series
with the Miller capacitor is a pfet_01v8_lvt in deep triode. Its gate is driven from a replica of
the second stage and of the nulling device itself, so that its resistance tracks 1/gm of the
second stage over process and temperature and the compensation zero stays above the crossing.

Block diagram
-------------

::

   trim[5:0] ──► refbuf_trimdec ──► trim_sign, trim_mag[4:0] ──► refbuf_trimdac
                                                                   │ mir   │ out1
   vref ──► M2 ┐ refbuf_stage1 ────────────────────────────────────┴───────┤
   vsense ─► M1 ┘                                    out1 ──► M6 ──┬── vout ──► line
                                                      │       M7 ──┘    │  refbuf_stage2
                                                      └─ Mz ── nz ── Cc ┘
                                                         ▲ vrg (replica and servo)  refbuf_comp
   ibias 10 uA ──► refbuf_bias ──► nbias, ncas
   pd ──► refbuf_bias, refbuf_stage2, refbuf_comp

refbuf holds refbuf_amp (the five analog blocks) and refbuf_trimdec, a combinational decoder
built from the PDK's sky130_fd_sc_hd standard cells. The routed decoder passes a code change
from trim[5:0] to the DAC within its 4 ns budget at every timing view (flow bench), far inside
the line's own settling. The whole macro is drawn, and the figures below come from its
extraction.

Pins
----

========== ========= ==========================================================================
Pin        Direction Function
========== ========= ==========================================================================
vdd, vss   supply    1.62 to 1.98 V, shared by the analog blocks and the decoder
ibias      input     10 uA bias current into the macro, needed whenever pd is low
vref       input     reference, 0.8 to 1.0 V
vsense     input     feedback input, tied to the line at its far end
vout       output    line driver, 2 pF
pd         input     power-down, active high
trim[5:0]  input     static trim code, two's complement, trim5 is the sign bit
========== ========= ==========================================================================

Physical
--------

refbuf is 91.00 um wide and 137.90 um high (12,549 um2), with its origin at the lower left corner.
Its LEF (build/lef/refbuf.lef, written by Magic from the layout by ``make layout``) holds the pins
below and one obstruction on each layer over the rest of the macro. The analog pins leave on
the top edge and the trim pins on the right edge, next to the decoder.

.. image:: refbuf.png

.. include:: pins_refbuf.rst

The vss pin is the top run of the outer ring. The trim pins are in bit order along the edge,
with trim5 at the top and trim0 lowest.

Operating conditions
--------------------

========================== =============== =============================================
Parameter                  Range           Note
========================== =============== =============================================
Supply vdd                 1.62 to 1.98 V
Temperature                -20 to 85 C
Bias current ibias         10 uA           sourced into ibias, present whenever pd is low
Reference vref             0.8 to 1.0 V    characterised through a 5 kohm source
Line load                  2 pF
Trim code                  -31 to +31      -32 acts as -31
========================== =============== =============================================

Electrical characteristics
--------------------------

.. include:: electrical.rst

In the same sign-off run every binding row of the specification is met at every corner, and so
are both stretch rows. The lowest DC gain is 71.2 dB, at fs_hot (fast PMOS, slow NMOS, 1.62 V,
85 C) and vref 1.0 V.

The offset drift after trim is the change of the offset of a part trimmed at 27 C when it runs
at -20 or 85 C with the same code. Over 40 mismatch samples it is 0.41 mV or less at tt and
ss_cold, 0.38 mV at ff_hot and 0.49 mV at fs_hot (drift bench in the sign-off run above, on the
whole extraction), inside the 1 mV window that the part is trimmed into. These drift figures
take the trim at 27 C. A part trimmed cold, as in Trim on the tester, drifts further when hot
and can leave the 1 mV window at 85 C. Trim at 27 C if the window must hold from -20 to 85 C.

The noise figures are estimates from an ngspice ``.noise`` analysis of the closed buffer with
the reference source's own noise left out. The macro has no clocked circuit, so the estimate
needs no periodic noise analysis, but it is still a small-signal result at one operating point.

Typical curves
--------------

.. include:: curve_runs.rst

.. image:: datasheet_openloop.png

Open-loop gain and phase at tt with the loop broken at vsense (openloop bench). The loop rests on a shelf above the crossing because the nulling zero sits
near twice the unity-gain frequency.

.. image:: datasheet_psrr.png

Supply rejection at the seven sign-off corners (psrr bench), the ripple on the shared supply of
the analog blocks, the decoder and the code drivers. It falls from about 75 dB at 1 kHz with
the loop gain to about 0 dB near 30 MHz, where the Miller capacitor carries vdd to the line
with no loop gain left to oppose it.

.. image:: datasheet_settle.png

Settling of both edges at tt and at the slowest of the seven sign-off corners (settle bench). The
dashed lines are the 0.2 mV band of 0.1% of the step.

Trim
----

The code on trim[5:0] is two's complement. refbuf_trimdec turns it into a sign and a five-bit
magnitude, and the trim DAC sinks the magnitude in units of about 1/144 of the tail current from
out1 (a positive code) or from the mirror node (a negative code). Offset is vout - vref, and a
positive code raises vout. Code -32 has no magnitude of 32 in the DAC and acts as -31.

.. image:: datasheet_trim.png

Offset against code at the seven sign-off corners without mismatch (trim_curve bench). The step is
0.68 mV at tt in that run, and the range stays above the specification's 15 mV at every corner
because the DAC unit is mirrored from the same bias as the tail.

.. image:: datasheet_offset.png

Offset before and after the production trim search, over 200 parts on the real-number model at
ss_cold (the record of ``make trim-yield``, trim_yield.rst). The parts' offsets are drawn from the
spread that the offset bench measured over 40 mismatch samples on the transistors.

Power-down
----------

Take pd high to power the macro down. The bias lines are clamped to vss, ibias is shunted to vss
so that the pin stays defined while your current source still drives it, out1 and the replica
gate are pulled to vdd, and the loop releases vout. The line does not keep its charge. It steps
up as pd rises, and M6's leakage then pulls it toward vdd, fastest at hot corners. If the line's
level matters while pd is high, drive it from elsewhere. The decoder stays powered, so the code
on trim[5:0] needs no rewrite after a power-down.

After pd falls, the bias, the replica servo and then the loop start up. The wake time in the
table is from the pd edge to the line within 0.1% of its final value, with the line starting at
0 V, which is the longest case.

Application notes
-----------------

Force and sense
   Route vout to the line and tie vsense to the far end of the line. The loop then holds the far
   end at vref, and the drop along the line is inside the loop. Keep the vsense wire away from
   the line's switching column circuits, because any charge coupled into it appears on the line.

Bias current
   ibias must be present whenever pd is low. Without it out1 has no DC path, and the line state
   is undefined. Bring ibias up before you release pd, and keep it up until pd is high.

Supply decoupling
   The macro holds no decoupling capacitor of its own. The line's charge comes from vdd through
   M6, and the Miller capacitor couples vdd through M6 to the line above the crossing, so the
   supply rejection falls to about 22 dB at 1 MHz (table above and the curve below) and supply
   noise near the crossing reaches the line almost undivided. Decouple vdd to vss right at the
   macro's
   pins, and keep the line's ground return on the same vss as the macro.

Static trim code
   The decoder is combinational and powered from the macro's vdd and vss. Hold trim[5:0] from
   fuses or from a register that keeps its value through every reset and power-down, and change
   it only while the line is not in use: a full-scale step of the code moves the line by about
   21 mV and then settles like a reference step. An unknown or floating code leaves the DAC
   current undefined.

Trim on the tester
   The trim procedure (tcl/trim.tcl) is a successive approximation over the magnitude bits with
   the sign taken from the offset at code 0. Each step writes a code, waits for the line to
   settle and reads vout - vref with a meter. The search takes six readings. To run it:

   1. Power the macro at 1.62 V and the cold test temperature, with ibias on, pd low and a 2 pF
      (or larger) load on the line.
   2. Drive vref to 0.9 V and read vout - vref at code 0. Each reading must be a line of the form
      ``meter code=C vdiff=V`` with V in volts. A missing, repeated or garbled reading stops the
      search with an error, so a tester fault is never taken as a code.
   3. Let the procedure choose each next code. Wait at least 1 us after each code change before
      the reading.
   4. Program the returned code into the fuses or the register that holds trim[5:0]. The
      procedure also returns the residual at that code and whether it is within 1 mV.

   If the offset moves against the code by more than 0.3 mV, the procedure stops with a polarity
   error, which points at a swapped sign bit in the test program.

Model
-----

model/refbuf_model.sv is a real-number SystemVerilog model of refbuf_amp for system
simulation. Its pins are refbuf_amp's, with vref, vsense and vout as reals and pd, trim_sign and
trim_mag[4:0] as logic, so you drive it through refbuf_trimdec as on silicon. It holds the DC
gain, the two poles and the zero of the Miller loop with the pole of Rz and the first-stage
node, the mirror's pole-zero pair and an excess pole of the pair, the slew limits in both
directions, the offset against code with its bit weights, and power-down with its wake. In
power-down the model holds the line, which the transistors do not. It runs in Icarus with a
fixed step.
An unknown or floating logic input makes vout a NaN until the input is known.

The model's parameters come from transistor runs at each corner (the model bench). Its
unity-gain frequency, phase margin, DC gain and offset against code agree with the transistors'
as the table's model rows give, and its bias time constant is fitted to the transistors' wake.
Its slew follows from the tail and sink currents read on the transistors, which no row compares,
so treat the model's large-signal edges as an estimate.

Layout
------

.. image:: refbuf_stage1.png

.. image:: refbuf_comp.png

.. image:: refbuf_stage2.png

.. image:: refbuf_bias.png

.. image:: refbuf_trimdac.png

refbuf_stage1 holds the pair and the mirror as ABBA rows with dummies at each end.
refbuf_comp holds the nulling device, its replica and servo with MR1 and MR3 as one ABBA quad,
and the servo capacitor. refbuf_stage2 holds M6 and the cascoded sink as finger rows joined by
one vout bar, and under them the four Miller capacitor plates. refbuf_bias holds the input and
PMOS mirrors, each pair
interdigitated. refbuf_trimdac holds the 31 DAC units in one common-centroid array inside a ring
of dummy units, with the switches and input inverters in one row below it.

.. image:: refbuf_amp.png

refbuf_amp places the five blocks inside a vdd and vss ring. The DAC sits at the bottom,
refbuf_comp on it against stage2's Miller plates, so that the node between Mz and the plates is
a short jog, and stage1 on refbuf_comp, so that out1 stays short. The bias block sits between
stage1 and stage2, and vout runs in one metal3 strap from stage2 to the pin. refbuf places
refbuf_amp and the routed decoder, which sits inside refbuf_amp's ring
beside the DAC, and brings the decoder's outputs to the DAC's inputs through a metal4 channel
under the ring.

Ramp buffer (rampbuf)
---------------------

rampbuf is the ramp buffer of the same column ADC. It copies the ramp from the sensor's ramp
generator onto the 10 pF ramp line that feeds every column comparator. The ramp falls from 1.0
to 0.8 V in 2 to 20 us and is then reset to 1.0 V. rampbuf is built from refbuf's bias, first
stage, nulling device with its replica, trim DAC and decoder, with a second stage of its own for
the larger line, and it is stable with a line of 5 to 15 pF. It runs from the same supply,
temperature range and bias current as refbuf, and you trim it with the same code and procedure.

Pins
~~~~

========== ========= ==========================================================================
Pin        Direction Function
========== ========= ==========================================================================
vdd, vss   supply    1.62 to 1.98 V, shared by the analog blocks and the decoder
ibias      input     10 uA bias current into the macro, needed whenever pd is low
vramp      input     ramp, 0.8 to 1.0 V
vsense     input     feedback input, tied to the ramp line at its far end
vout       output    line driver, 10 pF
pd         input     power-down, active high
trim[5:0]  input     static trim code, two's complement, trim5 is the sign bit
========== ========= ==========================================================================

Physical
~~~~~~~~

rampbuf is 91.00 um wide and 209.90 um high (19,101 um2), with its origin at the lower left
corner. Its LEF (build/lef/rampbuf.lef, written by Magic from the layout by ``make layout``)
holds the pins below and one obstruction on each layer over the rest of the macro. The pins lie
as on refbuf, at the same x along the top edge and the same y along the right edge. rampbuf is
72 um taller because of the ten Miller plates of its second stage.

.. image:: rampbuf.png

.. include:: pins_rampbuf.rst

Operating conditions
~~~~~~~~~~~~~~~~~~~~

========================== =============== ==============================================
Parameter                  Range           Note
========================== =============== ==============================================
Supply vdd                 1.62 to 1.98 V
Temperature                -20 to 85 C
Bias current ibias         10 uA           sourced into ibias, present whenever pd is low
Ramp vramp                 0.8 to 1.0 V    characterised through a 5 kohm source
Ramp time                  2 to 20 us      1.0 to 0.8 V, then reset to 1.0 V
Hold after the reset       1 us or more    the comparators auto-zero in this time
Line load                  5 to 15 pF      10 pF nominal
Trim code                  -31 to +31      -32 acts as -31
========================== =============== ==============================================

Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. include:: electrical_rampbuf.rst

In the same sign-off run every one of rampbuf's rows is met at every corner.

The tracking error is the change of vout minus the ramp source along the ramp, from 200 ns
after its start to its end. A constant lag shifts the reset and signal conversions alike and
correlated double sampling removes it, so it is not counted. Reset settling is the time from
the reset edge until the line is back within 0.2 mV of its level before the ramp, which must
happen within the first half of the hold.

The noise row is an estimate from an ngspice ``.noise`` analysis at vramp 0.9 V, with the ramp
source's own noise left out. The ramp's noise is common to every column, so it shows as row
noise.

To trim rampbuf, follow refbuf's procedure (Trim on the tester) with the 10 pF line connected
and vramp held at 0.9 V in place of vref. Code, sign and polarity are as on refbuf. rampbuf
trims with refbuf's first stage and trim DAC, so refbuf's note on the trim temperature, under
its Electrical characteristics, applies to it as well.
