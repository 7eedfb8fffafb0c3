# Layout gate and ring contacts

## What failed

The first run of Magic's full rules on the drawn core reported 20 poly
contacts under 0.17 um wide with less than 0.05 um of poly round them
(licon.1, licon.8) and four p-tap contacts under 0.17 um (licon.1), in
`signoff run signoff/mixcore.toml --only drc,lvs`. The kit's KLayout deck
passed the same GDS.

## Cause

The gate bar of a two-finger unit ran from the outer edge of one finger to
the outer edge of the other. The contact above each 0.15 um finger is
0.17 um wide, so it overhung the end of the bar by 10 nm. The guard ring's
contacts were spaced from one end of each side, so the last one could come
within a few nm of the tap's edge.

## Fix

The gate bar now extends 0.08 um past the outer contacts, and the ring's
contacts are centred along each side with 0.17 um to its ends. Both rule
sets then pass with no violation.
