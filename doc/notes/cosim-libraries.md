# Two cosimulated libraries in one ngspice run

The first settling run loaded two Verilator libraries through d_cosim: the loop logic and the
behavioural ring. ngspice crashed with a segmentation fault at the first time step. d_cosim opens
each library with RTLD_GLOBAL, so the Verilator runtime symbols of the second library resolve to
the first one's. The settling run now uses one library, `yt_settling_cosim`, which holds the ring
model and the logic, and the transistor runs use `yt_logic_cosim` alone.

A second trap of d_cosim is that every output starts at zero and changes only after the model's
first step, about 1 ns into the transient. The logic drives the preset codes from the start of
reset, but the operating point saw code zero, and the jump of every code line a nanosecond later
disturbed the DAC's bias for microseconds. The benches hold each code line at its preset level for
the first 2 ns, which is what the logic drives in reset, and then follow the logic. The logic was
changed at the same time to output the preset codes combinationally while in reset, so that the
DAC sees them from the first instant on silicon too.

The codes now come from flip-flops, which load the preset group on every ref edge in reset, so
that every output to the analog blocks is registered. In a d_cosim run of `yt_logic_cosim` alone
(ref from time zero, reset released at 10 ns, preset band 11 and fine code 609) the codes stayed
at zero until 26.2 ns: d_cosim's first step comes after the ref edge at time zero, so the first
edge the logic sees is the one at 25 ns. The benches now hold the preset levels for the first
30 ns. That run was a scratch deck, which was not kept.
