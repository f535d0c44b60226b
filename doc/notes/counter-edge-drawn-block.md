# Counter edge on the drawn block

## Finding

`COUNT_EDGE` 2 and `RIPPLE_WINDOW` 3 came from the counter bench on the schematic
(`counter-ripple-window.md`), which put the count's step inside sampled sextant 2. Every bench now
simulates the drawn oscillator's extraction, whose wire and junction loads sit on the counter's tap
and on the samplers, and there the step lies two to three sextants later.

The counter timing run (`yt_counter_timing` in `benches/lib.sh`, deck `benches/counter_timing.spice`)
feeds the ring's own current into the oscillator, counter and buffer alone, with the counter enabled
after the operating point and ref at 4 1/15 ring periods, so that 64 ref edges walk the sampled
position through the counter's four-cycle pattern in steps of 0.4 sextant. The `cycles` tool places
each sample between the tap crossings around the middle of its aperture and finds the step to a
hundredth of a sextant (`count_step`) and the end of the stale upper-bit reads (`ripple_end`), both
after entry into sampled sextant 0. Run by hand at the current of band 15 at fine 512, on the corner
headers and netlists of the ring bench in the `.ci/run` of cc61546, with the code of commit b539a83,
which adds the run:

| Corner | Ring | count_step | ripple_end | Stale reads | Misfits | Aperture | Core minutes |
|---|---|---|---|---|---|---|---|
| tt | 934.3 MHz | 4.55 | 6.02 | 2 | 0 | 53.7 ps | 0.88 |
| ss | 960.0 MHz | 5.22 | 6.33 | 1 | 1 | 66.5 ps | under 1.5 (221 s wall beside the CI run) |
| ff | 942.5 MHz | 4.33 | 4.72 | 1 | 1 | 48.0 ps | under 1.5 (266 s wall beside the CI run) |

The model bench runs of commit c356758, which follows (`signoff sim signoff/yamtick.toml model
--corner tt`, and `--corner ss,ff`), make the same run at the ring's current for 920 MHz: step 4.61,
4.91 and 4.42 sextants and stale reads to 6.08, 6.90 and 4.77 at tt, ss and ff (ring at 920.2 MHz at
tt). The loop bench's own run on the tt netlists of the `.ci/run` of cc61546 (by hand with the code
of c356758, 919.9 MHz) gave 4.34: at one corner and frequency the placed step moves by about 0.3
sextant from run to run, with the ring's phase against the ref edges.

One ss sample and one ff sample read the count on the wrong side of the placed step, each within
0.1 sextant of it, where the aperture makes either reading possible. The counter bench of 18
minutes a corner (`benches/counter.sh`, whole IP and code search) stays as a make target outside
CI; this run costs under a core minute and a half a corner, so the model and loop benches make it
at every corner, at the target frequency, and the model takes its figures.

With the logic's `COUNT_EDGE` at 2 the check uses sextants 3, 4, 5 and 0 and takes the count to
step on entry into sextant 2. The step at 4.3 to 5.2 sextants then lies inside sextants that it
uses, so a sample taken between sextant 2 and the real step reads the count one short, and a pair
with one such sample fails the integer check (by analysis of `rtl/yt_count_check.sv`; the model was
not rerun with `COUNT_EDGE` 2 and these figures).

## Fix

`COUNT_EDGE` is 5 in `rtl/yt_logic.sv`. With `EDGE_GUARD` 1 the check drops sextants 4 and 5,
which hold the step at every corner: 0.33 sextant past the start of sextant 4 at ff, 0.78 before
the end of sextant 5 at ss. `RIPPLE_WINDOW` stays 3, so counts whose low bits read 00 are dropped
up to 8 sextants after entry into sextant 0, 0.84 sextant past the latest stale read (7.16, the
counter bench at ss).

The model takes the measured placement at its corner: its counter is clocked on entry into the
sextant before the step's, the Gray bits step after `count_step` less that edge and the upper bits
settle at `ripple_end` less that edge. The logic bench takes the latest of each (step 5.22 from the
first ss run, stale reads to 7.16 from the counter bench at ss, below), and the Icarus search testbench's ring table steps its count at 4.55 and keeps
the upper bits stale to 6.02 (tt), its late-counter cases at the ss figures; its stale window may
now run past the end of the ring cycle.

On the logic bench (`signoff sim signoff/yamtick.toml logic`, 85 cases) one case then fails:
`high_bottom_near_5504`, where band 15 at trim 2 of a generated table runs at 1264 MHz, 2.4
sextants short of the 5-bit count's wrap. Its walk reads that probe as slow with the step at 4.33
or 5.22 and as fast at 4.55 or 5.0, so the outcome turns on the ring's phase against the step, and
the search still ends in the failed-search flag, at trim 2 instead of 0. It is a listed miss in
`tests/cases/logic/cases.txt`; the ring bench's highest probe is 949 to 960 MHz. The search
testbench passes its 34 cases.

## The counter bench on the drawn block

`make counter` runs the counter bench (`benches/counter.sh`: the whole IP at the codes for 920 MHz
that its own search finds, the counter enabled after the operating point, 64 edges of the fast ref)
at tt, ss and ff outside CI. Its run on the working tree of commit 3cfd8f0 (`make
counter`, beside a `.ci/run`), beside the short run's figures from the model
bench of the `.ci/run` of 28e71b6:

| Corner | Counter bench: code, ring | count_step | ripple_end | In flight | Core minutes | Short run: count_step | ripple_end |
|---|---|---|---|---|---|---|---|
| tt | band 14 fine 547, 920.00 MHz | 4.36 | 6.10 | 27 of 64 | 11.4 | 4.61 | 6.08 |
| ss | band 17 fine 538, 919.98 MHz | 4.64 | 7.16 | 37 of 64 | 12.0 | 4.91 | 6.90 |
| ff | band 14 fine 382, 919.64 MHz | 4.40 | 4.40, no stale read | 25 of 64 | 14.1 | 4.42 | 4.77 |

Neither run had a count error or a misread count. The whole IP puts the step 0.0 to 0.3 sextant
earlier than the short run, about the spread of the short run itself between runs, and the stale
reads at ss 0.26 sextant later. Both lie inside the sextants that `COUNT_EDGE` 5 and its guard
drop, and the latest stale read 0.84 sextant before the end of the ripple window.
