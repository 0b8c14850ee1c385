# lpf2 design rules not yet built

lpf2 is not designed yet. These rules come from the second review of the plan, and the design must keep them when it is built.

- Each transconductor's degeneration gate is derived from that transconductor's own input common mode, not from a replica biased apart. In weak inversion the degeneration conductance relative to the pair moves as exp(-dVcm/(n UT)), so a few millivolts of common-mode error would move Gm1 against Gm4 and the DC gain with them.
- The linear bench is run with mismatch samples and with the input common mode offset from vcm by a stated tolerance, and dc_gain and fc must hold there too.
- The CMFB of node 1 must be able to cut that node's sinks well below one transconductor's current, so that Gm1 alone can lift node 1 from ground at power-up.
- The THD transient starts from vdd = 0 with both nodes discharged, and fails unless both nodes settle at vcm before the measured periods.
