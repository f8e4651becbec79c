Crossings record
================

This record is generated. ``make crossings`` runs the benches with ``signoff sim`` and then
crossings/make_record.tcl, which writes this file from the tables that signoff leaves. It was made
from commit c9c9211f6839. Edit the script or rerun the target, never this file.

Each bench figure comes from the netlist that signoff's tables name, which is ``schematic`` for
openloop, settle, trim and macro and ``configured`` for servo. signoff names a table ``schematic``
while any block of its bench is still simulated from its schematic. In these runs that was
refbuf_bias, refbuf_stage2 and refbuf_trimdac (and the kit's standard cells), as each run's log
says. Every other block was simulated from its extracted layout. The operating point is always taken
on the schematic (``--schematic``), because its device probes need the schematic's device names.

Crossings
---------

The sign-off configuration judges every row at its own corners. The crossings below are the other
combinations of the specification's ranges (1.62 to 1.98 V, -20 to 85 C, every process corner,
passives against transistors). Each was run once, outside CI, from
crossings/mau_refbuffer_crossings.toml, which includes the sign-off configuration and adds the
crossing corners. The benches are the shortest of each block (openloop, settle, trim, macro and
servo).

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 20

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - R and C
   * - ss_1v98_cold
     - ss
     - 1.98
     - -20
     - high
   * - ff_1v62_hot
     - ff
     - 1.62
     - 85
     - low
   * - ss_lowrc_cold
     - ss
     - 1.62
     - -20
     - low
   * - ss_lowrc_hot
     - ss
     - 1.62
     - 85
     - low
   * - ff_highrc_cold
     - ff
     - 1.98
     - -20
     - high
   * - ff_highrc_hot
     - ff
     - 1.98
     - 85
     - high
   * - sf_cold
     - sf
     - 1.62
     - -20
     - high
   * - sf_hot
     - sf
     - 1.62
     - 85
     - high
   * - fs_cold
     - fs
     - 1.62
     - -20
     - high

Typical R and C is not among the specification's choices, so the sf and fs crossings take high R and
C at 1.62 V, as the slow sign-off corners do. In the kit's models, sf makes the nfet_01v8_lvt faster
than tt and the pfet_01v8_lvt slower, and fs does the reverse, so sf sets a fast pair against a slow
mirror and M6.

Rows not met
------------

signoff judged every row against the same limits as at the sign-off corners. A row that the
specification holds at tt only, such as the typical copy error, is judged at each crossing all the
same, because ``--corner`` takes the place of each row's own corners. The table lists every row
whose status, as signoff printed it, is not met.

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 6 14 14 12

   * - Crossing
     - Row
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ff_1v62_hot
     - DC open-loop gain, stretch, extracted core
     - 68.819
     - dB
     - ff_1v62_hot vref=1.0
     - at least 70
     - missed on the schematic (stretch)

Bench openloop
--------------

.. list-table:: DC open-loop gain, extracted core
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 72.365
     - dB
     - ss_1v98_cold vref=1.0
     - at least 60
     - met on the schematic
   * - ff_1v62_hot
     - 68.819
     - dB
     - ff_1v62_hot vref=1.0
     - at least 60
     - met on the schematic
   * - ss_lowrc_cold
     - 70.728
     - dB
     - ss_lowrc_cold vref=1.0
     - at least 60
     - met on the schematic
   * - ss_lowrc_hot
     - 70.368
     - dB
     - ss_lowrc_hot vref=1.0
     - at least 60
     - met on the schematic
   * - ff_highrc_cold
     - 72.344
     - dB
     - ff_highrc_cold vref=1.0
     - at least 60
     - met on the schematic
   * - ff_highrc_hot
     - 70.664
     - dB
     - ff_highrc_hot vref=1.0
     - at least 60
     - met on the schematic
   * - sf_cold
     - 70.143
     - dB
     - sf_cold vref=1.0
     - at least 60
     - met on the schematic
   * - sf_hot
     - 70.066
     - dB
     - sf_hot vref=1.0
     - at least 60
     - met on the schematic
   * - fs_cold
     - 70.879
     - dB
     - fs_cold vref=1.0
     - at least 60
     - met on the schematic

.. list-table:: Unity-gain bandwidth into 2 pF, extracted core
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 16.751
     - MHz
     - ss_1v98_cold vref=0.8
     - at least 10
     - met on the schematic
   * - ff_1v62_hot
     - 17.024
     - MHz
     - ff_1v62_hot vref=0.8
     - at least 10
     - met on the schematic
   * - ss_lowrc_cold
     - 21.25
     - MHz
     - ss_lowrc_cold vref=0.8
     - at least 10
     - met on the schematic
   * - ss_lowrc_hot
     - 17.01
     - MHz
     - ss_lowrc_hot vref=0.8
     - at least 10
     - met on the schematic
   * - ff_highrc_cold
     - 16.909
     - MHz
     - ff_highrc_cold vref=0.8
     - at least 10
     - met on the schematic
   * - ff_highrc_hot
     - 13.592
     - MHz
     - ff_highrc_hot vref=0.8
     - at least 10
     - met on the schematic
   * - sf_cold
     - 17.801
     - MHz
     - sf_cold vref=0.8
     - at least 10
     - met on the schematic
   * - sf_hot
     - 14.103
     - MHz
     - sf_hot vref=0.8
     - at least 10
     - met on the schematic
   * - fs_cold
     - 16.732
     - MHz
     - fs_cold vref=0.8
     - at least 10
     - met on the schematic

.. list-table:: Phase margin into 2 pF, extracted core
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 86.712
     - deg
     - ss_1v98_cold vref=0.8
     - at least 55
     - met on the schematic
   * - ff_1v62_hot
     - 77.898
     - deg
     - ff_1v62_hot vref=0.8
     - at least 55
     - met on the schematic
   * - ss_lowrc_cold
     - 82.208
     - deg
     - ss_lowrc_cold vref=0.8
     - at least 55
     - met on the schematic
   * - ss_lowrc_hot
     - 80.638
     - deg
     - ss_lowrc_hot vref=0.8
     - at least 55
     - met on the schematic
   * - ff_highrc_cold
     - 83.35
     - deg
     - ff_highrc_cold vref=0.8
     - at least 55
     - met on the schematic
   * - ff_highrc_hot
     - 82.822
     - deg
     - ff_highrc_hot vref=0.8
     - at least 55
     - met on the schematic
   * - sf_cold
     - 89.258
     - deg
     - sf_cold vref=0.8
     - at least 55
     - met on the schematic
   * - sf_hot
     - 86.886
     - deg
     - sf_hot vref=0.8
     - at least 55
     - met on the schematic
   * - fs_cold
     - 84.689
     - deg
     - fs_cold vref=0.8
     - at least 55
     - met on the schematic

.. list-table:: DC open-loop gain, stretch, extracted core
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 72.365
     - dB
     - ss_1v98_cold vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - ff_1v62_hot
     - 68.819
     - dB
     - ff_1v62_hot vref=1.0
     - at least 70
     - missed on the schematic (stretch)
   * - ss_lowrc_cold
     - 70.728
     - dB
     - ss_lowrc_cold vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - ss_lowrc_hot
     - 70.368
     - dB
     - ss_lowrc_hot vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - ff_highrc_cold
     - 72.344
     - dB
     - ff_highrc_cold vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - ff_highrc_hot
     - 70.664
     - dB
     - ff_highrc_hot vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - sf_cold
     - 70.143
     - dB
     - sf_cold vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - sf_hot
     - 70.066
     - dB
     - sf_hot vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - fs_cold
     - 70.879
     - dB
     - fs_cold vref=1.0
     - at least 70
     - met on the schematic (stretch)

.. list-table:: Phase margin into 2 pF at most 95 deg, the compensation zero above the crossing
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 87.242
     - deg
     - ss_1v98_cold vref=1.0
     - at most 95
     - met on the schematic
   * - ff_1v62_hot
     - 78.154
     - deg
     - ff_1v62_hot vref=1.0
     - at most 95
     - met on the schematic
   * - ss_lowrc_cold
     - 82.569
     - deg
     - ss_lowrc_cold vref=1.0
     - at most 95
     - met on the schematic
   * - ss_lowrc_hot
     - 81.023
     - deg
     - ss_lowrc_hot vref=1.0
     - at most 95
     - met on the schematic
   * - ff_highrc_cold
     - 83.73
     - deg
     - ff_highrc_cold vref=1.0
     - at most 95
     - met on the schematic
   * - ff_highrc_hot
     - 83.166
     - deg
     - ff_highrc_hot vref=1.0
     - at most 95
     - met on the schematic
   * - sf_cold
     - 89.903
     - deg
     - sf_cold vref=1.0
     - at most 95
     - met on the schematic
   * - sf_hot
     - 87.467
     - deg
     - sf_hot vref=1.0
     - at most 95
     - met on the schematic
   * - fs_cold
     - 85.048
     - deg
     - fs_cold vref=1.0
     - at most 95
     - met on the schematic

Bench settle
------------

.. list-table:: Unity-gain settling to 0.1% of a 0.8 V to 1.0 V step, 2 pF
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 72.006
     - ns
     - ss_1v98_cold
     - at most 250
     - met on the schematic
   * - ff_1v62_hot
     - 53.199
     - ns
     - ff_1v62_hot
     - at most 250
     - met on the schematic
   * - ss_lowrc_cold
     - 53.182
     - ns
     - ss_lowrc_cold
     - at most 250
     - met on the schematic
   * - ss_lowrc_hot
     - 59.312
     - ns
     - ss_lowrc_hot
     - at most 250
     - met on the schematic
   * - ff_highrc_cold
     - 66.705
     - ns
     - ff_highrc_cold
     - at most 250
     - met on the schematic
   * - ff_highrc_hot
     - 79.209
     - ns
     - ff_highrc_hot
     - at most 250
     - met on the schematic
   * - sf_cold
     - 73.255
     - ns
     - sf_cold
     - at most 250
     - met on the schematic
   * - sf_hot
     - 85.172
     - ns
     - sf_hot
     - at most 250
     - met on the schematic
   * - fs_cold
     - 70.733
     - ns
     - fs_cold
     - at most 250
     - met on the schematic

.. list-table:: Unity-gain settling to 0.1% of a 1.0 V to 0.8 V step, 2 pF
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 66.229
     - ns
     - ss_1v98_cold
     - at most 250
     - met on the schematic
   * - ff_1v62_hot
     - 65.239
     - ns
     - ff_1v62_hot
     - at most 250
     - met on the schematic
   * - ss_lowrc_cold
     - 39.138
     - ns
     - ss_lowrc_cold
     - at most 250
     - met on the schematic
   * - ss_lowrc_hot
     - 57.879
     - ns
     - ss_lowrc_hot
     - at most 250
     - met on the schematic
   * - ff_highrc_cold
     - 55.672
     - ns
     - ff_highrc_cold
     - at most 250
     - met on the schematic
   * - ff_highrc_hot
     - 63.647
     - ns
     - ff_highrc_hot
     - at most 250
     - met on the schematic
   * - sf_cold
     - 67.344
     - ns
     - sf_cold
     - at most 250
     - met on the schematic
   * - sf_hot
     - 75.776
     - ns
     - sf_hot
     - at most 250
     - met on the schematic
   * - fs_cold
     - 62.424
     - ns
     - fs_cold
     - at most 250
     - met on the schematic

Bench trim
----------

.. list-table:: Input offset reached by the trim DAC, the smaller of the two signs, schematic
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 18.068
     - mV
     - ss_1v98_cold
     - at least 15
     - met on the schematic
   * - ff_1v62_hot
     - 23.801
     - mV
     - ff_1v62_hot
     - at least 15
     - met on the schematic
   * - ss_lowrc_cold
     - 17.505
     - mV
     - ss_lowrc_cold
     - at least 15
     - met on the schematic
   * - ss_lowrc_hot
     - 21.161
     - mV
     - ss_lowrc_hot
     - at least 15
     - met on the schematic
   * - ff_highrc_cold
     - 20.637
     - mV
     - ff_highrc_cold
     - at least 15
     - met on the schematic
   * - ff_highrc_hot
     - 24.375
     - mV
     - ff_highrc_hot
     - at least 15
     - met on the schematic
   * - sf_cold
     - 19.842
     - mV
     - sf_cold
     - at least 15
     - met on the schematic
   * - sf_hot
     - 23.495
     - mV
     - sf_hot
     - at least 15
     - met on the schematic
   * - fs_cold
     - 17.615
     - mV
     - fs_cold
     - at least 15
     - met on the schematic

.. list-table:: Output shift at code +16 against code 0, signed, schematic
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 9.5699
     - mV
     - ss_1v98_cold
     - at least 7, at most 15
     - met on the schematic
   * - ff_1v62_hot
     - 12.759
     - mV
     - ff_1v62_hot
     - at least 7, at most 15
     - met on the schematic
   * - ss_lowrc_cold
     - 9.2919
     - mV
     - ss_lowrc_cold
     - at least 7, at most 15
     - met on the schematic
   * - ss_lowrc_hot
     - 11.242
     - mV
     - ss_lowrc_hot
     - at least 7, at most 15
     - met on the schematic
   * - ff_highrc_cold
     - 10.962
     - mV
     - ff_highrc_cold
     - at least 7, at most 15
     - met on the schematic
   * - ff_highrc_hot
     - 13.054
     - mV
     - ff_highrc_hot
     - at least 7, at most 15
     - met on the schematic
   * - sf_cold
     - 10.539
     - mV
     - sf_cold
     - at least 7, at most 15
     - met on the schematic
   * - sf_hot
     - 12.476
     - mV
     - sf_hot
     - at least 7, at most 15
     - met on the schematic
   * - fs_cold
     - 9.3926
     - mV
     - fs_cold
     - at least 7, at most 15
     - met on the schematic

.. list-table:: Output shift at code -16 against code 0, signed, schematic
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - -9.2242
     - mV
     - ss_1v98_cold
     - at least -15, at most -7
     - met on the schematic
   * - ff_1v62_hot
     - -12.15
     - mV
     - ff_1v62_hot
     - at least -15, at most -7
     - met on the schematic
   * - ss_lowrc_cold
     - -8.9376
     - mV
     - ss_lowrc_cold
     - at least -15, at most -7
     - met on the schematic
   * - ss_lowrc_hot
     - -10.815
     - mV
     - ss_lowrc_hot
     - at least -15, at most -7
     - met on the schematic
   * - ff_highrc_cold
     - -10.523
     - mV
     - ff_highrc_cold
     - at least -15, at most -7
     - met on the schematic
   * - ff_highrc_hot
     - -12.441
     - mV
     - ff_highrc_hot
     - at least -15, at most -7
     - met on the schematic
   * - sf_cold
     - -10.129
     - mV
     - sf_cold
     - at least -15, at most -7
     - met on the schematic
   * - sf_hot
     - -12.003
     - mV
     - sf_hot
     - at least -15, at most -7
     - met on the schematic
   * - fs_cold
     - -8.9889
     - mV
     - fs_cold
     - at least -15, at most -7
     - met on the schematic

Bench macro
-----------

.. list-table:: Whole macro, untrimmed copy error at 0.8, 0.9 and 1.0 V, typical
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 0.1239
     - mV
     - ss_1v98_cold
     - at most 2
     - met on the schematic
   * - ff_1v62_hot
     - 0.6134
     - mV
     - ff_1v62_hot
     - at most 2
     - met on the schematic
   * - ss_lowrc_cold
     - 0.223
     - mV
     - ss_lowrc_cold
     - at most 2
     - met on the schematic
   * - ss_lowrc_hot
     - 0.3115
     - mV
     - ss_lowrc_hot
     - at most 2
     - met on the schematic
   * - ff_highrc_cold
     - 0.0226
     - mV
     - ff_highrc_cold
     - at most 2
     - met on the schematic
   * - ff_highrc_hot
     - 0.5129
     - mV
     - ff_highrc_hot
     - at most 2
     - met on the schematic
   * - sf_cold
     - 0.1964
     - mV
     - sf_cold
     - at most 2
     - met on the schematic
   * - sf_hot
     - 0.2814
     - mV
     - sf_hot
     - at most 2
     - met on the schematic
   * - fs_cold
     - 0.1614
     - mV
     - fs_cold
     - at most 2
     - met on the schematic

.. list-table:: Whole macro, untrimmed copy error at 0.8, 0.9 and 1.0 V
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 0.1239
     - mV
     - ss_1v98_cold
     - at most 3
     - met on the schematic
   * - ff_1v62_hot
     - 0.6134
     - mV
     - ff_1v62_hot
     - at most 3
     - met on the schematic
   * - ss_lowrc_cold
     - 0.223
     - mV
     - ss_lowrc_cold
     - at most 3
     - met on the schematic
   * - ss_lowrc_hot
     - 0.3115
     - mV
     - ss_lowrc_hot
     - at most 3
     - met on the schematic
   * - ff_highrc_cold
     - 0.0226
     - mV
     - ff_highrc_cold
     - at most 3
     - met on the schematic
   * - ff_highrc_hot
     - 0.5129
     - mV
     - ff_highrc_hot
     - at most 3
     - met on the schematic
   * - sf_cold
     - 0.1964
     - mV
     - sf_cold
     - at most 3
     - met on the schematic
   * - sf_hot
     - 0.2814
     - mV
     - sf_hot
     - at most 3
     - met on the schematic
   * - fs_cold
     - 0.1614
     - mV
     - fs_cold
     - at most 3
     - met on the schematic

.. list-table:: Power-down release to output within 0.1% of its final value, line starting at 0 V
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 348.35
     - ns
     - ss_1v98_cold
     - at most 2000
     - met on the schematic
   * - ff_1v62_hot
     - 267.22
     - ns
     - ff_1v62_hot
     - at most 2000
     - met on the schematic
   * - ss_lowrc_cold
     - 290.24
     - ns
     - ss_lowrc_cold
     - at most 2000
     - met on the schematic
   * - ss_lowrc_hot
     - 288.14
     - ns
     - ss_lowrc_hot
     - at most 2000
     - met on the schematic
   * - ff_highrc_cold
     - 317.84
     - ns
     - ff_highrc_cold
     - at most 2000
     - met on the schematic
   * - ff_highrc_hot
     - 338.7
     - ns
     - ff_highrc_hot
     - at most 2000
     - met on the schematic
   * - sf_cold
     - 338.97
     - ns
     - sf_cold
     - at most 2000
     - met on the schematic
   * - sf_hot
     - 348.93
     - ns
     - sf_hot
     - at most 2000
     - met on the schematic
   * - fs_cold
     - 320.8
     - ns
     - fs_cold
     - at most 2000
     - met on the schematic

.. list-table:: Whole macro, line moved by code +31 against code 0 at 1.0 V, signed
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 18.385
     - mV
     - ss_1v98_cold
     - at least 13, at most 30
     - met on the schematic
   * - ff_1v62_hot
     - 24.57
     - mV
     - ff_1v62_hot
     - at least 13, at most 30
     - met on the schematic
   * - ss_lowrc_cold
     - 17.845
     - mV
     - ss_lowrc_cold
     - at least 13, at most 30
     - met on the schematic
   * - ss_lowrc_hot
     - 21.622
     - mV
     - ss_lowrc_hot
     - at least 13, at most 30
     - met on the schematic
   * - ff_highrc_cold
     - 21.095
     - mV
     - ff_highrc_cold
     - at least 13, at most 30
     - met on the schematic
   * - ff_highrc_hot
     - 25.153
     - mV
     - ff_highrc_hot
     - at least 13, at most 30
     - met on the schematic
   * - sf_cold
     - 20.264
     - mV
     - sf_cold
     - at least 13, at most 30
     - met on the schematic
   * - sf_hot
     - 24.02
     - mV
     - sf_hot
     - at least 13, at most 30
     - met on the schematic
   * - fs_cold
     - 18.048
     - mV
     - fs_cold
     - at least 13, at most 30
     - met on the schematic

.. list-table:: Whole macro, line moved by code -31 against code 0 at 1.0 V, signed
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - -17.736
     - mV
     - ss_1v98_cold
     - at least -30, at most -13
     - met on the schematic
   * - ff_1v62_hot
     - -23.415
     - mV
     - ff_1v62_hot
     - at least -30, at most -13
     - met on the schematic
   * - ss_lowrc_cold
     - -17.171
     - mV
     - ss_lowrc_cold
     - at least -30, at most -13
     - met on the schematic
   * - ss_lowrc_hot
     - -20.811
     - mV
     - ss_lowrc_hot
     - at least -30, at most -13
     - met on the schematic
   * - ff_highrc_cold
     - -20.266
     - mV
     - ff_highrc_cold
     - at least -30, at most -13
     - met on the schematic
   * - ff_highrc_hot
     - -23.987
     - mV
     - ff_highrc_hot
     - at least -30, at most -13
     - met on the schematic
   * - sf_cold
     - -19.469
     - mV
     - sf_cold
     - at least -30, at most -13
     - met on the schematic
   * - sf_hot
     - -23.116
     - mV
     - sf_hot
     - at least -30, at most -13
     - met on the schematic
   * - fs_cold
     - -17.28
     - mV
     - fs_cold
     - at least -30, at most -13
     - met on the schematic

.. list-table:: Whole macro, supply current in power-down, bench current left out
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 0.00018791
     - uA
     - ss_1v98_cold
     - at most 1
     - met on the schematic
   * - ff_1v62_hot
     - 0.090936
     - uA
     - ff_1v62_hot
     - at most 1
     - met on the schematic
   * - ss_lowrc_cold
     - 0.00013639
     - uA
     - ss_lowrc_cold
     - at most 1
     - met on the schematic
   * - ss_lowrc_hot
     - 0.0036252
     - uA
     - ss_lowrc_hot
     - at most 1
     - met on the schematic
   * - ff_highrc_cold
     - 0.00039032
     - uA
     - ff_highrc_cold
     - at most 1
     - met on the schematic
   * - ff_highrc_hot
     - 0.090301
     - uA
     - ff_highrc_hot
     - at most 1
     - met on the schematic
   * - sf_cold
     - 0.00014526
     - uA
     - sf_cold
     - at most 1
     - met on the schematic
   * - sf_hot
     - 0.0019497
     - uA
     - sf_hot
     - at most 1
     - met on the schematic
   * - fs_cold
     - 0.0012884
     - uA
     - fs_cold
     - at most 1
     - met on the schematic

Bench servo
-----------

.. list-table:: Replica servo, overshoot of vrg on a 10% step of the bench current
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 0
     - %
     - ss_1v98_cold
     - at most 5
     - met
   * - ff_1v62_hot
     - 0.0027946
     - %
     - ff_1v62_hot
     - at most 5
     - met
   * - ss_lowrc_cold
     - 0.12215
     - %
     - ss_lowrc_cold
     - at most 5
     - met
   * - ss_lowrc_hot
     - 0.0688
     - %
     - ss_lowrc_hot
     - at most 5
     - met
   * - ff_highrc_cold
     - 0
     - %
     - ff_highrc_cold
     - at most 5
     - met
   * - ff_highrc_hot
     - 0
     - %
     - ff_highrc_hot
     - at most 5
     - met
   * - sf_cold
     - 0
     - %
     - sf_cold
     - at most 5
     - met
   * - sf_hot
     - 0
     - %
     - sf_hot
     - at most 5
     - met
   * - fs_cold
     - 0
     - %
     - fs_cold
     - at most 5
     - met

Replica operating point
-----------------------

The operating-point bench gives vrg, the overdrive of Mz, its square-law saturation current
(Vov/2Rz), Rz, gm6 and k = Rz gm6, at both ends of the reference range.

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 12 10 10 10 10

   * - Crossing
     - vref (V)
     - vrg (V)
     - Mz overdrive (V)
     - Mz Isat (uA)
     - Rz (kohm)
     - gm6 (mS)
     - k = Rz gm6
   * - ss_1v98_cold
     - 0.8
     - 0.47935
     - 0.15537
     - 51.075
     - 1.5211
     - 1.3207
     - 2.0089
   * - ss_1v98_cold
     - 1.0
     - 0.47935
     - 0.15276
     - 49.246
     - 1.551
     - 1.3218
     - 2.0501
   * - ff_1v62_hot
     - 0.8
     - 0.79025
     - 0.23184
     - 59.757
     - 1.9398
     - 0.98982
     - 1.9201
   * - ff_1v62_hot
     - 1.0
     - 0.79025
     - 0.22885
     - 58.053
     - 1.971
     - 0.98832
     - 1.948
   * - ss_lowrc_cold
     - 0.8
     - 0.12282
     - 0.14719
     - 45.474
     - 1.6184
     - 1.3221
     - 2.1396
   * - ss_lowrc_cold
     - 1.0
     - 0.12282
     - 0.14435
     - 43.625
     - 1.6545
     - 1.3219
     - 2.1871
   * - ss_lowrc_hot
     - 0.8
     - 0.44241
     - 0.19885
     - 51.877
     - 1.9165
     - 1.0576
     - 2.0268
   * - ss_lowrc_hot
     - 1.0
     - 0.44241
     - 0.19592
     - 50.235
     - 1.95
     - 1.0564
     - 2.0601
   * - ff_highrc_cold
     - 0.8
     - 0.82862
     - 0.1888
     - 61.443
     - 1.5363
     - 1.219
     - 1.8728
   * - ff_highrc_cold
     - 1.0
     - 0.82862
     - 0.18617
     - 59.553
     - 1.5631
     - 1.2197
     - 1.9065
   * - ff_highrc_hot
     - 0.8
     - 1.1449
     - 0.24184
     - 65.675
     - 1.8412
     - 0.9905
     - 1.8237
   * - ff_highrc_hot
     - 1.0
     - 1.1449
     - 0.23919
     - 64.074
     - 1.8665
     - 0.9909
     - 1.8496
   * - sf_cold
     - 0.8
     - 0.030366
     - 0.13295
     - 40.621
     - 1.6364
     - 1.3395
     - 2.192
   * - sf_cold
     - 1.0
     - 0.030366
     - 0.13006
     - 38.803
     - 1.6759
     - 1.3396
     - 2.2452
   * - sf_hot
     - 0.8
     - 0.35162
     - 0.18331
     - 48.23
     - 1.9004
     - 1.0719
     - 2.0369
   * - sf_hot
     - 1.0
     - 0.35162
     - 0.18034
     - 46.579
     - 1.9358
     - 1.0709
     - 2.0732
   * - fs_cold
     - 0.8
     - 0.5686
     - 0.19852
     - 60.314
     - 1.6457
     - 1.1837
     - 1.948
   * - fs_cold
     - 1.0
     - 0.5686
     - 0.19567
     - 58.387
     - 1.6756
     - 1.1826
     - 1.9817
