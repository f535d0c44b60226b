* Counter and buffer stand-ins for the settling run, whose ring is behavioural

* The counter is off in tracking, so its stand-in holds its outputs low.
.subckt yt_counter vddb vss ph_cnt en ref count0 count1 count2 count3 count4
R0 count0 vss 1meg
R1 count1 vss 1meg
R2 count2 vss 1meg
R3 count3 vss 1meg
R4 count4 vss 1meg
.ends yt_counter

.subckt yt_buffer vddb vss ph_buf lo
Rlo lo vss 1meg
.ends yt_buffer
