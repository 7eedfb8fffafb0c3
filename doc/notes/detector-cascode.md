# Detector change half the square-law figure

## What failed

With the square-law pair driving its load resistor directly, det fell by 2.7 % of the pair's drop at -49 dBm at tt. A transient of one device with the same 23 mV gate swing rectified 5.6 %.

## Cause

The pair has L = 0.15 um. Its output conductance, working into the load, feeds the drop back onto the drain: as det falls, the drain voltage falls and the current gives back about half of its rise.

## Fix

A cascode (20/0.15, gate 0.3 V above the pair gates) holds the pair's drains, and the dummy pair has the same cascode. The rectified change now matches the single-device figure.
