# Ring transients that started far from their operating point

The first ring bench started each transient from the operating point of a stopped ring, with one
ring node held low. A stopped ring draws no current, so vring sat near 1.7 V at that point and the
DAC's fine cells were out of saturation. Each thermometer unit is two long devices in series, and
the node between them has about 1 pF and 3 uS, so it settles in about 300 ns. Over the 20 ns
measurement window the fine current was therefore 20 to 30 % low at bands 12 to 28, and the band
overlap at tt came out at 12.6 % (ring bench, tt, schematic, first run). A DC sweep of the same
DAC at band 20 with vring held at 1.46 V gave 5.24 uA of fine range, against 3.8 uA implied by the
transient.

Every ring transient now starts with vring at an estimate of its operating point for the band
(from the tt tuning curve), and the frequency is taken from 16 to 26 ns. With that change the
least overlap at tt was 24.0 %, at band 62, and 31 to 35 % in the bands that hold 840 to
980 MHz (ring bench, tt, schematic, second run, with the first DAC).
