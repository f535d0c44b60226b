# Combinational loop through loss of lock

The first loss-of-lock rule fed the lock monitor's combinational loss flag into the sequencer's
next state. The detector's window strobe is gated by the clear, and the clear follows a change
of state, so Verilator's lint found a loop from the next state through the clear, the tracking
update and the loss flag back to the next state. The monitor now registers the loss flag, which
costs one reference cycle before the return to Search.
