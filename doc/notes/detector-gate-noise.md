# Bias resistor noise at the square-law gates

## What failed

The square-law pair first took its gate bias through 20 kohm resistors. A noise run put 213 to 544 nV/rtHz on det minus dum below 30 MHz at tt, about 1.5 mV rms in one sample. That is more than the noise of the carrier itself, and at ff_hot it is comparable to the held difference for 2 dB.

## Cause

Each resistor leaves the kT/C noise of its gate node (about 0.1 mV rms) spread up to 25 MHz, inside the detector's low-pass. The two gates add it in common mode, and the pair passes common mode to det with a gain near 19.

## Fix

The gates are tied to the bias by small switches only while neither sample is taken, and they float from the start of sample A to the end of sample B. The noise and the switch charge frozen on the gates are then the same in both samples and cancel in the held difference. The dummy gates are switched the same way and carry capacitors equal to the coupling capacitors.
