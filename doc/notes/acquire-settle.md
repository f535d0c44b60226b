# Acquisition did not settle with a large LSB

Acquisition hands over to the integer check once four updates in a row have a summed error
below `SETTLE_LIMIT` (256, one sixth). In the Icarus search testbench with a band table 1.5
times fast (67.5 kHz LSB), the loop reached the target at 21.5 and 23.0 but stayed in Acquire
for the whole 200 us run. Near the target the summed error is zero or one sextant slip (256),
and each slip moves the fine code by 16 LSB, about 1.1 MHz at this LSB. The loop then sits in a
limit cycle, and we take this to be why four clean groups in a row never came. At 45 kHz each
slip moves the code by about 0.7 MHz and the runs settled.

Settling now accepts a summed error of at most one sextant (256) in each of the four groups, which
bounds the mean error near 1.7 MHz before the integer check and the hand-off. The tracking loop
removes the rest. After the change all nine start-up cases of the testbench lock, with lock flags
29.9 to 38.6 us after reset and a mean error of at most 8.5 kHz over the last 10 us
(`benches/logic_search.sh`).
