# mixcore carrier from unequal common-source wiring

## What failed

The first drawn core, extracted and run alone in the core testbench at tt
without mismatch, gave a carrier of only 38.3 dBc and an image of 54.4 dBc
(sideband -16.70 dBm). The schematic in the same testbench gives a carrier
and an image above 119 dBc, so the carrier came from the layout. The run was
`signoff sim signoff/mixcore.toml core --corner tt` on the extracted
netlist, with the transconductor sizes of that time (tails 150/0.5 in 8
fingers, diode 7.5/0.5).

## Cause

The buses below each row were stacked in net order, so the two nets of a
pair had different neighbours, different crossings by the drops and spines
of different length. The extracted common sources differed by 4.2 fF in the
I quad (csip 59.5 fF, csin 63.7 fF) and by 6.0 fF in the Q quad (csqp
63.5 fF, csqn 57.5 fF). A common source dips at every LO crossing, and the
charge that restores it is delivered to rfp after one crossing and to rfn
after the next. Equal capacitance on csp and csn cancels this at the LO
frequency, and any difference leaves a carrier in proportion.

## Fix

The two nets of each pair now lie side by side between vss shields in every
bus stack and among the met3 spines, and every bus on a spine runs to the
last spine. With the present sizes (tails 300/0.5 in 16 fingers, diode
15.12/0.5) the pairs extract at 76.1 and 76.2 fF (I) and 74.5 and 73.0 fF
(Q). The extracted core then gives a carrier of 60.2 to 62.5 dBc and an
image of 67.0 to 78.4 dBc over tt, ss_cold, ss_hot and ff_hot, without
mismatch, in `signoff run signoff/mixcore.toml`. The shields and the longer
buses add about 15 fF to each common source.
