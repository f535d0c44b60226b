# Integer check accepted N + 1

The first rule for the integer check accepted a count difference of floor(N) or floor(N) + 1
between consecutive reference samples. In a scratch Icarus loop with a behavioural ring at
45 kHz per LSB, acquisition started 40 MHz above the target at ratios 23.0 and 24.0 handed off to
tracking in 1.6 to 3.1 us in six runs out of six, locked one reference frequency high.

The cause is that the sextant advance already fixes the fraction, so the count difference carries
exactly one extra cycle only when the ring phase crosses the counter's clocking edge in that
reference cycle. The check now requires floor(N), plus the wrap of the sextant difference, plus the
crossing of the counting edge (`COUNT_EDGE`), and drops samples within one sextant of that edge
(`EDGE_GUARD`). With that rule all 18 runs started 40 MHz off stayed in acquisition, and the 99
closed-loop cases at 21.5, 23.0 and 24.0 handed off and locked. `COUNT_EDGE` must match where the
counter steps relative to the sampled sextant, which the counter bench does not measure yet.

A check that has not confirmed the count within `CHECK_CYCLES` (512 cycles) now restarts the band
search, because the fine detector alone cannot leave a wrong integer. That search now starts at the
present band (`every-mode-ends.md`).
