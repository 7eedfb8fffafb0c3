.. ------------------------------------------------------------------------
.. crossed_corners.rst   block benches at crossed corners
.. ------------------------------------------------------------------------

==============================
GUSTIQ block benches, crossed
==============================

1 Corners
=========

The locked corners pair slow devices with high resistors and capacitors and
fast devices with low ones. The specification's ranges (1.62 to 1.98 V,
-30 to 85 C) and the kit's corners also allow the pairings below, which
each block's shortest bench was run at once, outside CI, with
``make crossed`` (``studies/crossed.toml``, no mismatch).

.. list-table:: Crossed corners
   :header-rows: 1

   * - name
     - devices
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - -30 C
     - low
   * - ff_hot_low_vdd
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_cold
     - ff
     - 1.98 V
     - -30 C
     - low
   * - tt_high_rc
     - tt
     - 1.8 V
     - 27 C
     - high
   * - tt_low_rc
     - tt
     - 1.8 V
     - 27 C
     - low

The dac bench holds the DAC outputs at a plateau and the detector bench
injects the quads' common mode, both picked from supply and temperature
for the locked corners. At a crossed corner they take the figures of a
locked corner of the same supply, or of tt, so those two inputs are
approximations there.

2 Results
=========

The table gives the figures of the run of revision dff65aa (``make
crossed``), with the mixer core extracted and every other block on the
schematic.

.. list-table:: Shortest bench of each block at the crossed corners
   :header-rows: 1

   * - corner
     - dac DNL (LSB)
     - dac monotonic
     - detector correct
     - detector margin (mV)
     - rfamp gain (dB)
     - tank (GHz)
     - tx sideband (dBm)
     - tx image (dB)
     - tx carrier (dB)
   * - ss_cold_low_rc
     - 0.071
     - 1
     - 2
     - 40.1
     - 32.9
     - 2.12
     - -15.74
     - 75.3
     - 66.7
   * - ff_hot_low_vdd
     - 0.023
     - 1
     - 2
     - 6.6
     - 26.6
     - 2.12
     - -16.84
     - 74.9
     - 64.3
   * - ff_cold
     - 0.031
     - 1
     - 2
     - 29.7
     - 31.3
     - 2.12
     - -15.76
     - 65.7
     - 63.2
   * - tt_high_rc
     - 0.019
     - 1
     - 2
     - 48.1
     - 33.0
     - 1.89
     - -17.76
     - 69.0
     - 63.4
   * - tt_low_rc
     - 0.019
     - 1
     - 2
     - 23.0
     - 31.5
     - 2.12
     - -16.01
     - 69.1
     - 65.1

No block stopped working and no figure missed its row's limit. The
closest are the rfamp's gain at ff_hot_low_vdd, 0.6 dB above the 26 dB
of the design target for the locked corners, where the fast devices at low
supply leave the pairs the least gate overdrive, and the tank, which moves
to 1.89 GHz with high capacitors, where the sideband is the lowest of
these runs. No case was added as a row.
