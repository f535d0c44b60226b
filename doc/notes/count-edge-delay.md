# Integer check and the counter's own delay

The logic assumes that the count steps as the ring enters sextant `COUNT_EDGE` and rejects every
count within `EDGE_GUARD` sextants of it. The counter's Gray bits, seen at the reference pin, change
0.8 sextants after its clocking edge at tt and 1.2 at ss (`counter-ripple-window.md`), so samples
up to 1.2 sextants after the edge are accepted while the count has not stepped yet.

In the model at tt without noise, with the ss figures (count delay 1.2, ripple end 3.9 sextants),
4 of 12 runs from reset needed 62 to 89 us to lock because the integer check timed out and the
search ran again. With the tt figures (0.8 and 2.9) all 12 locked in 37 to 46 us, and with no
delay in 36 to 43 us. The logic bench (ss figures) shows the same at 21.5: from a parked phase in
sextants 2 to 4 or in the ripple window the check takes 100 to 156 us before lock, against 14.7 us
at 23.0 and 24.0. The logic should take the count delay into `COUNT_EDGE` or widen the guard on
the late side, so that the check passes at ss as quickly as at tt.

With the four-stage loop filter (logic merged at commit 0b5fdbd), the logic bench misses one case,
`write_step_and_back`. After the write from 23.0 to 23.25 at 150 us the loop acquires at band 11,
fine code 872, 0.7 MHz above the target, the integer check times out twice and the search runs
again (166 and 193 us) before lock at band 12 in 217 us. The write back to 23.0 then lies outside
band 12's middle range and searches legitimately. The case passes with the tt counter figures
(0.8 and 2.9 sextants) and with no count delay, and misses with the ss figures (1.2 and 3.9), so
it is the same late count edge. It stays in the bench as a listed miss.

The logic now takes the count delay into `COUNT_EDGE`, which is 1, with `EDGE_GUARD` at 1 and
`RIPPLE_WINDOW` at 4. A pair is used only from samples in sextants 2 to 5 after the clocking edge,
and a count whose low bits read 00 only from sextant 5. The worst measured figures are those at ss
seen at the reference pin, 1.2 sextants for the Gray bits and 3.9 for the upper bits. A sample can
read one sextant off within half the 134 ps aperture (0.37 sextant at 920 MHz), so the used
samples lie at least 1.63 and 4.63 sextants after the edge, 0.43 and 0.73 sextant beyond the ss
figures. On the early side a sample read in sextant 5 lies at most 0.37 sextant past the edge, 0.43
sextant ahead of the tt count delay of 0.8. The logic bench then passes every case, with
`write_step_and_back` among them, at the ss counter figures (`signoff sim` of the logic bench: 61
cases, no failure, reset_unknowns 0, with the tracking loop of `model-lock-window.md`).

The counter bench later put the count's step inside sampled sextant 2 at every corner, a sextant
later than these scratch figures, and with it the values above failed up to 21 of the logic bench's
61 cases. The logic now holds `COUNT_EDGE` at 2 and `RIPPLE_WINDOW` at 3 (`counter-ripple-window.md`).
