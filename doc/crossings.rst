Crossings record
================

This record is generated. ``make crossings`` runs the benches with ``signoff sim`` and then
crossings/make_record.tcl, which writes this file from the tables that signoff leaves. It was made
from commit 57d51e939186. Edit the script or rerun the target, never this file.

Each bench figure comes from the netlist that signoff's tables name, which is ``schematic`` for
openloop, settle, trim and macro. The operating point is always taken on the schematic
(``--schematic``), because its device probes need the schematic's device names.

Crossings
---------

The sign-off configuration judges every row at five corners. The crossings below are the other
combinations of the specification's ranges (1.62 to 1.98 V, -20 to 85 C, every process corner,
passives against transistors). Each was run once, outside CI, from
crossings/mau_refbuffer_crossings.toml, which includes the sign-off configuration and adds the
crossing corners. The benches are the shortest of each block (openloop, settle, trim and macro).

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
   * - fs_hot
     - fs
     - 1.62
     - 85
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
     - 69.534
     - dB
     - ff_1v62_hot vref=1.0
     - at least 70
     - missed on the schematic (stretch)
   * - fs_hot
     - DC open-loop gain, stretch, extracted core
     - 68.606
     - dB
     - fs_hot vref=1.0
     - at least 70
     - missed on the schematic (stretch)
   * - fs_hot
     - Whole macro, supply current in power-down, bench current left out
     - 1.3739
     - uA
     - fs_hot
     - at most 1
     - missed on the schematic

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
     - 72.704
     - dB
     - ss_1v98_cold vref=1.0
     - at least 60
     - met on the schematic
   * - ff_1v62_hot
     - 69.534
     - dB
     - ff_1v62_hot vref=1.0
     - at least 60
     - met on the schematic
   * - ss_lowrc_cold
     - 71.042
     - dB
     - ss_lowrc_cold vref=1.0
     - at least 60
     - met on the schematic
   * - ss_lowrc_hot
     - 70.795
     - dB
     - ss_lowrc_hot vref=1.0
     - at least 60
     - met on the schematic
   * - ff_highrc_cold
     - 72.721
     - dB
     - ff_highrc_cold vref=1.0
     - at least 60
     - met on the schematic
   * - ff_highrc_hot
     - 71.428
     - dB
     - ff_highrc_hot vref=1.0
     - at least 60
     - met on the schematic
   * - sf_cold
     - 70.424
     - dB
     - sf_cold vref=1.0
     - at least 60
     - met on the schematic
   * - sf_hot
     - 70.432
     - dB
     - sf_hot vref=1.0
     - at least 60
     - met on the schematic
   * - fs_cold
     - 71.299
     - dB
     - fs_cold vref=1.0
     - at least 60
     - met on the schematic
   * - fs_hot
     - 68.606
     - dB
     - fs_hot vref=1.0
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
     - 23.139
     - MHz
     - ss_1v98_cold vref=0.8
     - at least 10
     - met on the schematic
   * - ff_1v62_hot
     - 18.289
     - MHz
     - ff_1v62_hot vref=0.8
     - at least 10
     - met on the schematic
   * - ss_lowrc_cold
     - 37.533
     - MHz
     - ss_lowrc_cold vref=0.8
     - at least 10
     - met on the schematic
   * - ss_lowrc_hot
     - 19.693
     - MHz
     - ss_lowrc_hot vref=0.8
     - at least 10
     - met on the schematic
   * - ff_highrc_cold
     - 19.474
     - MHz
     - ff_highrc_cold vref=0.8
     - at least 10
     - met on the schematic
   * - ff_highrc_hot
     - 14.285
     - MHz
     - ff_highrc_hot vref=0.8
     - at least 10
     - met on the schematic
   * - sf_cold
     - 49.943
     - MHz
     - sf_cold vref=0.8
     - at least 10
     - met on the schematic
   * - sf_hot
     - 16.434
     - MHz
     - sf_hot vref=0.8
     - at least 10
     - met on the schematic
   * - fs_cold
     - 20.148
     - MHz
     - fs_cold vref=0.8
     - at least 10
     - met on the schematic
   * - fs_hot
     - 14.4
     - MHz
     - fs_hot vref=0.8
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
     - 100.65
     - deg
     - ss_1v98_cold vref=0.8
     - at least 55
     - met on the schematic
   * - ff_1v62_hot
     - 77.999
     - deg
     - ff_1v62_hot vref=0.8
     - at least 55
     - met on the schematic
   * - ss_lowrc_cold
     - 85.779
     - deg
     - ss_lowrc_cold vref=1.0
     - at least 55
     - met on the schematic
   * - ss_lowrc_hot
     - 84.748
     - deg
     - ss_lowrc_hot vref=0.8
     - at least 55
     - met on the schematic
   * - ff_highrc_cold
     - 91.262
     - deg
     - ff_highrc_cold vref=0.8
     - at least 55
     - met on the schematic
   * - ff_highrc_hot
     - 82.545
     - deg
     - ff_highrc_hot vref=0.8
     - at least 55
     - met on the schematic
   * - sf_cold
     - 76.219
     - deg
     - sf_cold vref=1.0
     - at least 55
     - met on the schematic
   * - sf_hot
     - 94.874
     - deg
     - sf_hot vref=0.8
     - at least 55
     - met on the schematic
   * - fs_cold
     - 91.914
     - deg
     - fs_cold vref=0.8
     - at least 55
     - met on the schematic
   * - fs_hot
     - 83.203
     - deg
     - fs_hot vref=0.8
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
     - 72.704
     - dB
     - ss_1v98_cold vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - ff_1v62_hot
     - 69.534
     - dB
     - ff_1v62_hot vref=1.0
     - at least 70
     - missed on the schematic (stretch)
   * - ss_lowrc_cold
     - 71.042
     - dB
     - ss_lowrc_cold vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - ss_lowrc_hot
     - 70.795
     - dB
     - ss_lowrc_hot vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - ff_highrc_cold
     - 72.721
     - dB
     - ff_highrc_cold vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - ff_highrc_hot
     - 71.428
     - dB
     - ff_highrc_hot vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - sf_cold
     - 70.424
     - dB
     - sf_cold vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - sf_hot
     - 70.432
     - dB
     - sf_hot vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - fs_cold
     - 71.299
     - dB
     - fs_cold vref=1.0
     - at least 70
     - met on the schematic (stretch)
   * - fs_hot
     - 68.606
     - dB
     - fs_hot vref=1.0
     - at least 70
     - missed on the schematic (stretch)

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
     - 86.042
     - ns
     - ss_1v98_cold
     - at most 250
     - met on the schematic
   * - ff_1v62_hot
     - 52.636
     - ns
     - ff_1v62_hot
     - at most 250
     - met on the schematic
   * - ss_lowrc_cold
     - 70.773
     - ns
     - ss_lowrc_cold
     - at most 250
     - met on the schematic
   * - ss_lowrc_hot
     - 65.789
     - ns
     - ss_lowrc_hot
     - at most 250
     - met on the schematic
   * - ff_highrc_cold
     - 76.023
     - ns
     - ff_highrc_cold
     - at most 250
     - met on the schematic
   * - ff_highrc_hot
     - 78.29
     - ns
     - ff_highrc_hot
     - at most 250
     - met on the schematic
   * - sf_cold
     - 100.67
     - ns
     - sf_cold
     - at most 250
     - met on the schematic
   * - sf_hot
     - 96.534
     - ns
     - sf_hot
     - at most 250
     - met on the schematic
   * - fs_cold
     - 77.72
     - ns
     - fs_cold
     - at most 250
     - met on the schematic
   * - fs_hot
     - 80.181
     - ns
     - fs_hot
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
     - 84.417
     - ns
     - ss_1v98_cold
     - at most 250
     - met on the schematic
   * - ff_1v62_hot
     - 62.927
     - ns
     - ff_1v62_hot
     - at most 250
     - met on the schematic
   * - ss_lowrc_cold
     - 67.892
     - ns
     - ss_lowrc_cold
     - at most 250
     - met on the schematic
   * - ss_lowrc_hot
     - 44.088
     - ns
     - ss_lowrc_hot
     - at most 250
     - met on the schematic
   * - ff_highrc_cold
     - 68.138
     - ns
     - ff_highrc_cold
     - at most 250
     - met on the schematic
   * - ff_highrc_hot
     - 53.141
     - ns
     - ff_highrc_hot
     - at most 250
     - met on the schematic
   * - sf_cold
     - 104.4
     - ns
     - sf_cold
     - at most 250
     - met on the schematic
   * - sf_hot
     - 91.129
     - ns
     - sf_hot
     - at most 250
     - met on the schematic
   * - fs_cold
     - 70.76
     - ns
     - fs_cold
     - at most 250
     - met on the schematic
   * - fs_hot
     - 60.436
     - ns
     - fs_hot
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
     - 17.602
     - mV
     - ss_1v98_cold
     - at least 15
     - met on the schematic
   * - ff_1v62_hot
     - 23.8
     - mV
     - ff_1v62_hot
     - at least 15
     - met on the schematic
   * - ss_lowrc_cold
     - 17.053
     - mV
     - ss_lowrc_cold
     - at least 15
     - met on the schematic
   * - ss_lowrc_hot
     - 20.689
     - mV
     - ss_lowrc_hot
     - at least 15
     - met on the schematic
   * - ff_highrc_cold
     - 20.604
     - mV
     - ff_highrc_cold
     - at least 15
     - met on the schematic
   * - ff_highrc_hot
     - 24.377
     - mV
     - ff_highrc_hot
     - at least 15
     - met on the schematic
   * - sf_cold
     - 19.84
     - mV
     - sf_cold
     - at least 15
     - met on the schematic
   * - sf_hot
     - 23.477
     - mV
     - sf_hot
     - at least 15
     - met on the schematic
   * - fs_cold
     - 17.134
     - mV
     - fs_cold
     - at least 15
     - met on the schematic
   * - fs_hot
     - 20.923
     - mV
     - fs_hot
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
     - 9.314
     - mV
     - ss_1v98_cold
     - at least 7, at most 15
     - met on the schematic
   * - ff_1v62_hot
     - 12.694
     - mV
     - ff_1v62_hot
     - at least 7, at most 15
     - met on the schematic
   * - ss_lowrc_cold
     - 9.0433
     - mV
     - ss_lowrc_cold
     - at least 7, at most 15
     - met on the schematic
   * - ss_lowrc_hot
     - 10.98
     - mV
     - ss_lowrc_hot
     - at least 7, at most 15
     - met on the schematic
   * - ff_highrc_cold
     - 10.909
     - mV
     - ff_highrc_cold
     - at least 7, at most 15
     - met on the schematic
   * - ff_highrc_hot
     - 12.987
     - mV
     - ff_highrc_hot
     - at least 7, at most 15
     - met on the schematic
   * - sf_cold
     - 10.523
     - mV
     - sf_cold
     - at least 7, at most 15
     - met on the schematic
   * - sf_hot
     - 12.452
     - mV
     - sf_hot
     - at least 7, at most 15
     - met on the schematic
   * - fs_cold
     - 9.1089
     - mV
     - fs_cold
     - at least 7, at most 15
     - met on the schematic
   * - fs_hot
     - 11.237
     - mV
     - fs_hot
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
     - -8.992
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
     - -8.7124
     - mV
     - ss_lowrc_cold
     - at least -15, at most -7
     - met on the schematic
   * - ss_lowrc_hot
     - -10.579
     - mV
     - ss_lowrc_hot
     - at least -15, at most -7
     - met on the schematic
   * - ff_highrc_cold
     - -10.506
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
     - -10.128
     - mV
     - sf_cold
     - at least -15, at most -7
     - met on the schematic
   * - sf_hot
     - -11.995
     - mV
     - sf_hot
     - at least -15, at most -7
     - met on the schematic
   * - fs_cold
     - -8.7486
     - mV
     - fs_cold
     - at least -15, at most -7
     - met on the schematic
   * - fs_hot
     - -10.69
     - mV
     - fs_hot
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
     - 0.0607
     - mV
     - ss_1v98_cold
     - at most 2
     - met on the schematic
   * - ff_1v62_hot
     - 0.375
     - mV
     - ff_1v62_hot
     - at most 2
     - met on the schematic
   * - ss_lowrc_cold
     - 0.024
     - mV
     - ss_lowrc_cold
     - at most 2
     - met on the schematic
   * - ss_lowrc_hot
     - 0.0026
     - mV
     - ss_lowrc_hot
     - at most 2
     - met on the schematic
   * - ff_highrc_cold
     - 0.077
     - mV
     - ff_highrc_cold
     - at most 2
     - met on the schematic
   * - ff_highrc_hot
     - 0.2896
     - mV
     - ff_highrc_hot
     - at most 2
     - met on the schematic
   * - sf_cold
     - 0.0161
     - mV
     - sf_cold
     - at most 2
     - met on the schematic
   * - sf_hot
     - 0.0184
     - mV
     - sf_hot
     - at most 2
     - met on the schematic
   * - fs_cold
     - 0.0353
     - mV
     - fs_cold
     - at most 2
     - met on the schematic
   * - fs_hot
     - 0.8563
     - mV
     - fs_hot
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
     - 0.0607
     - mV
     - ss_1v98_cold
     - at most 3
     - met on the schematic
   * - ff_1v62_hot
     - 0.375
     - mV
     - ff_1v62_hot
     - at most 3
     - met on the schematic
   * - ss_lowrc_cold
     - 0.024
     - mV
     - ss_lowrc_cold
     - at most 3
     - met on the schematic
   * - ss_lowrc_hot
     - 0.0026
     - mV
     - ss_lowrc_hot
     - at most 3
     - met on the schematic
   * - ff_highrc_cold
     - 0.077
     - mV
     - ff_highrc_cold
     - at most 3
     - met on the schematic
   * - ff_highrc_hot
     - 0.2896
     - mV
     - ff_highrc_hot
     - at most 3
     - met on the schematic
   * - sf_cold
     - 0.0161
     - mV
     - sf_cold
     - at most 3
     - met on the schematic
   * - sf_hot
     - 0.0184
     - mV
     - sf_hot
     - at most 3
     - met on the schematic
   * - fs_cold
     - 0.0353
     - mV
     - fs_cold
     - at most 3
     - met on the schematic
   * - fs_hot
     - 0.8563
     - mV
     - fs_hot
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
     - 326.05
     - ns
     - ss_1v98_cold
     - at most 2000
     - met on the schematic
   * - ff_1v62_hot
     - 270.68
     - ns
     - ff_1v62_hot
     - at most 2000
     - met on the schematic
   * - ss_lowrc_cold
     - 277.55
     - ns
     - ss_lowrc_cold
     - at most 2000
     - met on the schematic
   * - ss_lowrc_hot
     - 259.14
     - ns
     - ss_lowrc_hot
     - at most 2000
     - met on the schematic
   * - ff_highrc_cold
     - 300.37
     - ns
     - ff_highrc_cold
     - at most 2000
     - met on the schematic
   * - ff_highrc_hot
     - 316.66
     - ns
     - ff_highrc_hot
     - at most 2000
     - met on the schematic
   * - sf_cold
     - 330.42
     - ns
     - sf_cold
     - at most 2000
     - met on the schematic
   * - sf_hot
     - 327.34
     - ns
     - sf_hot
     - at most 2000
     - met on the schematic
   * - fs_cold
     - 297.35
     - ns
     - fs_cold
     - at most 2000
     - met on the schematic
   * - fs_hot
     - 290.67
     - ns
     - fs_hot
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
     - 17.885
     - mV
     - ss_1v98_cold
     - at least 13, at most 30
     - met on the schematic
   * - ff_1v62_hot
     - 24.443
     - mV
     - ff_1v62_hot
     - at least 13, at most 30
     - met on the schematic
   * - ss_lowrc_cold
     - 17.36
     - mV
     - ss_lowrc_cold
     - at least 13, at most 30
     - met on the schematic
   * - ss_lowrc_hot
     - 21.112
     - mV
     - ss_lowrc_hot
     - at least 13, at most 30
     - met on the schematic
   * - ff_highrc_cold
     - 20.991
     - mV
     - ff_highrc_cold
     - at least 13, at most 30
     - met on the schematic
   * - ff_highrc_hot
     - 25.02
     - mV
     - ff_highrc_hot
     - at least 13, at most 30
     - met on the schematic
   * - sf_cold
     - 20.236
     - mV
     - sf_cold
     - at least 13, at most 30
     - met on the schematic
   * - sf_hot
     - 23.978
     - mV
     - sf_hot
     - at least 13, at most 30
     - met on the schematic
   * - fs_cold
     - 17.493
     - mV
     - fs_cold
     - at least 13, at most 30
     - met on the schematic
   * - fs_hot
     - 21.608
     - mV
     - fs_hot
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
     - -17.28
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
     - -16.728
     - mV
     - ss_lowrc_cold
     - at least -30, at most -13
     - met on the schematic
   * - ss_lowrc_hot
     - -20.348
     - mV
     - ss_lowrc_hot
     - at least -30, at most -13
     - met on the schematic
   * - ff_highrc_cold
     - -20.235
     - mV
     - ff_highrc_cold
     - at least -30, at most -13
     - met on the schematic
   * - ff_highrc_hot
     - -23.99
     - mV
     - ff_highrc_hot
     - at least -30, at most -13
     - met on the schematic
   * - sf_cold
     - -19.468
     - mV
     - sf_cold
     - at least -30, at most -13
     - met on the schematic
   * - sf_hot
     - -23.099
     - mV
     - sf_hot
     - at least -30, at most -13
     - met on the schematic
   * - fs_cold
     - -16.809
     - mV
     - fs_cold
     - at least -30, at most -13
     - met on the schematic
   * - fs_hot
     - -20.575
     - mV
     - fs_hot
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
     - 0.00015818
     - uA
     - ss_1v98_cold
     - at most 1
     - met on the schematic
   * - ff_1v62_hot
     - 0.68127
     - uA
     - ff_1v62_hot
     - at most 1
     - met on the schematic
   * - ss_lowrc_cold
     - 0.00011242
     - uA
     - ss_lowrc_cold
     - at most 1
     - met on the schematic
   * - ss_lowrc_hot
     - 0.016703
     - uA
     - ss_lowrc_hot
     - at most 1
     - met on the schematic
   * - ff_highrc_cold
     - 0.0089169
     - uA
     - ff_highrc_cold
     - at most 1
     - met on the schematic
   * - ff_highrc_hot
     - 0.79227
     - uA
     - ff_highrc_hot
     - at most 1
     - met on the schematic
   * - sf_cold
     - 0.00011232
     - uA
     - sf_cold
     - at most 1
     - met on the schematic
   * - sf_hot
     - 0.0068391
     - uA
     - sf_hot
     - at most 1
     - met on the schematic
   * - fs_cold
     - 0.032034
     - uA
     - fs_cold
     - at most 1
     - met on the schematic
   * - fs_hot
     - 1.3739
     - uA
     - fs_hot
     - at most 1
     - missed on the schematic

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
     - 0.58051
     - 0.054664
     - 11.789
     - 2.3184
     - 1.3207
     - 3.0619
   * - ss_1v98_cold
     - 1.0
     - 0.58051
     - 0.052053
     - 10.873
     - 2.3937
     - 1.3218
     - 3.164
   * - ff_1v62_hot
     - 0.8
     - 0.88355
     - 0.13848
     - 34.193
     - 2.025
     - 0.98982
     - 2.0044
   * - ff_1v62_hot
     - 1.0
     - 0.88355
     - 0.13549
     - 32.71
     - 2.0711
     - 0.98832
     - 2.0469
   * - ss_lowrc_cold
     - 0.8
     - 0.22887
     - 0.041583
     - 7.6097
     - 2.7322
     - 1.3221
     - 3.6122
   * - ss_lowrc_cold
     - 1.0
     - 0.22887
     - 0.038747
     - 6.8337
     - 2.835
     - 1.3219
     - 3.7476
   * - ss_lowrc_hot
     - 0.8
     - 0.54466
     - 0.097034
     - 20.982
     - 2.3123
     - 1.0576
     - 2.4454
   * - ss_lowrc_hot
     - 1.0
     - 0.54466
     - 0.094103
     - 19.829
     - 2.3728
     - 1.0564
     - 2.5068
   * - ff_highrc_cold
     - 0.8
     - 0.92457
     - 0.092783
     - 23.709
     - 1.9567
     - 1.219
     - 2.3852
   * - ff_highrc_cold
     - 1.0
     - 0.92457
     - 0.09016
     - 22.425
     - 2.0103
     - 1.2197
     - 2.4519
   * - ff_highrc_hot
     - 0.8
     - 1.2372
     - 0.14947
     - 39.995
     - 1.8686
     - 0.9905
     - 1.8508
   * - ff_highrc_hot
     - 1.0
     - 1.2372
     - 0.14682
     - 38.543
     - 1.9046
     - 0.9909
     - 1.8872
   * - sf_cold
     - 0.8
     - 0.13887
     - 0.025051
     - 4.0859
     - 3.0655
     - 1.3395
     - 4.1062
   * - sf_cold
     - 1.0
     - 0.13887
     - 0.022166
     - 3.4726
     - 3.1915
     - 1.3396
     - 4.2755
   * - sf_hot
     - 0.8
     - 0.45434
     - 0.081196
     - 16.878
     - 2.4054
     - 1.0719
     - 2.5782
   * - sf_hot
     - 1.0
     - 0.45434
     - 0.078228
     - 15.814
     - 2.4734
     - 1.0709
     - 2.6489
   * - fs_cold
     - 0.8
     - 0.66824
     - 0.098641
     - 23.452
     - 2.103
     - 1.1837
     - 2.4893
   * - fs_cold
     - 1.0
     - 0.66824
     - 0.095797
     - 22.137
     - 2.1637
     - 1.1826
     - 2.5589
   * - fs_hot
     - 0.8
     - 0.97963
     - 0.15683
     - 39.234
     - 1.9986
     - 0.96528
     - 1.9292
   * - fs_hot
     - 1.0
     - 0.97963
     - 0.15385
     - 37.697
     - 2.0407
     - 0.9635
     - 1.9662
