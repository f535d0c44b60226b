* Yamtick bench clock: the logic's supply, the reference clock and the counter enable's driver,
* shared by the whole-IP fixture and the counter timing deck

Vddd_src vddd_src 0 {vdd}
Rddd vddd_src vddd 1

* reference clock, 40 MHz crystal oscillator output through 50 ohm into a kit clock buffer
Vref_src ref_src 0 PULSE(0 {vdd} {ref_delay} 150p 150p 12.35n 25n)
Rref ref_src ref_in 50
Xref_buffer ref_in 0 0 vddd vddd ref sky130_fd_sc_hd__clkbuf_2

* the counter enable, a kit buffer on vddd as the logic's own output cell
Xen_count den_count 0 0 vddd vddd en_count sky130_fd_sc_hd__buf_1
