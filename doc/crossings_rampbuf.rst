Crossings record
================

This record is generated. ``make crossings`` runs the benches with ``signoff sim`` and then
crossings/make_record.tcl, which writes this file from the tables that signoff leaves. It was made
from commit 42cfdba. Edit the script or rerun the target, never this file.

Each bench figure comes from the netlist that signoff's tables name, which is ``schematic`` for
ramp_openloop, ramp_track, ramp_macro and ramp_pd. signoff names a table ``schematic`` while any
block of its bench is still simulated from its schematic. In these runs that was rampbuf_comp,
rampbuf_stage2 and refbuf_trimdec (and the kit's standard cells), as each run's log says. Every
other block was simulated from its extracted layout. The operating point is always taken on the
schematic (``--schematic``), because its device probes need the schematic's device names.

Crossings
---------

The sign-off configuration judges every row at its own corners. The crossings below are the other
combinations of the specification's ranges (1.62 to 1.98 V, -20 to 85 C, every process corner,
passives against transistors). Each was run once, outside CI, from
crossings/mau_rampbuffer_crossings.toml, which includes the sign-off configuration and adds the
crossing corners. The benches are the shortest of each block (ramp_openloop, ramp_track, ramp_macro
and ramp_pd).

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

Bench ramp_openloop
-------------------

.. list-table:: DC open-loop gain into 10 pF
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 75.634
     - dB
     - ss_1v98_cold cload=10p vramp=1.0
     - at least 60
     - met on the schematic
   * - ff_1v62_hot
     - 72.243
     - dB
     - ff_1v62_hot cload=10p vramp=1.0
     - at least 60
     - met on the schematic
   * - ss_lowrc_cold
     - 74.171
     - dB
     - ss_lowrc_cold cload=10p vramp=1.0
     - at least 60
     - met on the schematic
   * - ss_lowrc_hot
     - 73.904
     - dB
     - ss_lowrc_hot cload=10p vramp=1.0
     - at least 60
     - met on the schematic
   * - ff_highrc_cold
     - 75.631
     - dB
     - ff_highrc_cold cload=10p vramp=1.0
     - at least 60
     - met on the schematic
   * - ff_highrc_hot
     - 73.922
     - dB
     - ff_highrc_hot cload=10p vramp=1.0
     - at least 60
     - met on the schematic
   * - sf_hot
     - 73.654
     - dB
     - sf_hot cload=10p vramp=1.0
     - at least 60
     - met on the schematic
   * - fs_cold
     - 74.334
     - dB
     - fs_cold cload=10p vramp=1.0
     - at least 60
     - met on the schematic

.. list-table:: Unity-gain bandwidth into 10 pF
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 6.6048
     - MHz
     - ss_1v98_cold cload=10p vramp=0.8
     - at least 3
     - met on the schematic
   * - ff_1v62_hot
     - 6.5415
     - MHz
     - ff_1v62_hot cload=10p vramp=0.8
     - at least 3
     - met on the schematic
   * - ss_lowrc_cold
     - 8.2137
     - MHz
     - ss_lowrc_cold cload=10p vramp=0.8
     - at least 3
     - met on the schematic
   * - ss_lowrc_hot
     - 6.609
     - MHz
     - ss_lowrc_hot cload=10p vramp=0.8
     - at least 3
     - met on the schematic
   * - ff_highrc_cold
     - 6.5922
     - MHz
     - ff_highrc_cold cload=10p vramp=0.8
     - at least 3
     - met on the schematic
   * - ff_highrc_hot
     - 5.3105
     - MHz
     - ff_highrc_hot cload=10p vramp=0.8
     - at least 3
     - met on the schematic
   * - sf_hot
     - 5.506
     - MHz
     - sf_hot cload=10p vramp=0.8
     - at least 3
     - met on the schematic
   * - fs_cold
     - 6.5647
     - MHz
     - fs_cold cload=10p vramp=0.8
     - at least 3
     - met on the schematic

.. list-table:: Phase margin into 5, 10 and 15 pF
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 75.4
     - deg
     - ss_1v98_cold cload=15p vramp=1.0
     - at least 55
     - met on the schematic
   * - ff_1v62_hot
     - 65.235
     - deg
     - ff_1v62_hot cload=15p vramp=1.0
     - at least 55
     - met on the schematic
   * - ss_lowrc_cold
     - 69.181
     - deg
     - ss_lowrc_cold cload=15p vramp=1.0
     - at least 55
     - met on the schematic
   * - ss_lowrc_hot
     - 67.891
     - deg
     - ss_lowrc_hot cload=15p vramp=1.0
     - at least 55
     - met on the schematic
   * - ff_highrc_cold
     - 71.882
     - deg
     - ff_highrc_cold cload=15p vramp=1.0
     - at least 55
     - met on the schematic
   * - ff_highrc_hot
     - 71.714
     - deg
     - ff_highrc_hot cload=15p vramp=1.0
     - at least 55
     - met on the schematic
   * - sf_hot
     - 75.405
     - deg
     - sf_hot cload=15p vramp=0.8
     - at least 55
     - met on the schematic
   * - fs_cold
     - 72.195
     - deg
     - fs_cold cload=15p vramp=1.0
     - at least 55
     - met on the schematic

.. list-table:: Phase margin into 10 pF at most 95 deg
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 83.092
     - deg
     - ss_1v98_cold cload=10p vramp=1.0
     - at most 95
     - met on the schematic
   * - ff_1v62_hot
     - 73.825
     - deg
     - ff_1v62_hot cload=10p vramp=0.8
     - at most 95
     - met on the schematic
   * - ss_lowrc_cold
     - 77.652
     - deg
     - ss_lowrc_cold cload=10p vramp=1.0
     - at most 95
     - met on the schematic
   * - ss_lowrc_hot
     - 76.311
     - deg
     - ss_lowrc_hot cload=10p vramp=0.8
     - at most 95
     - met on the schematic
   * - ff_highrc_cold
     - 79.896
     - deg
     - ff_highrc_cold cload=10p vramp=1.0
     - at most 95
     - met on the schematic
   * - ff_highrc_hot
     - 79.633
     - deg
     - ff_highrc_hot cload=10p vramp=1.0
     - at most 95
     - met on the schematic
   * - sf_hot
     - 83.286
     - deg
     - sf_hot cload=10p vramp=1.0
     - at most 95
     - met on the schematic
   * - fs_cold
     - 80.335
     - deg
     - fs_cold cload=10p vramp=1.0
     - at most 95
     - met on the schematic

.. list-table:: Phase margin into 10 pF at most 95 deg in every one of 40 mismatch samples
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 88.972
     - deg
     - ss_1v98_cold cload=10p vramp=1.0 sample 10
     - at most 95
     - met on the schematic
   * - ff_1v62_hot
     - 75.877
     - deg
     - ff_1v62_hot cload=10p vramp=0.8 sample 10
     - at most 95
     - met on the schematic
   * - ss_lowrc_cold
     - 82.492
     - deg
     - ss_lowrc_cold cload=10p vramp=1.0 sample 10
     - at most 95
     - met on the schematic
   * - ss_lowrc_hot
     - 78.897
     - deg
     - ss_lowrc_hot cload=10p vramp=1.0 sample 10
     - at most 95
     - met on the schematic
   * - ff_highrc_cold
     - 84.401
     - deg
     - ff_highrc_cold cload=10p vramp=1.0 sample 10
     - at most 95
     - met on the schematic
   * - ff_highrc_hot
     - 81.775
     - deg
     - ff_highrc_hot cload=10p vramp=1.0 sample 10
     - at most 95
     - met on the schematic
   * - sf_hot
     - 86.33
     - deg
     - sf_hot cload=10p vramp=1.0 sample 10
     - at most 95
     - met on the schematic
   * - fs_cold
     - 83.415
     - deg
     - fs_cold cload=10p vramp=1.0 sample 10
     - at most 95
     - met on the schematic

.. list-table:: Phase margin into 15 pF at least 55 deg in every one of 40 mismatch samples
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 72.792
     - deg
     - ss_1v98_cold cload=15p vramp=1.0 sample 12
     - at least 55
     - met on the schematic
   * - ff_1v62_hot
     - 63.632
     - deg
     - ff_1v62_hot cload=15p vramp=1.0 sample 20
     - at least 55
     - met on the schematic
   * - ss_lowrc_cold
     - 66.715
     - deg
     - ss_lowrc_cold cload=15p vramp=1.0 sample 20
     - at least 55
     - met on the schematic
   * - ss_lowrc_hot
     - 66.051
     - deg
     - ss_lowrc_hot cload=15p vramp=1.0 sample 20
     - at least 55
     - met on the schematic
   * - ff_highrc_cold
     - 67.635
     - deg
     - ff_highrc_cold cload=15p vramp=0.8 sample 13
     - at least 55
     - met on the schematic
   * - ff_highrc_hot
     - 70.07
     - deg
     - ff_highrc_hot cload=15p vramp=1.0 sample 20
     - at least 55
     - met on the schematic
   * - sf_hot
     - 73.29
     - deg
     - sf_hot cload=15p vramp=1.0 sample 20
     - at least 55
     - met on the schematic
   * - fs_cold
     - 70.007
     - deg
     - fs_cold cload=15p vramp=1.0 sample 20
     - at least 55
     - met on the schematic

Bench ramp_track
----------------

.. list-table:: Change of vout minus the ramp source along the ramp, 0.1 and 0.01 V/us, 10 pF, code 0
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 64.4
     - uV
     - ss_1v98_cold ramp_us=2
     - at most 100
     - met on the schematic
   * - ff_1v62_hot
     - 35.471
     - uV
     - ff_1v62_hot ramp_us=2
     - at most 100
     - met on the schematic
   * - ss_lowrc_cold
     - 50.238
     - uV
     - ss_lowrc_cold ramp_us=2
     - at most 100
     - met on the schematic
   * - ss_lowrc_hot
     - 51.761
     - uV
     - ss_lowrc_hot ramp_us=2
     - at most 100
     - met on the schematic
   * - ff_highrc_cold
     - 58.409
     - uV
     - ff_highrc_cold ramp_us=2
     - at most 100
     - met on the schematic
   * - ff_highrc_hot
     - 51.962
     - uV
     - ff_highrc_hot ramp_us=2
     - at most 100
     - met on the schematic
   * - sf_hot
     - 66.174
     - uV
     - sf_hot ramp_us=2
     - at most 100
     - met on the schematic
   * - fs_cold
     - 58.972
     - uV
     - fs_cold ramp_us=2
     - at most 100
     - met on the schematic

.. list-table:: Reset step 0.8 V to 1.0 V, from the edge to within 0.2 mV of the held line, 10 pF, code 0
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 167.87
     - ns
     - ss_1v98_cold ramp_us=20
     - at most 500
     - met on the schematic
   * - ff_1v62_hot
     - 125
     - ns
     - ff_1v62_hot ramp_us=20
     - at most 500
     - met on the schematic
   * - ss_lowrc_cold
     - 121.06
     - ns
     - ss_lowrc_cold ramp_us=20
     - at most 500
     - met on the schematic
   * - ss_lowrc_hot
     - 135.43
     - ns
     - ss_lowrc_hot ramp_us=20
     - at most 500
     - met on the schematic
   * - ff_highrc_cold
     - 157.51
     - ns
     - ff_highrc_cold ramp_us=20
     - at most 500
     - met on the schematic
   * - ff_highrc_hot
     - 185.06
     - ns
     - ff_highrc_hot ramp_us=20
     - at most 500
     - met on the schematic
   * - sf_hot
     - 198.17
     - ns
     - sf_hot ramp_us=20
     - at most 500
     - met on the schematic
   * - fs_cold
     - 161.7
     - ns
     - fs_cold ramp_us=20
     - at most 500
     - met on the schematic

Bench ramp_macro
----------------

.. list-table:: Whole macro, line moved by code +31 against code 0 at 0.8 V, signed
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 19.111
     - mV
     - ss_1v98_cold
     - at least 14, at most 32
     - met on the schematic
   * - ff_1v62_hot
     - 25.412
     - mV
     - ff_1v62_hot
     - at least 14, at most 32
     - met on the schematic
   * - ss_lowrc_cold
     - 18.563
     - mV
     - ss_lowrc_cold
     - at least 14, at most 32
     - met on the schematic
   * - ss_lowrc_hot
     - 22.386
     - mV
     - ss_lowrc_hot
     - at least 14, at most 32
     - met on the schematic
   * - ff_highrc_cold
     - 21.869
     - mV
     - ff_highrc_cold
     - at least 14, at most 32
     - met on the schematic
   * - ff_highrc_hot
     - 26.002
     - mV
     - ff_highrc_hot
     - at least 14, at most 32
     - met on the schematic
   * - sf_hot
     - 24.809
     - mV
     - sf_hot
     - at least 14, at most 32
     - met on the schematic
   * - fs_cold
     - 18.777
     - mV
     - fs_cold
     - at least 14, at most 32
     - met on the schematic

.. list-table:: Whole macro, line moved by code -31 against code 0 at 0.8 V, signed
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - -18.473
     - mV
     - ss_1v98_cold
     - at least -32, at most -14
     - met on the schematic
   * - ff_1v62_hot
     - -24.207
     - mV
     - ff_1v62_hot
     - at least -32, at most -14
     - met on the schematic
   * - ss_lowrc_cold
     - -17.91
     - mV
     - ss_lowrc_cold
     - at least -32, at most -14
     - met on the schematic
   * - ss_lowrc_hot
     - -21.561
     - mV
     - ss_lowrc_hot
     - at least -32, at most -14
     - met on the schematic
   * - ff_highrc_cold
     - -21.066
     - mV
     - ff_highrc_cold
     - at least -32, at most -14
     - met on the schematic
   * - ff_highrc_hot
     - -24.788
     - mV
     - ff_highrc_hot
     - at least -32, at most -14
     - met on the schematic
   * - sf_hot
     - -23.899
     - mV
     - sf_hot
     - at least -32, at most -14
     - met on the schematic
   * - fs_cold
     - -18.038
     - mV
     - fs_cold
     - at least -32, at most -14
     - met on the schematic

.. list-table:: Whole macro, untrimmed copy error at 0.8, 0.9 and 1.0 V, typical, 10 pF
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 0.0539
     - mV
     - ss_1v98_cold
     - at most 2
     - met on the schematic
   * - ff_1v62_hot
     - 0.4017
     - mV
     - ff_1v62_hot
     - at most 2
     - met on the schematic
   * - ss_lowrc_cold
     - 0.1126
     - mV
     - ss_lowrc_cold
     - at most 2
     - met on the schematic
   * - ss_lowrc_hot
     - 0.0343
     - mV
     - ss_lowrc_hot
     - at most 2
     - met on the schematic
   * - ff_highrc_cold
     - 0.0523
     - mV
     - ff_highrc_cold
     - at most 2
     - met on the schematic
   * - ff_highrc_hot
     - 0.3402
     - mV
     - ff_highrc_hot
     - at most 2
     - met on the schematic
   * - sf_hot
     - 0.032
     - mV
     - sf_hot
     - at most 2
     - met on the schematic
   * - fs_cold
     - 0.1752
     - mV
     - fs_cold
     - at most 2
     - met on the schematic

.. list-table:: Whole macro, untrimmed copy error at 0.8, 0.9 and 1.0 V, 10 pF
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 0.0539
     - mV
     - ss_1v98_cold
     - at most 3
     - met on the schematic
   * - ff_1v62_hot
     - 0.4017
     - mV
     - ff_1v62_hot
     - at most 3
     - met on the schematic
   * - ss_lowrc_cold
     - 0.1126
     - mV
     - ss_lowrc_cold
     - at most 3
     - met on the schematic
   * - ss_lowrc_hot
     - 0.0343
     - mV
     - ss_lowrc_hot
     - at most 3
     - met on the schematic
   * - ff_highrc_cold
     - 0.0523
     - mV
     - ff_highrc_cold
     - at most 3
     - met on the schematic
   * - ff_highrc_hot
     - 0.3402
     - mV
     - ff_highrc_hot
     - at most 3
     - met on the schematic
   * - sf_hot
     - 0.032
     - mV
     - sf_hot
     - at most 3
     - met on the schematic
   * - fs_cold
     - 0.1752
     - mV
     - fs_cold
     - at most 3
     - met on the schematic

.. list-table:: Power-down release to the line within 0.1% of 1.0 V, line starting at 0 V, 10 pF
   :header-rows: 1
   :widths: 18 12 8 20 20 22

   * - Crossing
     - Worst
     - Unit
     - Where
     - Limit
     - Status
   * - ss_1v98_cold
     - 1061.3
     - ns
     - ss_1v98_cold
     - at most 2000
     - met on the schematic
   * - ff_1v62_hot
     - 844.87
     - ns
     - ff_1v62_hot
     - at most 2000
     - met on the schematic
   * - ss_lowrc_cold
     - 933.85
     - ns
     - ss_lowrc_cold
     - at most 2000
     - met on the schematic
   * - ss_lowrc_hot
     - 896.22
     - ns
     - ss_lowrc_hot
     - at most 2000
     - met on the schematic
   * - ff_highrc_cold
     - 1000.2
     - ns
     - ff_highrc_cold
     - at most 2000
     - met on the schematic
   * - ff_highrc_hot
     - 959.92
     - ns
     - ff_highrc_hot
     - at most 2000
     - met on the schematic
   * - sf_hot
     - 1009.5
     - ns
     - sf_hot
     - at most 2000
     - met on the schematic
   * - fs_cold
     - 1006.5
     - ns
     - fs_cold
     - at most 2000
     - met on the schematic

Bench ramp_pd
-------------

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
     - 0.00064628
     - uA
     - ss_1v98_cold
     - at most 1
     - met on the schematic
   * - ff_1v62_hot
     - 0.042676
     - uA
     - ff_1v62_hot
     - at most 1
     - met on the schematic
   * - ss_lowrc_cold
     - 0.00050517
     - uA
     - ss_lowrc_cold
     - at most 1
     - met on the schematic
   * - ss_lowrc_hot
     - 0.0020665
     - uA
     - ss_lowrc_hot
     - at most 1
     - met on the schematic
   * - ff_highrc_cold
     - 0.00047471
     - uA
     - ff_highrc_cold
     - at most 1
     - met on the schematic
   * - ff_highrc_hot
     - 0.045395
     - uA
     - ff_highrc_hot
     - at most 1
     - met on the schematic
   * - sf_hot
     - 0.0026849
     - uA
     - sf_hot
     - at most 1
     - met on the schematic
   * - fs_cold
     - 0.00076479
     - uA
     - fs_cold
     - at most 1
     - met on the schematic

Replica operating point
-----------------------

The operating-point bench (ramp_oppoint) gives vrg, Mz overdrive, Rz, gm6 and k = Rz gm6, at both
ends of the input range (vramp).

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 12 10 10 10 10

   * - Crossing
     - vramp (V)
     - vrg (V)
     - Mz overdrive (V)
     - Rz (kohm)
     - gm6 (mS)
     - k = Rz gm6
   * - ss_1v98_cold
     - 0.8
     - 0.483
     - 0.15559
     - 1.4613
     - 1.3821
     - 2.0197
   * - ss_1v98_cold
     - 1.0
     - 0.483
     - 0.15379
     - 1.4811
     - 1.3835
     - 2.0491
   * - ff_1v62_hot
     - 0.8
     - 0.80263
     - 0.2289
     - 1.8961
     - 1.026
     - 1.9455
   * - ff_1v62_hot
     - 1.0
     - 0.80263
     - 0.2269
     - 1.9166
     - 1.0252
     - 1.9649
   * - ss_lowrc_cold
     - 0.8
     - 0.12591
     - 0.14945
     - 1.5305
     - 1.3841
     - 2.1184
   * - ss_lowrc_cold
     - 1.0
     - 0.12591
     - 0.14752
     - 1.5533
     - 1.3847
     - 2.1509
   * - ss_lowrc_hot
     - 0.8
     - 0.45575
     - 0.19955
     - 1.8365
     - 1.1092
     - 2.0371
   * - ss_lowrc_hot
     - 1.0
     - 0.45575
     - 0.19759
     - 1.8578
     - 1.1088
     - 2.0599
   * - ff_highrc_cold
     - 0.8
     - 0.82956
     - 0.18618
     - 1.5041
     - 1.2582
     - 1.8925
   * - ff_highrc_cold
     - 1.0
     - 0.82956
     - 0.18437
     - 1.5222
     - 1.2591
     - 1.9167
   * - ff_highrc_hot
     - 0.8
     - 1.1581
     - 0.23657
     - 1.8208
     - 1.0265
     - 1.8691
   * - ff_highrc_hot
     - 1.0
     - 1.1581
     - 0.23477
     - 1.838
     - 1.027
     - 1.8876
   * - sf_hot
     - 0.8
     - 0.36474
     - 0.18507
     - 1.8089
     - 1.127
     - 2.0386
   * - sf_hot
     - 1.0
     - 0.36474
     - 0.18309
     - 1.8312
     - 1.1267
     - 2.0632
   * - fs_cold
     - 0.8
     - 0.56958
     - 0.19662
     - 1.6026
     - 1.2197
     - 1.9547
   * - fs_cold
     - 1.0
     - 0.56958
     - 0.19469
     - 1.6224
     - 1.2194
     - 1.9785
