# Caldac LSB high with the bias block

## What failed

The reference diode, sized for 3.6 uA a unit from an ideal 20 uA, gave an LSB of 3.83 uA at tt on the dac bench, 6 % high.

## Cause

The bias block's PMOS output sources 21.3 uA into the DAC's ib pin, which sits at 0.72 V. The master diode of the bias block sits at 1.15 V, so the output device has 0.43 V more source-drain voltage than the diode, and at l=1 its current rises with it.

## Fix

The reference diode width went from 4.38 to 4.63 um, which gives 3.603 uA at tt. The LSB now follows the bias block over corners and mismatch (3.41 uA at ss_cold to 3.77 uA at ff_hot, and a sigma of about 3.4 % over samples at tt). The DNL does not depend on it.
