# Carrier settling after an all-low LO start

## What failed

The first agreement run at tt (extracted core, no mismatch) gave an error of
3.83 dB against the limit of 1.5 dB. The error was largest at the first
codes of the sweep and fell steadily along it, and a sweep run in the
opposite order moved the error to its new first codes.

## Cause

The LO sources of the top bench start with every LO input low, so the
operating point has all eight switches off and the quads' common sources
near ground. Once the LO switches, the common sources and the bias around
them take about 30 ns to settle, and the carrier is up to 1.5 times its
settled size meanwhile. The whole-circuit bench waits 400 ns before its
first decision and does not see this, but the model's block runs and the
agreement sweep measure within the first tens of nanoseconds.

## Fix

The model's RF deck and the agreement sweep start the LO 187.5 ps into its
period, where the positive switches of both quads are on, so the operating
point already has the common sources at their plateau. The top bench is
unchanged.

The table below gives the transistor carrier minus the model's at three I
codes of the tt sweep (Q code +16, the model taken from block runs with the
all-low start in each case, extracted core).

| sweep | I code -24 | I code 0 | I code +24 | worst over the mask |
|---|---|---|---|---|
| -24 to +24, all-low start | +3.83 dB | +0.10 dB | +0.24 dB | 3.83 dB at -24 |
| +24 to -24, all-low start | +0.16 dB | +0.02 dB | +3.24 dB | 3.24 dB at +24 |
| -24 to +24, shifted start | +0.16 dB | +0.08 dB | +0.36 dB | 1.01 dB at -6 |
