# Select switch charge on the hold capacitors

## What failed

During auto-zero the pre-amplifier's second gate moves from hold B to hold A. With transmission gates of low-threshold devices (PMOS 0.84/0.35) the end of auto-zero moved hold A by -1.8 mV and hold B by +1.8 mV at ff_hot, against 2.4 mV of held difference. After power-up at ss_cold, the same gate node moved hold A by 18 mV when it was first connected to it.

## Cause

The charge of the switch that opens off hold A splits between hold A and the small gate node, and the gate node's share then ends on hold B when the other switch closes. The gate node also kept the previous level of hold B, so connecting it to hold A at the start of auto-zero shared that level with hold A.

## Fix

The select switches are minimum devices whose PMOS wells sit on the hold side, and each input carries a shorted copy of the other input's switch. The gate node now follows hold A from the end of each decision through auto-zero, while hold A is still being sampled, and changes over only once, at the end of auto-zero. A small latch keeps this compare window from az falling to latch falling, and it is cleared while `ib` is off so that the first decision after det_en rises starts with the window shut.
