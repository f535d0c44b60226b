# Phase nudge of three sixths at a half-integer ratio

A probe or integer check that gets no usable count pair in 32 cycles nudges the ring phase, so
that it leaves the counter's ripple window and the edge guard. The first nudge raised the fine
code by 64 LSB until the sampled sextant had moved by three. In the Icarus search testbench
(`benches/logic_search.sh`, behavioural ring table of 780 MHz plus 15 MHz a band, 45 kHz LSB)
the band 0 probe runs at exactly 19.5 times the reference, so the samples alternate between two
sextants three apart. A count pair is usable only when both sextants lie 1 to 4 sextants after
the counter edge, which at a half-integer ratio leaves one pair of six. A move of three sextants
maps each pair onto itself, so the nudge changed nothing, and the probe needed 4 to 5 nudges
(46 in 26 cases) before a random overshoot landed it on the usable pair.

The nudge now raises the fine code by 16 LSB until the first usable pair comes, or for 64 cycles
when the samples give none. The smaller offset keeps the overshoot after the usable pair below
one sextant, because the samples reach the logic about three cycles after the code changes.
With this rule the same testbench needs one nudge for each stuck probe (22 in 28 cases) and
every case passes. Pairs taken while the code is nudged, and for three cycles after, are left out
of the probe's sum.

A probe now keeps its nudge to its end, because just under 68/3 or an integer ratio the phase
slid back after the first usable pair (`probe-third-ratio.md`). The integer check keeps the rule
above.
