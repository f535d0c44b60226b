# Search testbench and the counter edge

The Icarus testbench `benches/tb/yt_search_tb.sv` closes `yt_logic` around a behavioural ring
table (`benches/tb/yt_ring_table.sv`). Run on main after the logic took `COUNT_EDGE` = 2 and
`RIPPLE_WINDOW` = 3 (commit e0be3e5), it printed `search_failures = 5` of 28 cases. The three cold
starts at 21.5 never locked (35 to 40 probes), and the RATIO step
from 23.0 to 23.25 searched again with 24 probes instead of going to Acquire. At commit d3c1d7a,
the one before, all 28 passed.

The cause was in the testbench, not the logic. Its counter still stepped at the cycle boundary
(count delay 0) with its upper bits stale for 2.9 sextants, the placement that the logic assumed
before the counter bench was run. The logic now expects the step in sampled sextant 2, so each
count that the testbench gave was read one cycle off, and the integer check failed wherever the
count and the sextant difference disagreed.

The ring table now steps its count `count_delay` sextants into the cycle and keeps the upper bits
stale until `ripple_end`, 2.5 and 4.0 by default (the counter bench's middle figures, as the
model bench uses), and the six start-phase cases take the late end, 2.9 and 4.5 (as the logic
bench uses). All 28 cases pass, with the nine cold starts locking 27.7 to 33.8 us after reset. The
testbench ran outside CI, so the logic bench now runs it and prints `search_cases` and
`search_failures`, judged by the project's own row `logic_search` (`signoff sim ... logic`, 12 s).
