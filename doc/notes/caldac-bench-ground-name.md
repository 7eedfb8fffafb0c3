# Dac bench ammeter shorted by the node name gnd

## What failed

The first dac bench stopped with "instance vgnd is a shorted VSRC". The zero-volt source that reads the DAC's ground current ran from a node named gnd to node 0.

## Cause

ngspice takes gnd as another name for node 0, so the source had both terminals on ground.

## Fix

The DAC's ground node is named dacvss.
