Hold pedestal with half-width dummies
=====================================

With the switch at 8u and both dummies at exactly half its width (4u), the track_hold bench gave a positive pedestal of 4.9 mV at VIN 0.1 V and 1.9 mV at 1.0 V at tt. The 50 ohm source takes more than half of the channel charge when the switch opens, so a half-width dummy on the VH side draws more charge from VH than the switch leaves there. The VH side dummy was trimmed and the VIN side dummy kept at half width. After the switch was widened to 12u, a 5.3u dummy on the VH side gives at most 0.96 mV at ss, 1.6 mV at tt and 1.9 mV at ff (track_hold through signoff sim). The pedestal at VIN 0.1 V moves by 11 mV to 14 mV for each micrometre of dummy width, so the trim must be repeated whenever the preamplifier input capacitance changes.

All figures in this note are from the schematic.
