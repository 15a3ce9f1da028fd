Overshoot of the VB start-up pull-down
======================================

The first bias with power-down kept the 10 uA diode of the VB line and added a start-up pull-down. A sense
PMOS with its gate on VB was compared with a mirror of the IBIAS diode set to 92 % of the sense current at
the final VB, and the excess was mirrored 40 times (up to 180 uA) onto VB, so that the pull-down would fade
out as the tails reached about 90 % of their current. The separate VB diode took its current from an NMOS
mirror, so the IBIAS node was never tied to the VB line and could take its own voltage at once after an
IBIAS step.

At tt the pull-down pulled VB 65 mV below its final value. The gate of the 40u output device loaded the
comparison node, which discharged only with the small difference current once VB had passed the threshold,
so the pull-down ran on for about 10 ns at 20 mV a nanosecond. The preamplifier common mode reached 136 % of
its final value and the 10 uA diode took 0.5 us to bring it back, so the recovery to 1 % took 0.62 us after the
IBIAS step and 0.58 us after a power-down (``signoff sim signoff/goda.toml recovery --corner tt``, schematic
bias, extracted slices).

The pull-down was dropped. The VB diode now carries 40 uA, four times the IBIAS current, and each tail is
1.75 times it, so the tail current is unchanged. VB slews four times faster and settles with a quarter of
the time constant, without any loop. The recovery in the same testbench fell to 0.33 us at tt, for 50 uA more
from VDDH (0.16 mW at tt).
