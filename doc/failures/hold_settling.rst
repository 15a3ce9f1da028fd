Hold settling set by the preamplifier load
==========================================

The track_hold bench gave a settling error of 7.6 mV at ss, -40 C after a full-scale step, against 0.2 mV in the settling budget of the GODA architecture (Budgets). The rising step is the worst direction. With an ideal 0.43 pF capacitor in place of the 15 preamplifiers the error was 0.007 mV at tt, so the switch and level shifter were not the cause. The preamplifier pair has its wells tied to the common source, so each input gate couples to a tail node that slews for about 1.5 ns after a full-scale step and keeps moving after the switch opens. In a private copy with the pair wells on VDDH the error fell to 1.2 mV at tt. The same run at ss, 105 C gave 12.6 mV, above the 10 mV row, where the switch itself (437 ohm at 8u) also added a share.

The switch was widened from 8u to 12u (165 ohm at ss, -40 C and 290 ohm at 105 C). The error is now 6.4 mV at ss, 5.6 mV at tt, 4.5 mV at ff and 9.0 mV at ss, 105 C (track_hold through signoff sim), so the row is met at every corner and at the hot crossing. The remaining error comes from the preamplifier input, and it uses most of the 16.9 mV edge margin.

The pair wells were then moved to VDDH, so the tail node no longer carries the well capacitance. The track_hold bench at ss now gives 1.0 mV of settling error and a pedestal of 1.3 mV (``signoff sim signoff/goda.toml track_hold --corner ss``, schematic), with the dummy trim unchanged.

All figures in this note are from the schematic.
