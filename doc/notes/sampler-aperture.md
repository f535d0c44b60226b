# Sampler aperture and the count check

The `cycles` bench compares each sampled state advance with the number of tap edges between two
sampling instants. The first version took the sampling instant as refn crossing half the supply
and reported one to four count errors in nine intervals at tt, although the ring ran steadily at
138 sextants per reference cycle. Every error sat next to a tap edge within about 100 ps of that
instant.

Two properties of the sampler cause this. Its transmission gate turns off over a window, from refn
starting to fall (its NMOS) to refp having risen (its PMOS), 134 ps at tt, because refp is made
from refn by one more inverter. And while the gate is on, the hold node follows the tap with a lag
of 60 to 100 ps, set by the gate's resistance and the hold capacitor. A tap edge near the instant
is therefore caught mid-swing, and the bit resolves either way, which the detector treats as a
quantisation step.

The bench now gives the tool the aperture of every sample (refn at 90 % falling to refp at 90 %
rising) and the hold nodes, from which the tool measures each sampler's tracking lag. A bit whose
tap has no edge in the aperture, as the hold node sees it, must equal the tap. Only a bit whose tap
edge is in flight may go either way, and an interval may then differ from the ring's count by one
sextant for each such end. A swapped pair of samplers still fails, because its bits disagree with
taps that are not moving, and a hold node that does not follow its own tap at all marks its
sampler as untracked, so every sample counts as wrong. The first version of the lag measurement
stopped with an error in that case, which the planted swap of two samplers turned into a crash
instead of a count error (`signoff run` of commit 6e15106); rerun on that fault's waveforms, the
tool now reports 9 count errors at tt, and 0 on the clean waveforms at tt, ss and ff.

A narrower aperture would make the detector's quantisation cleaner: driving refp and refn with
matched delays would remove most of the 57 ps skew between the two gates.
