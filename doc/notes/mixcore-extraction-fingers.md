# Extracted core slows the whole-circuit benches

## What failed

Once `signoff/gustiq.toml` took the drawn core's extraction in place of its
schematic, the `idd` bench at tt took 7.9 CPU-minutes against about 5 on
the schematic, and the whole-circuit run, which sets CI's length, would
have slowed by the same factor.

## How it was found

A 40 ns slice of the generated `idd` deck at tt (one thread, one-off runs
whose decks are not kept) took 33.6 CPU-seconds with the schematic core and
45.6 with Magic's extraction, 1.35 times as long. The extraction held 112
transistors where the schematic has 18 (and 14 shorted dummies), while its
capacitors add no node of their own with `parasitics = "c"`.

## Cause

Magic writes every gate finger as a transistor of its own. The first cut
had already merged matched fingers into multi-finger devices because the
cost of a step is the number of device evaluations (the note on the
whole-circuit run's time), and the extraction undid that.

## Fix

`layout/merge_fingers.py` merges the fingers that share model, length,
width, gate, bulk and the same two diffusion nets into one device with nf
fingers, sums their junction areas and perimeters with each finger's
orientation, drops the shorted dummies and keeps every other line.
`make extract` runs it on Magic's netlist, and `signoff/gustiq.toml` names
the result as the core's extraction, which sign-off matches against the
schematic. The same slice took 32.3 CPU-seconds. `signoff/mixcore.toml`
still simulates Magic's own netlist in the core bench.
