# Counter ripple window

The two Gray-coded low bits of `yt_counter` come from a synchronous TSPC Johnson pair, and the
three upper bits ripple from it. A sample taken while the upper bits are still settling after the
Gray transition that clocks them reads a wrong count. In a 10-reference-cycle transient at ss with
a 917 MHz ring clock, one sample came 351 ps after the clocking edge with the low bits at 00 and
stale upper bits, so two consecutive count differences read 19 and 27 instead of 23. At tt and ff
all ten differences were exact.

Driven from a kit inverter at 920 MHz, the window in which the low bits read 00 but the upper bits
are stale runs from 266 to 560 ps after the ring-clock edge at tt (1.63 sextants), from 354 to
737 ps at ss (2.12 sextants) and is 1.32 sextants wide at ff. Seen at the reference pin, including
the retiming flip-flops' aperture, it spans 0.8 to 2.9 sextants at tt and 1.2 to 3.9 sextants at
ss. The logic rejects a count sample whose sextant lies in a window of 3 sextants after the
clocking Gray transition (`RIPPLE_WINDOW`), which covers tt but is one sextant short of the ss
figure. The logic now counts the window from one sextant after the clocking edge
(`COUNT_EDGE` 1, `RIPPLE_WINDOW` 4), which covers the ss figure with margin (`count-edge-delay.md`).

With en high and the ring stopped, the dynamic nodes drift to mid-rail within about 2 us at ss
and the block draws 14 to 21 uA. The first logic raised count_en at the start of the Start state,
before ring_en, so the sequencer now raises both together.

These figures come from scratch decks of `yt_counter` driven through a kit inverter, which were not
kept.
