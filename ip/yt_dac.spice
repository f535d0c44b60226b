* yt_dac PMOS current DAC into the ring supply

.subckt yt_dac vdda vss vbp en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 therm0 therm1 therm2
+ therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27
+ therm28 therm29 therm30 lsb0 lsb1 lsb2 lsb3 lsb4 vring

* enable header
* One wide header carries the whole DAC current and gates every cell with en, so a
* disabled DAC leaves vbp and the running bias alone. Its drop is about 1 mV at 170 uA.
Xenvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xenvn enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhead vdac enb vdda vdda sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=60 ad=87.0 as=89.9 pd=317.4 ps=337.98

* plain cell, 50 uA at tt
* Coarse and plain cells use l=1 like the bias reference, where their ratio to the
* series l=9 fine cells holds within 3% over corners.
Xplain vring vbp vdac vdda sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=84.64 ps=105.22

* coarse bank, 3.36 uA a step at tt
Xcinvp0 cg0 coarse0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcinvn0 cg0 coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcsw0 cs0 cg0 vdac vdda sky130_fd_pr__pfet_01v8 w=6.25 l=0.15 ad=1.812 as=1.812 pd=13.08 ps=13.08
Xcsrc0 vring vbp cs0 vdda sky130_fd_pr__pfet_01v8 w=11.25 l=1 ad=3.262 as=3.262 pd=23.08 ps=23.08
Xcinvp1 cg1 coarse1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcinvn1 cg1 coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcsw1 cs1 cg1 vdac vdda sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=2 ad=1.812 as=3.625 pd=6.83 ps=19.91
Xcsrc1 vring vbp cs1 vdda sky130_fd_pr__pfet_01v8 w=22.5 l=1 nf=2 ad=3.262 as=6.525 pd=11.83 ps=34.91
Xcinvp2 cg2 coarse2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcinvn2 cg2 coarse2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcsw2 cs2 cg2 vdac vdda sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.438 pd=13.66 ps=26.74
Xcsrc2 vring vbp cs2 vdda sky130_fd_pr__pfet_01v8 w=45 l=1 nf=4 ad=6.525 as=9.787 pd=23.66 ps=46.74
Xcinvp3 cg3 coarse3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcinvn3 cg3 coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcsw3 cs3 cg3 vdac vdda sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=8 ad=7.25 as=9.062 pd=27.32 ps=40.4
Xcsrc3 vring vbp cs3 vdda sky130_fd_pr__pfet_01v8 w=90 l=1 nf=8 ad=13.05 as=16.312 pd=47.32 ps=70.4
Xcinvp4 cg4 coarse4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcinvn4 cg4 coarse4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcsw4 cs4 cg4 vdac vdda sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=16 ad=14.5 as=16.312 pd=54.64 ps=67.72
Xcsrc4 vring vbp cs4 vdda sky130_fd_pr__pfet_01v8 w=180 l=1 nf=16 ad=26.1 as=29.362 pd=94.64 ps=117.72
Xcinvp5 cg5 coarse5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcinvn5 cg5 coarse5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcsw5 cs5 cg5 vdac vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=32 ad=29.0 as=30.812 pd=109.28 ps=122.36
Xcsrc5 vring vbp cs5 vdda sky130_fd_pr__pfet_01v8 w=360 l=1 nf=32 ad=52.2 as=55.462 pd=189.28 ps=212.36

* thermometer units, 32 LSB each
* Every cell switch is sized for about 1 mV drop at its own current (2 mV in the coarse
* bank), since the drop degenerates the source and would otherwise skew the cell ratios.
* Each unit is two w=12 l=9 devices in series (216 um2, about 0.6% current sigma), so
* the units and the stacked binary cells share the same series-stack error.
Xtinvp0 tg0 therm0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn0 tg0 therm0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw0 ts0 tg0 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca0 tm0 vbp ts0 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb0 vring vbp tm0 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp1 tg1 therm1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn1 tg1 therm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw1 ts1 tg1 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca1 tm1 vbp ts1 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb1 vring vbp tm1 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp2 tg2 therm2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn2 tg2 therm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw2 ts2 tg2 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca2 tm2 vbp ts2 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb2 vring vbp tm2 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp3 tg3 therm3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn3 tg3 therm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw3 ts3 tg3 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca3 tm3 vbp ts3 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb3 vring vbp tm3 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp4 tg4 therm4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn4 tg4 therm4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw4 ts4 tg4 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca4 tm4 vbp ts4 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb4 vring vbp tm4 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp5 tg5 therm5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn5 tg5 therm5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw5 ts5 tg5 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca5 tm5 vbp ts5 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb5 vring vbp tm5 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp6 tg6 therm6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn6 tg6 therm6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw6 ts6 tg6 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca6 tm6 vbp ts6 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb6 vring vbp tm6 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp7 tg7 therm7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn7 tg7 therm7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw7 ts7 tg7 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca7 tm7 vbp ts7 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb7 vring vbp tm7 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp8 tg8 therm8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn8 tg8 therm8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw8 ts8 tg8 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca8 tm8 vbp ts8 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb8 vring vbp tm8 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp9 tg9 therm9 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn9 tg9 therm9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw9 ts9 tg9 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca9 tm9 vbp ts9 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb9 vring vbp tm9 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp10 tg10 therm10 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn10 tg10 therm10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw10 ts10 tg10 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca10 tm10 vbp ts10 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb10 vring vbp tm10 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp11 tg11 therm11 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn11 tg11 therm11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw11 ts11 tg11 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca11 tm11 vbp ts11 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb11 vring vbp tm11 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp12 tg12 therm12 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn12 tg12 therm12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw12 ts12 tg12 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca12 tm12 vbp ts12 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb12 vring vbp tm12 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp13 tg13 therm13 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn13 tg13 therm13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw13 ts13 tg13 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca13 tm13 vbp ts13 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb13 vring vbp tm13 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp14 tg14 therm14 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn14 tg14 therm14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw14 ts14 tg14 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca14 tm14 vbp ts14 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb14 vring vbp tm14 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp15 tg15 therm15 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn15 tg15 therm15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw15 ts15 tg15 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca15 tm15 vbp ts15 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb15 vring vbp tm15 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp16 tg16 therm16 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn16 tg16 therm16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw16 ts16 tg16 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca16 tm16 vbp ts16 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb16 vring vbp tm16 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp17 tg17 therm17 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn17 tg17 therm17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw17 ts17 tg17 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca17 tm17 vbp ts17 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb17 vring vbp tm17 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp18 tg18 therm18 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn18 tg18 therm18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw18 ts18 tg18 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca18 tm18 vbp ts18 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb18 vring vbp tm18 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp19 tg19 therm19 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn19 tg19 therm19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw19 ts19 tg19 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca19 tm19 vbp ts19 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb19 vring vbp tm19 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp20 tg20 therm20 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn20 tg20 therm20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw20 ts20 tg20 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca20 tm20 vbp ts20 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb20 vring vbp tm20 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp21 tg21 therm21 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn21 tg21 therm21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw21 ts21 tg21 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca21 tm21 vbp ts21 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb21 vring vbp tm21 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp22 tg22 therm22 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn22 tg22 therm22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw22 ts22 tg22 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca22 tm22 vbp ts22 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb22 vring vbp tm22 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp23 tg23 therm23 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn23 tg23 therm23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw23 ts23 tg23 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca23 tm23 vbp ts23 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb23 vring vbp tm23 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp24 tg24 therm24 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn24 tg24 therm24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw24 ts24 tg24 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca24 tm24 vbp ts24 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb24 vring vbp tm24 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp25 tg25 therm25 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn25 tg25 therm25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw25 ts25 tg25 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca25 tm25 vbp ts25 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb25 vring vbp tm25 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp26 tg26 therm26 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn26 tg26 therm26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw26 ts26 tg26 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca26 tm26 vbp ts26 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb26 vring vbp tm26 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp27 tg27 therm27 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn27 tg27 therm27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw27 ts27 tg27 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca27 tm27 vbp ts27 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb27 vring vbp tm27 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp28 tg28 therm28 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn28 tg28 therm28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw28 ts28 tg28 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca28 tm28 vbp ts28 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb28 vring vbp tm28 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp29 tg29 therm29 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn29 tg29 therm29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw29 ts29 tg29 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca29 tm29 vbp ts29 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb29 vring vbp tm29 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtinvp30 tg30 therm30 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtinvn30 tg30 therm30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtsw30 ts30 tg30 vdac vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xtsrca30 tm30 vbp ts30 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16
Xtsrcb30 vring vbp tm30 vdda sky130_fd_pr__pfet_01v8 w=12 l=9 nf=3 ad=2.32 as=2.32 pd=9.16 ps=13.16

* binary LSB cells, 1 LSB = 5.2 nA at tt
* Series stacks of w=4 fingers at l of 12 to 19.2 reach 1/32 of a unit inside one model
* bin, which keeps the binary sum within a fraction of an LSB of a unit at every corner.
Xlinvp4 lg4 lsb4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlinvn4 lg4 lsb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlsw4 ls4 lg4 vdac vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.21 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlsrc4_0 lm4_1 vbp ls4 vdda sky130_fd_pr__pfet_01v8 w=8 l=12 nf=2 ad=1.16 as=2.32 pd=4.58 ps=13.16
Xlsrc4_1 vring vbp lm4_1 vdda sky130_fd_pr__pfet_01v8 w=8 l=12 nf=2 ad=1.16 as=2.32 pd=4.58 ps=13.16
Xlinvp3 lg3 lsb3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlinvn3 lg3 lsb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlsw3 ls3 lg3 vdac vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.43 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlsrc3_0 lm3_1 vbp ls3 vdda sky130_fd_pr__pfet_01v8 w=4 l=12.05 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc3_1 vring vbp lm3_1 vdda sky130_fd_pr__pfet_01v8 w=4 l=12.05 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlinvp2 lg2 lsb2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlinvn2 lg2 lsb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlsw2 ls2 lg2 vdac vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.86 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlsrc2_0 lm2_1 vbp ls2 vdda sky130_fd_pr__pfet_01v8 w=4 l=16.55 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc2_1 lm2_2 vbp lm2_1 vdda sky130_fd_pr__pfet_01v8 w=4 l=16.55 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc2_2 vring vbp lm2_2 vdda sky130_fd_pr__pfet_01v8 w=4 l=16.55 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlinvp1 lg1 lsb1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlinvn1 lg1 lsb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlsw1 ls1 lg1 vdac vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.71 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlsrc1_0 lm1_1 vbp ls1 vdda sky130_fd_pr__pfet_01v8 w=4 l=17.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc1_1 lm1_2 vbp lm1_1 vdda sky130_fd_pr__pfet_01v8 w=4 l=17.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc1_2 lm1_3 vbp lm1_2 vdda sky130_fd_pr__pfet_01v8 w=4 l=17.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc1_3 lm1_4 vbp lm1_3 vdda sky130_fd_pr__pfet_01v8 w=4 l=17.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc1_4 lm1_5 vbp lm1_4 vdda sky130_fd_pr__pfet_01v8 w=4 l=17.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc1_5 vring vbp lm1_5 vdda sky130_fd_pr__pfet_01v8 w=4 l=17.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlinvp0 lg0 lsb0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlinvn0 lg0 lsb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlsw0 ls0 lg0 vdac vdda sky130_fd_pr__pfet_01v8 w=0.42 l=3.43 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlsrc0_0 lm0_1 vbp ls0 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_1 lm0_2 vbp lm0_1 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_2 lm0_3 vbp lm0_2 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_3 lm0_4 vbp lm0_3 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_4 lm0_5 vbp lm0_4 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_5 lm0_6 vbp lm0_5 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_6 lm0_7 vbp lm0_6 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_7 lm0_8 vbp lm0_7 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_8 lm0_9 vbp lm0_8 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_9 lm0_10 vbp lm0_9 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsrc0_10 vring vbp lm0_10 vdda sky130_fd_pr__pfet_01v8 w=4 l=19.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
Cwvdac vdac vss 10f
Cwenb enb vss 3f
Cwvbp vbp vss 20f
Cwvring vring vss 20f

.ends yt_dac
