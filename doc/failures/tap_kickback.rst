Systematic slice offset from kickback on the tap
================================================

The first slice_offset run at tt without mismatch gave an offset of +3.5 mV with the mid tap driven through 750 ohm, and -0.3 mV with the tap driven stiffly. The fall of LATB kicks the preamplifier outputs, and the hv pair couples the kick back through its gate-drain capacitance to both inputs. VH sits on the hold capacitor and barely moves, while the tap has no capacitance of its own, so the kick appears as a differential input at the moment of decision. The slice was not changed, because the spread over mismatch samples is unaffected and the offset row judges only the sigma. The shift is common to every slice at a given tap impedance, and it must be counted in the edge error budget unless the ladder decouples its taps (0.3 pF on the mid tap brought the shift to +0.3 mV in the same bench). The end taps seen through about 200 ohm decided correctly at 2 mV in slice_decision.

The ladder now decouples every tap with a 150 fF cap_cmim, which the mid-tap test above showed to remove most of the shift.

All figures in this note are from the schematic.
