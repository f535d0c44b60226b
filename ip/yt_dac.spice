* yt_dac PMOS current DAC into the ring supply

.subckt yt_dac vdda vss vbp en coarse0 coarse1 coarse2 coarse3 coarse4 therm0 therm1 therm2
+ therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27
+ therm28 therm29 therm30 lsb0 lsb1 lsb2 lsb3 lsb4 vring

* enable header
* One wide header carries the whole DAC current and gates every cell with en, so a
* disabled DAC leaves vbp and the running bias alone. Its drop is about 1 mV at 170 uA.
Xenvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xenvn enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhead vdac enb vdda vdda sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=60 ad=87.0 as=89.9 pd=317.4 ps=337.98

* plain cell, 62.5 uA at tt
* Sets band 0 near 660 MHz at tt, so the lowest band stays under 800 MHz at ff and the top band, 31
* steps and the fine range higher, ends near 130 uA, inside 1.45 V of vring at ss.
* Coarse and plain cells use l=1 like the bias reference, where their ratio to the
* series l=9 fine cells holds within 3% over corners.
Xplain vring vbp vdac vdda sky130_fd_pr__pfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=105.8 ps=126.38

* coarse bank, 2.0 uA a step at tt
* A step of 0.38 of the fine range leaves about 61% overlap between adjacent bands.
* The coarse code moves only during the band search, so these cells keep the switch on
* top. Each switch is sized for about 2 mV drop at its own current.
Xcinvp0 cg0 coarse0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcinvn0 cg0 coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcsw0 cs0 cg0 vdac vdda sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.088 as=1.088 pd=8.08 ps=8.08
Xcsrc0 vring vbp cs0 vdda sky130_fd_pr__pfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98
Xcinvp1 cg1 coarse1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcinvn1 cg1 coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcsw1 cs1 cg1 vdac vdda sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.088 as=2.175 pd=4.33 ps=12.41
Xcsrc1 vring vbp cs1 vdda sky130_fd_pr__pfet_01v8 w=13.4 l=1 nf=2 ad=1.943 as=3.886 pd=7.28 ps=21.26
Xcinvp2 cg2 coarse2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcinvn2 cg2 coarse2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcsw2 cs2 cg2 vdac vdda sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.263 pd=8.66 ps=16.74
Xcsrc2 vring vbp cs2 vdda sky130_fd_pr__pfet_01v8 w=26.8 l=1 nf=4 ad=3.886 as=5.829 pd=14.56 ps=28.54
Xcinvp3 cg3 coarse3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcinvn3 cg3 coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcsw3 cs3 cg3 vdac vdda sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=8 ad=4.35 as=5.438 pd=17.32 ps=25.4
Xcsrc3 vring vbp cs3 vdda sky130_fd_pr__pfet_01v8 w=53.6 l=1 nf=8 ad=7.772 as=9.715 pd=29.12 ps=43.1
Xcinvp4 cg4 coarse4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcinvn4 cg4 coarse4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcsw4 cs4 cg4 vdac vdda sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=9.788 pd=34.64 ps=42.72
Xcsrc4 vring vbp cs4 vdda sky130_fd_pr__pfet_01v8 w=107.2 l=1 nf=16 ad=15.544 as=17.487 pd=58.24 ps=72.22

* dump hold amplifier
* Fine cells steer their current either into vring or into vdump, which this loop
* holds at vring, so a cell's drain stays put when it switches. Moving a unit's drain
* couples about 0.09 uV per mV into vbp against vdda through its channel charge. A
* dump at vss (0.9 V swing) kicks vbp by 40 uV, 9 LSB of DAC current for a
* microsecond, at every unit boundary, and a plain diff-pair follower misses vring by
* up to 45 mV at the code ends, still 1 to 2 LSB at ss.
* Two stages: the pair drives the gate of Xholdsink, which takes Xholdsrc's 4.3 uA plus
* the dumped fine current (0 to 5.3 uA). The pair and the sink are narrow and long so
* that holdtail stays below the sink's gate for vring up to 1.5 V. Xholdinm's drain
* goes to vdac, since a PMOS mirror's 1 V gate drop at ss would leave it in triode.
* The pair's 1 um x 4 um gate keeps its Cgs kick into vring small while vdump slews.
* It runs from vdac, so en turns it off with the cells.
Xholdref holdbn vbp vdac vdda sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xholdbn holdbn holdbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xholdtail holdtail holdbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=1.58 ps=4.16
Xholdinm vdac vdump holdtail vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xholdinp holdout vring holdtail vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xholdload holdout vbp vdac vdda sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xholdsink vdump holdout vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xholdsrc vdump vbp vdac vdda sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* Miller capacitor for the loop's margin. The 0.4 pF on vdump takes the dumped-current
* step of a unit boundary (about 0.1 uA) with a few mV of dip before the loop answers.
Xholdcc vdump holdout sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xholdcap vdump vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* thermometer units, 32 LSB each
* Each unit is two w=12 l=9 devices in series (216 um2, about 0.6% current sigma), so
* the units and the stacked binary cells share the same series-stack error. The stack
* always conducts from vdac and two PMOS switches at its drain steer it. They sit
* below a GOhm-class output, so their drop does not matter and they stay minimum size
* for the least charge into vring and vdump.
* Two skewed inverters in a chain drive the switches: the first (tg) the vring switch,
* the second (tdg, lvt NMOS for a low trip point) the dump switch. Both fall fast and
* the first rises slowest, so on a rising control the vring switch is on before the dump
* switch turns off. On a falling control the drives cross near 0.7 V, at the switches'
* threshold. The switches sit in a well tied to the cell's drain, which lowers their
* threshold by the body effect and widens that overlap. Driving the dump switch from
* the control line itself would leave both off for about 100 ps on every rising edge.
Xtsrca0 tm0 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb0 td0 vbp tm0 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp0 tg0 therm0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn0 tg0 therm0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp0 tdg0 tg0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn0 tdg0 tg0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon0 vring tg0 td0 td0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff0 vdump tdg0 td0 td0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca1 tm1 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb1 td1 vbp tm1 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp1 tg1 therm1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn1 tg1 therm1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp1 tdg1 tg1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn1 tdg1 tg1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon1 vring tg1 td1 td1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff1 vdump tdg1 td1 td1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca2 tm2 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb2 td2 vbp tm2 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp2 tg2 therm2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn2 tg2 therm2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp2 tdg2 tg2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn2 tdg2 tg2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon2 vring tg2 td2 td2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff2 vdump tdg2 td2 td2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca3 tm3 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb3 td3 vbp tm3 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp3 tg3 therm3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn3 tg3 therm3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp3 tdg3 tg3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn3 tdg3 tg3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon3 vring tg3 td3 td3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff3 vdump tdg3 td3 td3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca4 tm4 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb4 td4 vbp tm4 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp4 tg4 therm4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn4 tg4 therm4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp4 tdg4 tg4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn4 tdg4 tg4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon4 vring tg4 td4 td4 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff4 vdump tdg4 td4 td4 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca5 tm5 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb5 td5 vbp tm5 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp5 tg5 therm5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn5 tg5 therm5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp5 tdg5 tg5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn5 tdg5 tg5 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon5 vring tg5 td5 td5 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff5 vdump tdg5 td5 td5 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca6 tm6 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb6 td6 vbp tm6 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp6 tg6 therm6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn6 tg6 therm6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp6 tdg6 tg6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn6 tdg6 tg6 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon6 vring tg6 td6 td6 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff6 vdump tdg6 td6 td6 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca7 tm7 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb7 td7 vbp tm7 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp7 tg7 therm7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn7 tg7 therm7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp7 tdg7 tg7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn7 tdg7 tg7 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon7 vring tg7 td7 td7 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff7 vdump tdg7 td7 td7 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca8 tm8 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb8 td8 vbp tm8 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp8 tg8 therm8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn8 tg8 therm8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp8 tdg8 tg8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn8 tdg8 tg8 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon8 vring tg8 td8 td8 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff8 vdump tdg8 td8 td8 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca9 tm9 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb9 td9 vbp tm9 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp9 tg9 therm9 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn9 tg9 therm9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp9 tdg9 tg9 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn9 tdg9 tg9 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon9 vring tg9 td9 td9 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff9 vdump tdg9 td9 td9 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca10 tm10 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb10 td10 vbp tm10 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp10 tg10 therm10 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn10 tg10 therm10 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp10 tdg10 tg10 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn10 tdg10 tg10 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon10 vring tg10 td10 td10 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff10 vdump tdg10 td10 td10 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca11 tm11 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb11 td11 vbp tm11 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp11 tg11 therm11 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn11 tg11 therm11 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp11 tdg11 tg11 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn11 tdg11 tg11 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon11 vring tg11 td11 td11 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff11 vdump tdg11 td11 td11 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca12 tm12 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb12 td12 vbp tm12 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp12 tg12 therm12 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn12 tg12 therm12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp12 tdg12 tg12 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn12 tdg12 tg12 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon12 vring tg12 td12 td12 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff12 vdump tdg12 td12 td12 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca13 tm13 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb13 td13 vbp tm13 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp13 tg13 therm13 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn13 tg13 therm13 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp13 tdg13 tg13 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn13 tdg13 tg13 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon13 vring tg13 td13 td13 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff13 vdump tdg13 td13 td13 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca14 tm14 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb14 td14 vbp tm14 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp14 tg14 therm14 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn14 tg14 therm14 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp14 tdg14 tg14 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn14 tdg14 tg14 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon14 vring tg14 td14 td14 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff14 vdump tdg14 td14 td14 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca15 tm15 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb15 td15 vbp tm15 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp15 tg15 therm15 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn15 tg15 therm15 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp15 tdg15 tg15 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn15 tdg15 tg15 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon15 vring tg15 td15 td15 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff15 vdump tdg15 td15 td15 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca16 tm16 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb16 td16 vbp tm16 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp16 tg16 therm16 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn16 tg16 therm16 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp16 tdg16 tg16 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn16 tdg16 tg16 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon16 vring tg16 td16 td16 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff16 vdump tdg16 td16 td16 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca17 tm17 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb17 td17 vbp tm17 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp17 tg17 therm17 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn17 tg17 therm17 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp17 tdg17 tg17 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn17 tdg17 tg17 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon17 vring tg17 td17 td17 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff17 vdump tdg17 td17 td17 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca18 tm18 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb18 td18 vbp tm18 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp18 tg18 therm18 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn18 tg18 therm18 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp18 tdg18 tg18 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn18 tdg18 tg18 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon18 vring tg18 td18 td18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff18 vdump tdg18 td18 td18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca19 tm19 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb19 td19 vbp tm19 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp19 tg19 therm19 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn19 tg19 therm19 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp19 tdg19 tg19 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn19 tdg19 tg19 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon19 vring tg19 td19 td19 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff19 vdump tdg19 td19 td19 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca20 tm20 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb20 td20 vbp tm20 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp20 tg20 therm20 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn20 tg20 therm20 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp20 tdg20 tg20 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn20 tdg20 tg20 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon20 vring tg20 td20 td20 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff20 vdump tdg20 td20 td20 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca21 tm21 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb21 td21 vbp tm21 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp21 tg21 therm21 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn21 tg21 therm21 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp21 tdg21 tg21 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn21 tdg21 tg21 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon21 vring tg21 td21 td21 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff21 vdump tdg21 td21 td21 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca22 tm22 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb22 td22 vbp tm22 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp22 tg22 therm22 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn22 tg22 therm22 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp22 tdg22 tg22 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn22 tdg22 tg22 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon22 vring tg22 td22 td22 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff22 vdump tdg22 td22 td22 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca23 tm23 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb23 td23 vbp tm23 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp23 tg23 therm23 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn23 tg23 therm23 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp23 tdg23 tg23 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn23 tdg23 tg23 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon23 vring tg23 td23 td23 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff23 vdump tdg23 td23 td23 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca24 tm24 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb24 td24 vbp tm24 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp24 tg24 therm24 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn24 tg24 therm24 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp24 tdg24 tg24 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn24 tdg24 tg24 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon24 vring tg24 td24 td24 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff24 vdump tdg24 td24 td24 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca25 tm25 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb25 td25 vbp tm25 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp25 tg25 therm25 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn25 tg25 therm25 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp25 tdg25 tg25 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn25 tdg25 tg25 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon25 vring tg25 td25 td25 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff25 vdump tdg25 td25 td25 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca26 tm26 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb26 td26 vbp tm26 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp26 tg26 therm26 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn26 tg26 therm26 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp26 tdg26 tg26 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn26 tdg26 tg26 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon26 vring tg26 td26 td26 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff26 vdump tdg26 td26 td26 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca27 tm27 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb27 td27 vbp tm27 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp27 tg27 therm27 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn27 tg27 therm27 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp27 tdg27 tg27 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn27 tdg27 tg27 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon27 vring tg27 td27 td27 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff27 vdump tdg27 td27 td27 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca28 tm28 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb28 td28 vbp tm28 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp28 tg28 therm28 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn28 tg28 therm28 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp28 tdg28 tg28 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn28 tdg28 tg28 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon28 vring tg28 td28 td28 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff28 vdump tdg28 td28 td28 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca29 tm29 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb29 td29 vbp tm29 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp29 tg29 therm29 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn29 tg29 therm29 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp29 tdg29 tg29 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn29 tdg29 tg29 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon29 vring tg29 td29 td29 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff29 vdump tdg29 td29 td29 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsrca30 tm30 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb30 td30 vbp tm30 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp30 tg30 therm30 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn30 tg30 therm30 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdinvp30 tdg30 tg30 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtdinvn30 tdg30 tg30 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtswon30 vring tg30 td30 td30 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtswoff30 vdump tdg30 td30 td30 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* binary LSB cells, 1 LSB = 5.2 nA at tt
* Series stacks of w=4 fingers at l of 12 to 19.5 reach 1/32 of a unit inside one model
* bin, which keeps the binary sum within a fraction of an LSB of a unit at every corner.
* They steer like the units.
Xlsrc4_0 lm4_1 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=8 l=12 nf=2 ad=1.16 as=2.32 pd=4.58 ps=13.16
Xlsrc4_1 ld4 vbp lm4_1 vdda sky130_fd_pr__pfet_01v8 w=8 l=12 nf=2 ad=1.16 as=2.32 pd=4.58 ps=13.16
Xlinvp4 lg4 lsb4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlinvn4 lg4 lsb4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xldinvp4 ldg4 lg4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xldinvn4 ldg4 lg4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlswon4 vring lg4 ld4 ld4 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlswoff4 vdump ldg4 ld4 ld4 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlsrc3_0 lm3_1 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=4 l=12.05 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc3_1 ld3 vbp lm3_1 vdda sky130_fd_pr__pfet_01v8 w=4 l=12.05 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlinvp3 lg3 lsb3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlinvn3 lg3 lsb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xldinvp3 ldg3 lg3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xldinvn3 ldg3 lg3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlswon3 vring lg3 ld3 ld3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlswoff3 vdump ldg3 ld3 ld3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlsrc2_0 lm2_1 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=4 l=16.55 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc2_1 lm2_2 vbp lm2_1 vdda sky130_fd_pr__pfet_01v8 w=4 l=16.55 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc2_2 ld2 vbp lm2_2 vdda sky130_fd_pr__pfet_01v8 w=4 l=16.55 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlinvp2 lg2 lsb2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlinvn2 lg2 lsb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xldinvp2 ldg2 lg2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xldinvn2 ldg2 lg2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlswon2 vring lg2 ld2 ld2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlswoff2 vdump ldg2 ld2 ld2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlsrc1_0 lm1_1 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=4 l=17.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc1_1 lm1_2 vbp lm1_1 vdda sky130_fd_pr__pfet_01v8 w=4 l=17.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc1_2 lm1_3 vbp lm1_2 vdda sky130_fd_pr__pfet_01v8 w=4 l=17.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc1_3 lm1_4 vbp lm1_3 vdda sky130_fd_pr__pfet_01v8 w=4 l=17.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc1_4 lm1_5 vbp lm1_4 vdda sky130_fd_pr__pfet_01v8 w=4 l=17.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc1_5 ld1 vbp lm1_5 vdda sky130_fd_pr__pfet_01v8 w=4 l=17.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlinvp1 lg1 lsb1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlinvn1 lg1 lsb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xldinvp1 ldg1 lg1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xldinvn1 ldg1 lg1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlswon1 vring lg1 ld1 ld1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlswoff1 vdump ldg1 ld1 ld1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlsrc0_0 lm0_1 vbp vdac vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_1 lm0_2 vbp lm0_1 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_2 lm0_3 vbp lm0_2 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_3 lm0_4 vbp lm0_3 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_4 lm0_5 vbp lm0_4 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_5 lm0_6 vbp lm0_5 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_6 lm0_7 vbp lm0_6 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_7 lm0_8 vbp lm0_7 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_8 lm0_9 vbp lm0_8 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_9 lm0_10 vbp lm0_9 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_10 ld0 vbp lm0_10 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlinvp0 lg0 lsb0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlinvn0 lg0 lsb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xldinvp0 ldg0 lg0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xldinvn0 ldg0 lg0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlswon0 vring lg0 ld0 ld0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlswoff0 vdump ldg0 ld0 ld0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
Cwvdac vdac vss 10f
Cwenb enb vss 3f
Cwvbp vbp vss 20f
Cwvring vring vss 20f
Cwvdump vdump vss 20f
Cwholdtail holdtail vss 2f
Cwholdout holdout vss 2f

.ends yt_dac
