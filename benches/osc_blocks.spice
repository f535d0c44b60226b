* Yamtick blocks around the drawn oscillator core, as schematics

.include ../ip/yt_bias.spice
.include ../ip/yt_dac.spice
.include ../ip/yt_counter.spice
.include ../ip/yt_buffer.spice
