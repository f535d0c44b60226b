# vring_top_slow_cold, attempt 3

Commit 25d7ae0. Attempt 2's walk with the coarse unit at 2.1 um and the plain cell at 245 um. The
ring bench gave 1.431 V at ss, -40 C, 1.71 V, but the highest band fell to 984.9 MHz at ff, 85 C,
1.71 V (991.2 MHz at ss, 1001.2 MHz at ff), too little margin on ring_high. With a trim step of
1.10 the top band's window at ss, -40 C, from 980 MHz to vring 1.45 V (1.109 to 1), leaves 0.8 % to
share between the two rows, so no sizing holds both for every landing of the trim. A finer trim or
a ring that needs 10 to 15 mV less vring at the top band would (`../vring-top-slow-cold.md`).
