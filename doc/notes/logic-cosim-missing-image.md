# A missing Icarus image does not stop ngspice

## What failed

A plain ngspice run with a wrong path in sim_args finished with exit code 0. It printed only "Unable to open input file" and a warning about mismatched port counts, and every bridge output stayed at 0 V for the whole run.

## Cause

The d_cosim model reports the missing file as a warning and goes on with no ports behind it.

## Fix

Benches name the image as $ROOT/build/rtl/gustiq_cal_cosim.vvp on the single .model line. signoff replaces $ROOT with the project root, checks that the file exists, and links it into the run folder. A run of the deck by hand must replace $ROOT itself, and a bench should print a figure that needs det_en or cal_done to rise, so that a dead logic cannot pass.
