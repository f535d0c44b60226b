# Ring bench at ss and ff

In the `signoff run` of commit 6e15106 the ring bench finished only at tt.

At ss (1.71 V) the DAC current of bands 44 to 63 falls as the fine code rises, for example from
165.8 uA at fine 0 to 150.7 uA at fine 1023 in band 63. Those bands push vring above about 1.6 V,
where the steering switches and the dump amplifier have no headroom left, so the fine cells steer
less current into vring as more of them are switched on. ringfit refuses a band table in which the
current does not rise with the fine code, and the bench stops before it prints any figure. The
bands that hold 840 to 980 MHz (12 to 16 at ss) behave normally.

At ff the DC sweep of the fine code, which the bench runs with vring held at the target band's
operating point, needs gmin stepping at every code, and 265 codes took about 12 minutes in a
scratch run with the same deck while other benches shared the machine. KLU was about four times
faster than the sparse solver there, and a larger DC iteration limit did not help. The dump
amplifier's high-gain loop is the likely cause, and an operating point per code that starts from
the previous one, or a DAC-only sweep of the fine cells with vdump held by its own source, are the
next things to try.

Both cases are in the pending list under ring_low, ring_high and fine_step. The same fix as for the
band overlap (a coarse range that ends inside the DAC headroom at ss) removes the first.
