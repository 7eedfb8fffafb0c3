# rfamp pairs in triode at ff_hot once the tails got their resistors

## What failed

To keep the quads' common mode out of the detector, each rfamp pair's
sources reach its tail through a resistor, and the pair gates were raised
to give the tails room for its drop. With 150 ohm and the gate bias
resistor shortened from 96.41 to 60 um, the gain at 2 GHz fell to 22.6 dB
at ff_hot (30.8 dB at tt). With the tail master then set by a resistor
(below), the same gate bias gave 16.8 dB at ff_hot.

## How it was found

AC and operating-point runs of `studies/detector_rfamp.sp` (the rfamp in
the top level's output network, schematic, sign-off corner models through
`studies/study_header.sh`) at the four corners. At ff_hot the pair gates sat
at 1.65 V and the drains at 1.18 V, so the pairs ran 0.47 V of gate above
drain and left saturation.

## Cause

The pair gate bias and the load drop come from the same kind of current
into poly, so the gate-to-drain difference grows with the load drop, and
the load drop is largest at ff_hot. Raising the gates by the 0.15 V that
150 ohm needed at ss_hot pushed the pairs at ff_hot into triode. Even in
saturation the short pairs have a low output resistance at ff_hot
(0.8 mS at 0.44 V), which the gate bias decides.

## Fix

The tail resistor is 100 ohm (generic poly, 4 by 8.3 um) and the gate bias
resistor 125 um. With 110 um the gates sat 0.10 to 0.23 V above the drains
over the corners, every tail node kept at least 0.23 V, the gain at 2 GHz
was 27.6 dB at ff_hot, and the rfamp passed about a fifth of the 8 GHz
common mode that it passed before (0.66 to 1.09 from the tap to its
output). The step to 125 um gained 0.4 dB at ff_hot in that study for
tail nodes near 0.18 V at ss_hot, against a saturation voltage of 0.085 V.
