* Ring frozen at one point of its cycle: every ring node and vring held by a source

* Each hold source has a zero-volt sense in series, and a transresistance of 1 ohm turns
* the noise current into that node into the voltage that .noise reports.
Xf vring vddb lo pn_ring ring_current={ring_current} dac_cap={dac_cap} dac_res={dac_res}
Vsense1 xf.xosc.n1 hold1 0
Vhold1 hold1 0 dc 0 ac 1
Hsense1 sense1 0 Vsense1 1
Vsense2 xf.xosc.n2 hold2 0
Vhold2 hold2 0 0
Hsense2 sense2 0 Vsense2 1
Vsense3 xf.xosc.n3 hold3 0
Vhold3 hold3 0 0
Hsense3 sense3 0 Vsense3 1
Vsense_ring vring hold_ring 0
Vhold_ring hold_ring 0 {vring_start}
Hsense_ring sense_ring 0 Vsense_ring 1

* lo is left without the mixer switch, which cannot reach a held node. At ff the kit's
* model gives that switch's thermal noise as nan, which would void the analysis.
