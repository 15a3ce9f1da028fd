Preamplifier gain, second attempt: a wider pair
===============================================

With the loads of the first attempt (32u/1u) and the 70 uA tail, the input pair was widened from 40u to
120u to raise gm/Id at the same current. The gain reached 4.3 at ss, 105 C, but the output time constant
grew to 480 ps against the 250 ps budget and the gate load on VH tripled, which breaks the hold node budget
of 0.6 pF to 0.75 pF (preamp testbench through ``signoff sim signoff/goda.toml preamp``, schematic). The
pair stayed at 40u. Only a larger tail current shortens the time constant at a fixed common mode, so a tail
near 100 uA with a pair near 80u was tried next.
