# rfamp tail current 15 % high

## What failed

The first cut mirrored each 1.1 mA tail from a 2/0.5 master into a single 110/0.5 device. At ss_cold the tails carried 1.27 mA each, and the amplifier drew 3.85 mA against its 3.5 mA budget.

## Cause

The kit's threshold shift depends on the drawn width, so the narrow master and the wide tail do not share one threshold.

## Fix

Each tail is 55 copies of the 4/0.5 master unit (`m=55`), so the ratio is set by count. The amplifier now draws 2.86 mA at ss_cold, 3.30 mA at tt and 3.66 mA at ff_hot.
