# Oscillator stage 1 stalled at disable

With stage 1's header gated by osc_en alone, a disable about 1 ns after a rising edge switched the header off mid-rise, and stage 1 stalled at 0.66 V, just above the buffer's threshold. The header is now gated by run_n, which stays on while osc is high, so the last pulse finishes at full length. A runt can still occur if osc_en falls in a window about 0.4 ns wide just before a rising edge. The logic drops osc_en on an osc rising edge, which never lands in that window.
