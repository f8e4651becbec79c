Design notes
============

Each note gives a failure met while the first cut was built, its cause and its fix. Figures come
from ngspice runs on the schematic at tt unless a corner is named.

Pair bias against tail headroom
-------------------------------

The planned pair bias (gm/Id near 12, gm1 about 250 uS) needs about 0.1 V more VGS than the tail
can give at ss, -20 C and vref 0.8 V. The pair was made wide (60/1 a side) so that it runs in weak
inversion, which gives gm1 of 0.42 mS. To hold the UGB near 20 MHz, Cc went up to 3.2 pF (four
20 x 20 um MIM plates), and the DAC unit went up to I_tail/144 so that the trim step in mV stays
near 0.65 mV. Slew into Cc is then 12 V/us, below the planned 15 V/us, which costs about 5 ns of
the settling time.

Zero too close to the UGB
-------------------------

With Mz at 32/0.35 (k = 3.4) the open-loop bench gave 30 MHz of UGB and 93 deg of phase margin.
The left-half-plane zero sat at 23 MHz and lifted the loop gain around the crossing. Mz was widened
to 44/0.35, which sets k to 2.4 and gives 21.7 MHz and 85 deg (run: openloop, tt, vref 0.8 V).

Trim readings lost between operating points
-------------------------------------------

The first trim bench read each code's output after a new ``op``, but every ``op`` opens a new plot
in ngspice and the earlier vectors are no longer in scope. The bench failed with invalid
expressions. Each reading is now kept in a control variable.

Power-down current with the wrong sign
--------------------------------------

The first macro bench took the power-down current as the supply current minus the bench source,
with the sign of the ammeter reversed, and reported 20 uA. The bench source now has its own
ammeter, and its current is subtracted with the sign that the supply current has.
