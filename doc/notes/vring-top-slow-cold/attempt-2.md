# vring_top_slow_cold, attempt 2

Commit 40a9372. The trim walk kept the last trim that ran slow in place of the nearer one, with the
DAC as it is. The ring bench at ss, -40 C, 1.71 V gave trim 5, the highest band at 1120.4 MHz and
vring 1.473 V at the top band, still over 1.45 V, so the walk was left as it is
(`../vring-top-slow-cold.md`).
