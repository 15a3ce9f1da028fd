Standby current in the bias mirror branch
=========================================

The first power-down bias turned the tails off by pulling VB to VDDH and the gate of the NMOS mirror to
VSS, and left the IBIAS diode running so that the pin voltage would not move. The standby rows were taken
with IBIAS at zero, while the wake-up figures keep IBIAS applied. With IBIAS applied and PD high the bias
drew 19.9 uA from VDDH at tt (operating point of the bias alone, schematic). 10 uA of it was the pin's own
current through the IBIAS diode. The other 9.9 uA flowed in the mirror branch, because M2 still copied the
IBIAS current into a drain that M7 held at VSS. As the mode is used, the converter drew about ten times the
1 uA standby budget.

An hv PMOS switch (M14, 2u/0.5u) now sits between the drain of M2 and the NMOS mirror, with its gate on the
VDDH-level power-down signal, so PD opens the mirror branch as well. With PD low it adds only a small drop
to the drain of M2, and the preamplifier rows keep their figures (Power-down and start-up, Bias). With
IBIAS applied and PD high the bias now
draws only the pin's current from VDDH, and the standby rows are taken that way, with the pin's own current
left out (Power-down and start-up, Power-down testbenches).
