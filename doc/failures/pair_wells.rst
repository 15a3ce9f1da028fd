Preamplifier pair wells on the common source
============================================

The first preamplifier tied the wells of its input pair to the common source node, which saves body effect and headroom at VIN 1.0 V. The well capacitance then sits on the tail node, which slews for about 1.5 ns after a full-scale step and pulls charge from VH through the gate capacitance after the switch opens. The track_hold bench gave 6.4 mV of settling error at ss and 9.0 mV at ss, 105 C, most of the 16.9 mV edge margin.

The wells were moved to VDDH. Settling fell to 1.0 mV at ss (``signoff sim signoff/goda.toml track_hold --corner ss``) and the preamplifier time constant fell from 222 ps to 204 ps at ss. The cost is in matching. The slice sigma over 30 seeds rose from 2.4 mV to 3.9 mV at ss, -40 C and 4.0 mV at ss, 105 C (``signoff sim signoff/goda.toml slice_offset``, schematic), which still meets the 5 mV row but misses the 3.5 mV slice budget of the plan. The gain stayed within 0.1 of its old value. A larger pair would buy the matching back at the price of VH load, so the choice is left to the corner work together with the preamplifier gain.

All figures in this note are from the schematic.
