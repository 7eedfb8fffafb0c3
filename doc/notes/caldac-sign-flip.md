# Caldac sign bit moves the carrier by itself

## What failed

With the magnitude at zero and every bit dumped to vdd, I code -0 gave a
different carrier from +0. The sign study (`make study-sign`, fixed codes,
baseband idle at its common mode, LO switching) on the schematic at tt
measured a change of 1.99 LSB on each axis with the first-cut caldac, and
a carrier of 308 uV at code zero without mismatch. The target is 0.25 LSB.
That run had the transconductor tails already at 1.2 mA (eight fingers,
before they were widened), so it differs from the 2.4 LSB of the first
cut's own circuit.

## Cause

The bits were steered onto one summing node, and a pair of sign switches
connected that node to outl or to outr. The summing node, the bit switches
and the cascode drains behind them hung on the selected common source
only. Each LO crossing dips the common source by about 0.5 V, so the
unequal capacitance draws unequal charge on the two sides at twice the LO,
which the quad turns into a carrier that follows the sign.

## Fix

The sign switches and the summing node are gone. Each bit has its own
switch to outl and its own switch to outr, driven by NOR gates as
b and not sgn, and b and sgn. At magnitude zero all ten switches are off
whatever the sign, so both outputs see the same five off switches. The
dump switch and the cascode of each bit are unchanged. Because the current
now passes one switch instead of two, the cascodes also gain headroom.

The same study, on the schematic with the final transconductor and
without the estimated wire loads that the first run had, gives:

| corner | I change | Q change | carrier of one LSB |
|---|---|---|---|
| tt | 0.007 LSB | 0.007 LSB | 223.9 uV |
| ss_cold | 0.006 LSB | 0.006 LSB | 210.9 uV |

The caldac's output capacitance at full code (the dac bench's `cout_ff`,
4 GHz) rose from 3 to 11 fF across corners to 12 to 13 fF at every corner,
since each output now carries the switches and drains of its five bits.
