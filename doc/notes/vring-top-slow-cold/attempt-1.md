# vring_top_slow_cold, attempt 1

Commit 9bd9798. The DAC's coarse span was narrowed around band 15 (coarse unit 1.9 um in place of
6.7 um, plain cell 270 um in place of 200 um) with the trim walk unchanged. The ring bench at ss,
-40 C, 1.71 V (`signoff sim signoff/yamtick.toml ring --corner ss --at temp=-40 --at vdd=1.71`)
gave 1.446 V at the top band with trim 5, and every other ring row held at tt, ss, ff and both
crossings (highest band 1025.4 to 1050.5 MHz). It passes only while the walk lands band 15 within
1.0 % above the target's current, where the nearer-trim walk can land it up to 4.9 % above and the
bias's mismatch spreads the landing, so the DAC was not changed (`../vring-top-slow-cold.md`).
