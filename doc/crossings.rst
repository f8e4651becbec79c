Crossings record
================

This record is generated. ``make crossings`` runs the benches with ``signoff sim`` and then
crossings/make_record.tcl, which writes this file from the tables that signoff leaves. It was made
from commit 42cfdba. Edit the script or rerun the target, never this file.

Each bench figure comes from the netlist that signoff's tables name, which is ``schematic`` for
openloop, settle, trim, macro and pd and ``configured`` for servo. signoff names a table
``schematic`` while any block of its bench is still simulated from its schematic. In these runs that
was only the kit's standard cells that drive the code pins, as each run's log says. Every other
block was simulated from its extracted layout. The operating point is always taken on the schematic
(``--schematic``), because its device probes need the schematic's device names.

Crossings
---------

The sign-off configuration judges every row at its own corners. The crossings below are the other
combinations of the specification's ranges (1.62 to 1.98 V, -20 to 85 C, every process corner,
passives against transistors). Each was run once, outside CI, from
crossings/mau_refbuffer_crossings.toml, which includes the sign-off configuration and adds the
crossing corners. The benches are the shortest of each block (openloop, settle, trim, macro, pd and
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

signoff printed every row as met at every crossing.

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
     - 75.632
     - dB
     - ss_1v98_cold vref=1.0
     - at least 60
     - met on the schematic
   * - ff_1v62_hot
     - 72.25
     - dB
     - ff_1v62_hot vref=1.0
     - at least 60
     - met on the schematic
   * - ss_lowrc_cold
     - 74.182
     - dB
     - ss_lowrc_cold vref=1.0
     - at least 60
     - met on the schematic
   * - ss_lowrc_hot
     - 73.927
     - dB
     - ss_lowrc_hot vref=1.0
     - at least 60
     - met on the schematic
   * - ff_highrc_cold
     - 75.635
     - dB
     - ff_highrc_cold vref=1.0
     - at least 60
     - met on the schematic
   * - ff_highrc_hot
     - 73.922
     - dB
     - ff_highrc_hot vref=1.0
     - at least 60
     - met on the schematic
   * - sf_hot
     - 73.66
     - dB
     - sf_hot vref=1.0
     - at least 60
     - met on the schematic
   * - fs_cold
     - 74.348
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
     - 16.82
     - MHz
     - ss_1v98_cold vref=0.8
     - at least 10
     - met on the schematic
   * - ff_1v62_hot
     - 16.813
     - MHz
     - ff_1v62_hot vref=0.8
     - at least 10
     - met on the schematic
   * - ss_lowrc_cold
     - 21.109
     - MHz
     - ss_lowrc_cold vref=0.8
     - at least 10
     - met on the schematic
   * - ss_lowrc_hot
     - 16.914
     - MHz
     - ss_lowrc_hot vref=0.8
     - at least 10
     - met on the schematic
   * - ff_highrc_cold
     - 16.921
     - MHz
     - ff_highrc_cold vref=0.8
     - at least 10
     - met on the schematic
   * - ff_highrc_hot
     - 13.539
     - MHz
     - ff_highrc_hot vref=0.8
     - at least 10
     - met on the schematic
   * - sf_hot
     - 14.078
     - MHz
     - sf_hot vref=0.8
     - at least 10
     - met on the schematic
   * - fs_cold
     - 16.761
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
     - 79.812
     - deg
     - ss_1v98_cold vref=0.8
     - at least 55
     - met on the schematic
   * - ff_1v62_hot
     - 68.623
     - deg
     - ff_1v62_hot vref=1.0
     - at least 55
     - met on the schematic
   * - ss_lowrc_cold
     - 72.459
     - deg
     - ss_lowrc_cold vref=1.0
     - at least 55
     - met on the schematic
   * - ss_lowrc_hot
     - 71.361
     - deg
     - ss_lowrc_hot vref=1.0
     - at least 55
     - met on the schematic
   * - ff_highrc_cold
     - 76.348
     - deg
     - ff_highrc_cold vref=1.0
     - at least 55
     - met on the schematic
   * - ff_highrc_hot
     - 76.251
     - deg
     - ff_highrc_hot vref=0.8
     - at least 55
     - met on the schematic
   * - sf_hot
     - 80.623
     - deg
     - sf_hot vref=0.8
     - at least 55
     - met on the schematic
   * - fs_cold
     - 75.281
     - deg
     - fs_cold vref=1.0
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
     - 75.632
     - dB
     - ss_1v98_cold vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - ff_1v62_hot
     - 72.25
     - dB
     - ff_1v62_hot vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - ss_lowrc_cold
     - 74.182
     - dB
     - ss_lowrc_cold vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - ss_lowrc_hot
     - 73.927
     - dB
     - ss_lowrc_hot vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - ff_highrc_cold
     - 75.635
     - dB
     - ff_highrc_cold vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - ff_highrc_hot
     - 73.922
     - dB
     - ff_highrc_hot vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - sf_hot
     - 73.66
     - dB
     - sf_hot vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - fs_cold
     - 74.348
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
     - 79.833
     - deg
     - ss_1v98_cold vref=1.0
     - at most 95
     - met on the schematic
   * - ff_1v62_hot
     - 68.895
     - deg
     - ff_1v62_hot vref=0.8
     - at most 95
     - met on the schematic
   * - ss_lowrc_cold
     - 72.805
     - deg
     - ss_lowrc_cold vref=0.8
     - at most 95
     - met on the schematic
   * - ss_lowrc_hot
     - 71.55
     - deg
     - ss_lowrc_hot vref=0.8
     - at most 95
     - met on the schematic
   * - ff_highrc_cold
     - 76.478
     - deg
     - ff_highrc_cold vref=0.8
     - at most 95
     - met on the schematic
   * - ff_highrc_hot
     - 76.253
     - deg
     - ff_highrc_hot vref=1.0
     - at most 95
     - met on the schematic
   * - sf_hot
     - 80.649
     - deg
     - sf_hot vref=1.0
     - at most 95
     - met on the schematic
   * - fs_cold
     - 75.57
     - deg
     - fs_cold vref=0.8
     - at most 95
     - met on the schematic

.. list-table:: Phase margin into 2 pF at most 95 deg in every one of 40 mismatch samples
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 82.705
     - deg
     - ss_1v98_cold vref=1.0 sample 40
     - at most 95
     - met on the schematic
   * - ff_1v62_hot
     - 70.377
     - deg
     - ff_1v62_hot vref=0.8 sample 30
     - at most 95
     - met on the schematic
   * - ss_lowrc_cold
     - 75.247
     - deg
     - ss_lowrc_cold vref=0.8 sample 14
     - at most 95
     - met on the schematic
   * - ss_lowrc_hot
     - 73.331
     - deg
     - ss_lowrc_hot vref=0.8 sample 30
     - at most 95
     - met on the schematic
   * - ff_highrc_cold
     - 78.76
     - deg
     - ff_highrc_cold vref=0.8 sample 30
     - at most 95
     - met on the schematic
   * - ff_highrc_hot
     - 77.949
     - deg
     - ff_highrc_hot vref=1.0 sample 30
     - at most 95
     - met on the schematic
   * - sf_hot
     - 83.075
     - deg
     - sf_hot vref=1.0 sample 40
     - at most 95
     - met on the schematic
   * - fs_cold
     - 77.728
     - deg
     - fs_cold vref=0.8 sample 30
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
     - 63.358
     - ns
     - ss_1v98_cold
     - at most 250
     - met on the schematic
   * - ff_1v62_hot
     - 59.147
     - ns
     - ff_1v62_hot
     - at most 250
     - met on the schematic
   * - ss_lowrc_cold
     - 42.131
     - ns
     - ss_lowrc_cold
     - at most 250
     - met on the schematic
   * - ss_lowrc_hot
     - 45.098
     - ns
     - ss_lowrc_hot
     - at most 250
     - met on the schematic
   * - ff_highrc_cold
     - 59.218
     - ns
     - ff_highrc_cold
     - at most 250
     - met on the schematic
   * - ff_highrc_hot
     - 66.545
     - ns
     - ff_highrc_hot
     - at most 250
     - met on the schematic
   * - sf_hot
     - 76.094
     - ns
     - sf_hot
     - at most 250
     - met on the schematic
   * - fs_cold
     - 59.407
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
     - 51.247
     - ns
     - ss_1v98_cold
     - at most 250
     - met on the schematic
   * - ff_1v62_hot
     - 67.963
     - ns
     - ff_1v62_hot
     - at most 250
     - met on the schematic
   * - ss_lowrc_cold
     - 57.383
     - ns
     - ss_lowrc_cold
     - at most 250
     - met on the schematic
   * - ss_lowrc_hot
     - 68.125
     - ns
     - ss_lowrc_hot
     - at most 250
     - met on the schematic
   * - ff_highrc_cold
     - 61.682
     - ns
     - ff_highrc_cold
     - at most 250
     - met on the schematic
   * - ff_highrc_hot
     - 75.133
     - ns
     - ff_highrc_hot
     - at most 250
     - met on the schematic
   * - sf_hot
     - 59.749
     - ns
     - sf_hot
     - at most 250
     - met on the schematic
   * - fs_cold
     - 63.98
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
     - 18.077
     - mV
     - ss_1v98_cold
     - at least 15
     - met on the schematic
   * - ff_1v62_hot
     - 23.768
     - mV
     - ff_1v62_hot
     - at least 15
     - met on the schematic
   * - ss_lowrc_cold
     - 17.513
     - mV
     - ss_lowrc_cold
     - at least 15
     - met on the schematic
   * - ss_lowrc_hot
     - 21.153
     - mV
     - ss_lowrc_hot
     - at least 15
     - met on the schematic
   * - ff_highrc_cold
     - 20.641
     - mV
     - ff_highrc_cold
     - at least 15
     - met on the schematic
   * - ff_highrc_hot
     - 24.346
     - mV
     - ff_highrc_hot
     - at least 15
     - met on the schematic
   * - sf_hot
     - 23.477
     - mV
     - sf_hot
     - at least 15
     - met on the schematic
   * - fs_cold
     - 17.63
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
     - 9.582
     - mV
     - ss_1v98_cold
     - at least 7, at most 15
     - met on the schematic
   * - ff_1v62_hot
     - 12.779
     - mV
     - ff_1v62_hot
     - at least 7, at most 15
     - met on the schematic
   * - ss_lowrc_cold
     - 9.306
     - mV
     - ss_lowrc_cold
     - at least 7, at most 15
     - met on the schematic
   * - ss_lowrc_hot
     - 11.264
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
     - 13.071
     - mV
     - ff_highrc_hot
     - at least 7, at most 15
     - met on the schematic
   * - sf_hot
     - 12.49
     - mV
     - sf_hot
     - at least 7, at most 15
     - met on the schematic
   * - fs_cold
     - 9.4067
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
     - -9.2293
     - mV
     - ss_1v98_cold
     - at least -15, at most -7
     - met on the schematic
   * - ff_1v62_hot
     - -12.136
     - mV
     - ff_1v62_hot
     - at least -15, at most -7
     - met on the schematic
   * - ss_lowrc_cold
     - -8.9429
     - mV
     - ss_lowrc_cold
     - at least -15, at most -7
     - met on the schematic
   * - ss_lowrc_hot
     - -10.812
     - mV
     - ss_lowrc_hot
     - at least -15, at most -7
     - met on the schematic
   * - ff_highrc_cold
     - -10.525
     - mV
     - ff_highrc_cold
     - at least -15, at most -7
     - met on the schematic
   * - ff_highrc_hot
     - -12.428
     - mV
     - ff_highrc_hot
     - at least -15, at most -7
     - met on the schematic
   * - sf_hot
     - -11.995
     - mV
     - sf_hot
     - at least -15, at most -7
     - met on the schematic
   * - fs_cold
     - -8.9971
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
     - 0.0389
     - mV
     - ss_1v98_cold
     - at most 2
     - met on the schematic
   * - ff_1v62_hot
     - 0.3932
     - mV
     - ff_1v62_hot
     - at most 2
     - met on the schematic
   * - ss_lowrc_cold
     - 0.0969
     - mV
     - ss_lowrc_cold
     - at most 2
     - met on the schematic
   * - ss_lowrc_hot
     - 0.0171
     - mV
     - ss_lowrc_hot
     - at most 2
     - met on the schematic
   * - ff_highrc_cold
     - 0.0462
     - mV
     - ff_highrc_cold
     - at most 2
     - met on the schematic
   * - ff_highrc_hot
     - 0.3314
     - mV
     - ff_highrc_hot
     - at most 2
     - met on the schematic
   * - sf_hot
     - 0.016
     - mV
     - sf_hot
     - at most 2
     - met on the schematic
   * - fs_cold
     - 0.109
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
     - 0.0389
     - mV
     - ss_1v98_cold
     - at most 3
     - met on the schematic
   * - ff_1v62_hot
     - 0.3932
     - mV
     - ff_1v62_hot
     - at most 3
     - met on the schematic
   * - ss_lowrc_cold
     - 0.0969
     - mV
     - ss_lowrc_cold
     - at most 3
     - met on the schematic
   * - ss_lowrc_hot
     - 0.0171
     - mV
     - ss_lowrc_hot
     - at most 3
     - met on the schematic
   * - ff_highrc_cold
     - 0.0462
     - mV
     - ff_highrc_cold
     - at most 3
     - met on the schematic
   * - ff_highrc_hot
     - 0.3314
     - mV
     - ff_highrc_hot
     - at most 3
     - met on the schematic
   * - sf_hot
     - 0.016
     - mV
     - sf_hot
     - at most 3
     - met on the schematic
   * - fs_cold
     - 0.109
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
     - 359.71
     - ns
     - ss_1v98_cold
     - at most 2000
     - met on the schematic
   * - ff_1v62_hot
     - 315.58
     - ns
     - ff_1v62_hot
     - at most 2000
     - met on the schematic
   * - ss_lowrc_cold
     - 304.94
     - ns
     - ss_lowrc_cold
     - at most 2000
     - met on the schematic
   * - ss_lowrc_hot
     - 329.57
     - ns
     - ss_lowrc_hot
     - at most 2000
     - met on the schematic
   * - ff_highrc_cold
     - 333.33
     - ns
     - ff_highrc_cold
     - at most 2000
     - met on the schematic
   * - ff_highrc_hot
     - 364.32
     - ns
     - ff_highrc_hot
     - at most 2000
     - met on the schematic
   * - sf_hot
     - 372.1
     - ns
     - sf_hot
     - at most 2000
     - met on the schematic
   * - fs_cold
     - 324.37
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
     - 18.41
     - mV
     - ss_1v98_cold
     - at least 13, at most 30
     - met on the schematic
   * - ff_1v62_hot
     - 24.616
     - mV
     - ff_1v62_hot
     - at least 13, at most 30
     - met on the schematic
   * - ss_lowrc_cold
     - 17.873
     - mV
     - ss_lowrc_cold
     - at least 13, at most 30
     - met on the schematic
   * - ss_lowrc_hot
     - 21.668
     - mV
     - ss_lowrc_hot
     - at least 13, at most 30
     - met on the schematic
   * - ff_highrc_cold
     - 21.097
     - mV
     - ff_highrc_cold
     - at least 13, at most 30
     - met on the schematic
   * - ff_highrc_hot
     - 25.192
     - mV
     - ff_highrc_hot
     - at least 13, at most 30
     - met on the schematic
   * - sf_hot
     - 24.052
     - mV
     - sf_hot
     - at least 13, at most 30
     - met on the schematic
   * - fs_cold
     - 18.076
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
     - -17.744
     - mV
     - ss_1v98_cold
     - at least -30, at most -13
     - met on the schematic
   * - ff_1v62_hot
     - -23.381
     - mV
     - ff_1v62_hot
     - at least -30, at most -13
     - met on the schematic
   * - ss_lowrc_cold
     - -17.179
     - mV
     - ss_lowrc_cold
     - at least -30, at most -13
     - met on the schematic
   * - ss_lowrc_hot
     - -20.803
     - mV
     - ss_lowrc_hot
     - at least -30, at most -13
     - met on the schematic
   * - ff_highrc_cold
     - -20.27
     - mV
     - ff_highrc_cold
     - at least -30, at most -13
     - met on the schematic
   * - ff_highrc_hot
     - -23.957
     - mV
     - ff_highrc_hot
     - at least -30, at most -13
     - met on the schematic
   * - sf_hot
     - -23.098
     - mV
     - sf_hot
     - at least -30, at most -13
     - met on the schematic
   * - fs_cold
     - -17.295
     - mV
     - fs_cold
     - at least -30, at most -13
     - met on the schematic

Bench pd
--------

.. list-table:: Whole macro, supply current in power-down at codes 0, +31 and -31, worst, bench current left out
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 0.00065998
     - uA
     - ss_1v98_cold
     - at most 1
     - met on the schematic
   * - ff_1v62_hot
     - 0.042679
     - uA
     - ff_1v62_hot
     - at most 1
     - met on the schematic
   * - ss_lowrc_cold
     - 0.00052014
     - uA
     - ss_lowrc_cold
     - at most 1
     - met on the schematic
   * - ss_lowrc_hot
     - 0.002025
     - uA
     - ss_lowrc_hot
     - at most 1
     - met on the schematic
   * - ff_highrc_cold
     - 0.00064257
     - uA
     - ff_highrc_cold
     - at most 1
     - met on the schematic
   * - ff_highrc_hot
     - 0.045414
     - uA
     - ff_highrc_hot
     - at most 1
     - met on the schematic
   * - sf_hot
     - 0.0026335
     - uA
     - sf_hot
     - at most 1
     - met on the schematic
   * - fs_cold
     - 0.00082565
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
     - 0.0061607
     - %
     - ss_1v98_cold
     - at most 5
     - met
   * - ff_1v62_hot
     - 0.077061
     - %
     - ff_1v62_hot
     - at most 5
     - met
   * - ss_lowrc_cold
     - 0.47767
     - %
     - ss_lowrc_cold
     - at most 5
     - met
   * - ss_lowrc_hot
     - 0.35393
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

The operating-point bench (oppoint) gives vrg, Mz overdrive, Mz Isat, Rz, gm6 and k = Rz gm6, at
both ends of the input range (vref).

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
     - 0.483
     - 0.15559
     - 53.237
     - 1.4613
     - 1.3821
     - 2.0197
   * - ss_1v98_cold
     - 1.0
     - 0.483
     - 0.15379
     - 51.917
     - 1.4811
     - 1.3835
     - 2.0491
   * - ff_1v62_hot
     - 0.8
     - 0.80263
     - 0.2289
     - 60.36
     - 1.8961
     - 1.026
     - 1.9455
   * - ff_1v62_hot
     - 1.0
     - 0.80263
     - 0.2269
     - 59.194
     - 1.9166
     - 1.0252
     - 1.9649
   * - ss_lowrc_cold
     - 0.8
     - 0.12591
     - 0.14945
     - 48.823
     - 1.5305
     - 1.3841
     - 2.1184
   * - ss_lowrc_cold
     - 1.0
     - 0.12591
     - 0.14752
     - 47.485
     - 1.5533
     - 1.3847
     - 2.1509
   * - ss_lowrc_hot
     - 0.8
     - 0.45575
     - 0.19955
     - 54.33
     - 1.8365
     - 1.1092
     - 2.0371
   * - ss_lowrc_hot
     - 1.0
     - 0.45575
     - 0.19759
     - 53.178
     - 1.8578
     - 1.1088
     - 2.0599
   * - ff_highrc_cold
     - 0.8
     - 0.82956
     - 0.18618
     - 61.889
     - 1.5041
     - 1.2582
     - 1.8925
   * - ff_highrc_cold
     - 1.0
     - 0.82956
     - 0.18437
     - 60.559
     - 1.5222
     - 1.2591
     - 1.9167
   * - ff_highrc_hot
     - 0.8
     - 1.1581
     - 0.23657
     - 64.964
     - 1.8208
     - 1.0265
     - 1.8691
   * - ff_highrc_hot
     - 1.0
     - 1.1581
     - 0.23477
     - 63.865
     - 1.838
     - 1.027
     - 1.8876
   * - sf_hot
     - 0.8
     - 0.36474
     - 0.18507
     - 51.156
     - 1.8089
     - 1.127
     - 2.0386
   * - sf_hot
     - 1.0
     - 0.36474
     - 0.18309
     - 49.991
     - 1.8312
     - 1.1267
     - 2.0632
   * - fs_cold
     - 0.8
     - 0.56958
     - 0.19662
     - 61.343
     - 1.6026
     - 1.2197
     - 1.9547
   * - fs_cold
     - 1.0
     - 0.56958
     - 0.19469
     - 60
     - 1.6224
     - 1.2194
     - 1.9785
