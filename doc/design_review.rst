Design review
=============

The plan was reviewed by reading it against the specification before any design work, and again
by a second reading of the plan and the specification. Each finding below has a failing case that
was worked through with numbers. The table keeps the case, how serious it is, what was changed,
and the test or run that covers it. A test that is not built yet says so, and its item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The coarse search bisects from the middle of the band table. At a corner 1.5 times fast the
       first probe runs near 1.8 GHz, the 5-bit counter aliases it to about 540 MHz, and the loop
       can lock at N + 32 with the counter agreeing.
     - serious
     - Search walks up from band 0 in strides and bisects within the last stride, so no probe
       before the target passes the counter's 1.28 GHz limit.
     - Built in the RTL. The Icarus search testbench (``benches/logic_search.sh``) starts from
       reset at 21.5, 23.0 and 24.0 with a typical, a 1.5 times fast and a 0.7 times slow band
       table and locks at the right frequency in all nine cases. The logic bench around the model
       keeps these cold starts with the band tables of tt, ss and ff and with tables 1.5 times
       fast and 0.6 times slow, shifted so that probes land near the counter's limit
       (``logic_bench``).
   * - DR2
     - Once acquisition pins the phase, every sample can fall in the counter's ripple window and
       the integer check never passes, most likely at integer and half ratios.
     - serious
     - Gray-coded Johnson low bits, rejection only inside the upper bits' ripple window, an 8 LSB
       fine offset during the check so the phase slides, a nudge when no count pair is usable for
       32 cycles, and a timeout that restarts the search.
     - The offset, the rejection and the nudge are in the RTL. The Icarus search testbench runs
       23.0 and 24.0 with a ripple window of 3.9 sextants from six start phases and locks in all
       twelve; the nudge that ends at the first usable pair is described in
       ``doc/notes/phase-nudge.md``. A probe keeps its nudge to its end and steps it once more,
       because a probe just under 68/3 or an integer ratio timed out otherwise
       (``doc/notes/probe-third-ratio.md``, logic bench cases ``probe_third`` and
       ``probe_integer``). The logic bench keeps the six start phases and the ripple
       window cases (``logic_bench``). The counter bench (``benches/counter.sh``, outside CI)
       measured where the counter steps at every corner (``doc/notes/counter-ripple-window.md``).
   * - DR3
     - A RATIO write across an integer while tracking leaves every difference at zero, so the loop
       stays 40 MHz off with lock asserted.
     - serious
     - Any RATIO write clears lock. A target outside the present band's fine range restarts the
       search, and one inside it goes to Acquire with the counter on (see DR14).
     - The logic bench's RATIO writes across an integer while locked (``logic_bench``).
   * - DR4
     - A fine code near a rail lets drift walk the wrapped detector onto N +/- 1.
     - serious
     - Loss of lock when the fine code leaves the middle of its range or the error stays large,
       returning to Search with the counter on.
     - Built in the RTL (fine code outside 128 to 895 after a tracking update, or 16 updates in a
       row above LOCK_EXIT). In the Icarus search testbench a 30 MHz downward drift of the band
       table over 300 us while locked at 23.0 raises lock_lost, searches again and relocks 5 kHz
       from the target. The logic bench keeps the drift case around the model, ending in a relock
       at the right N (``logic_bench``).
   * - DR5
     - 3 us tracking updates let the 10 us mean wander past 100 kHz, so lock time depended on
       run length.
     - serious
     - Tracking updates every 40 cycles (1 us) and integrates the latest 40-difference block, for
       a crossover near 96 kHz with 66 to 70 degrees of phase margin (``doc/notes/model-lock-window.md``).
     - ``lock_time`` from the ``model`` bench at every corner, with the 10 us error printed.
   * - DR6
     - Window-error margin was about 3.1 sigma with the old loop.
     - serious
     - Same loop change as DR5; at least 1 ms of lock for each ratio in the model.
     - ``window_error`` from the ``model`` bench at every corner, with the rms and the number of
       windows printed.
   * - DR7
     - A buffer sharing a tap with a sampler moves the LO edges by 16 to 26 ps every reference
       cycle, a spur near -28 dBc.
     - serious
     - Six taps, two on each ring node. The taps were then made two-stage (see
       ``doc/notes/tap-threshold.md``).
     - ``ref_spur`` from the tracking-cycles run of the ``loop`` bench at every corner.
   * - DR8
     - The whole transistor loop to a held lock flag is over 30 minutes a corner.
     - serious
     - The split of runs: a settling run with a behavioural ring and counter fitted at the corner,
       transistor cycles for spur and power, and the ``cycles`` bench for count and sign.
     - The ``loop`` bench prints ngspice seconds per simulated microsecond as a figure; the split
       is recorded in ``doc/notes/ngspice-speed.md``.
   * - DR9
     - A sublinear ring makes the fine step at a 1.5 times fast corner exceed 100 kHz with a
       60 kHz typical LSB.
     - serious
     - 10-bit fine DAC, 45 kHz typical LSB, units sized for 1% matching.
     - ``fine_step`` from the ``ring`` bench at every corner. The mismatch run of the ``dac`` bench
       with 30 samples is ``dac_monotonic_mismatch`` (DR10).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Walking up in strides of 8 bands, the probe that passes the target can itself run above
       1.28 GHz at a fast corner and be read as slow.
     - serious
     - The stride must keep that probe under the limit: stride times the largest band step must
       stay below 1.28 GHz minus 980 MHz, 300 MHz. At tt the ring bench measures band steps of 25
       to 31 MHz up to 1 GHz, so a stride of 8 reaches about 1.22 GHz there, but a corner or a
       mismatch sample 1.3 times faster would not fit; a stride of 4 does.
     - Built in the RTL with a stride of 4. In the 1.5 times fast table of the search testbench
       (840 MHz plus 22.5 MHz a band) no probe ran above 1020 MHz.
   * - R2
     - No bench starts the bias from off, so the start delay of the sequencer rests on an
       assumption.
     - serious
     - A start-up transient of bias, DAC and ring from discharged nodes at each corner, fitted
       into the model.
     - ``benches/startup.sh``, run by the ``model`` bench at every corner, sets the model's
       start-up; a bias that does not start ends the model's run without lock.
   * - R3
     - Bisection can keep a band whose fine code for the target lies outside the region that the
       loss-of-lock rule accepts, so Search repeats for ever.
     - serious
     - Keep the band whose mid-scale is nearer the target, and set the loss-of-lock window from
       the measured band step and fine range.
     - The logic keeps the nearer band, and loss of lock uses the middle three quarters of the
       fine range (codes 128 to 895), which holds the nearer band's code while the band step stays
       below 0.75 of the fine range. The window is fixed, not set from the measured band step.
   * - R4
     - The reference spur is taken at one ring phase, although the loop leaves the phase free.
     - serious
     - Repeat the tracking cycles from at least six start phases and report the worst.
     - ``ref_spur`` from the ``loop`` bench, the worst of six phases about 30 ps apart (DR11).
   * - R5
     - Nothing checks the drawn oscillator, and no bench runs its extracted netlist.
     - serious
     - A configuration of kind analog for ``yt_osc``, and the ring, pn, cycles, model and loop
       benches on its extracted netlist.
     - Not built yet: ``yt_osc`` is not drawn. Item ``yt_osc_layout``.

Review of the revision after the first loop
--------------------------------------------

The revised plan (coarse range, search, start-up, bench cost, spur phases) was read once more
against the specification and the first loop's measured figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - Thermometer units of about 1% matching against separately sized binary cells give a
       carry's step a sigma near 0.45 LSB, so about one mismatch sample in six is not monotonic
       somewhere over its 31 carries.
     - serious
     - The binary LSBs take their current from the next thermometer unit through a divider, so
       every carry is positive by construction (``doc/notes/dac-binary-divider.md``).
     - ``dac_monotonic`` and ``dac_monotonic_mismatch`` (30 samples) from the ``dac`` bench.
   * - DR11
     - Six spur phases spread over a ring cycle all land on one point of a sextant, because the
       three equal nodes repeat the kick pattern every sextant.
     - serious
     - Six tracking runs started about 30 ps apart over one sextant, the worst reported with the
       spread.
     - ``ref_spur`` from the ``loop`` bench at every corner, six phases side by side.
   * - DR12
     - The first-cut ring needs about 1.44 V of vring for 1080 MHz at tt and more at ss, above the
       1.45 V headroom rule once wire loads are added.
     - serious
     - A ring of standard-Vt PMOS and low-Vt NMOS with wire loads from a floorplan, then a 5-bit
       coarse bank of 2 uA steps sized from its measured f(I) (``doc/notes/ring-choice.md``,
       ``doc/notes/band-overlap.md``).
     - ``ring_low``, ``ring_high``, ``band_overlap`` and ``fine_step`` from the ``ring`` bench at
       every corner, with vring at the top band printed.
   * - DR13
     - Six spur phases, the ratio step, the block measurements and the settling run in one job
       would hold CI near 50 minutes by themselves.
     - serious
     - The loop bench runs its settling run and its six spur runs side by side, each in its own
       folder, and block figures come from DC runs and a few transients.
     - The per-bench core minutes and the CI wall time in ``doc/notes/ci-wall-time.md``.
   * - DR14
     - A RATIO write sends the sequencer to Search at band 0, so a ratio step of 0.25 in
       acquisition becomes a band walk.
     - serious
     - The logic predicts the new fine code from the present one, the ratio change and the
       CODE_STEP register. A prediction inside codes 128 to 895 goes to Acquire with the counter
       on and the integer check; only one outside restarts the search.
     - The logic bench's RATIO-write cases (inside a band, across bands, across an integer), and
       the ratio-step run of the ``loop`` bench (``model_agreement``), which writes RATIO through
       the logic's register port and stays in acquisition.

Found while building the loop
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The logic placed the count's step at sextant 1 (``COUNT_EDGE`` = 1, ``RIPPLE_WINDOW`` =
       4) from scratch-deck delays, and the logic bench fed the model the same delays, so the two
       agreed with each other while the counter bench puts the step inside sampled sextant 2 at
       every corner. With the counter placed as measured, the logic bench missed 12 of 61 cases
       (count delay 2.5 sextants) and 21 (2.9), cold starts and phase cases at 21.5 that never
       passed the integer check.
     - serious
     - ``COUNT_EDGE`` = 2 and ``RIPPLE_WINDOW`` = 3 (``doc/notes/counter-ripple-window.md``).
     - The logic bench at the late end of the measured step (2.9 and 4.5 sextants), 0 of 61
       failures. The counter bench itself runs outside CI.
   * - L2
     - The IP has grown since the plan's bench budget was set, and a whole-IP transient costs
       2100 to 2600 s per simulated microsecond, not 745. The spur, ratio-step and cycles runs
       that must run on transistors then need about 480 core minutes over the three corners.
     - serious
     - Transients save only the vectors they write, searches run their points side by side, the
       loop starts its whole-IP runs straight after the code search, the settling run is 18 us
       and the cycles run 345 ns. The 45 minute aim is still missed (``ci_wall_time``).
     - ``doc/notes/ngspice-speed.md`` and ``doc/notes/ci-wall-time.md``.
   * - L3
     - With the pn bench's profile in place of white FM, the loop model never held the lock-time
       criterion: the bias's noise, multiplied by the DAC's mirror ratio of about 11 and filtered
       only above a few hundred kHz, put -49 dBc/Hz at 100 kHz and a 1/f^3 corner near 20 MHz,
       and the 10 us means had 49 kHz rms.
     - serious
     - The DAC's cells take their gate through a 315 kOhm filter with a pole near 12 kHz, bypassed
       during start-up and after every coarse step (``doc/notes/dac-flicker-noise.md``). The model
       bench now runs the pn estimate at its corner and feeds that profile to the lock and window
       runs.
     - ``lock_time`` and ``window_error`` from the ``model`` bench at every corner, and
       ``phase_noise`` from the ``pn`` bench.
   * - L4
     - Paired in order, the ratio-step comparison failed at tt because one sample resolved a
       sextant apart and the transistor loop made one update more than the model, although the
       rings agreed within 4 % of the step wherever both updated.
     - minor
     - The model lists its ring frequency after every cycle, and the comparison is made after
       every update of either loop (``doc/notes/ratio-step.md``).
     - ``model_agreement`` from the ``loop`` bench at every corner.

   * - L5
     - The Icarus band-search testbench still stepped its behavioural counter at the cycle
       boundary after the logic moved ``COUNT_EDGE`` to 2, so the logic read counts a cycle off
       and 5 of its 28 cases failed (the three cold starts at 21.5, and the RATIO step from 23.0
       to 23.25, which searched instead of acquiring). The testbench ran outside CI, and nothing
       showed it.
     - moderate
     - The behavioural counter steps 2.5 sextants into the cycle with its upper bits stale until
       4.0, the counter bench's middle figures, and six cases take the late end (2.9 and 4.5).
       The logic bench now runs the testbench and prints ``search_failures``
       (``doc/notes/search-testbench-counter.md``).
     - ``logic_search``, a row of the project's own configuration, 0 of 28 failures.
   * - L6
     - The floorplan wire loads of ``yt_osc`` (4 fF a ring node, 0.3 fF a first-stage tap output)
       are well below what the drawn block extracts (9.2 and 2.3 fF). The drawn ring reaches
       793.5 MHz at ss at the top code, against the 980 MHz of ``osc_ring_high`` and 1091.9 MHz on
       the schematic. The architecture allowed 10 % for extraction; the drop is 27 to 30 %.
     - serious
     - The ring resized to l=0.18 (w=2.7 over 0.81) and the tap second stages to 0.5 over 0.64
       against the drawn wire (``doc/notes/ring-extracted-loads.md``, ``doc/notes/ring-resize.md``).
       With the third tap stages of L8 the extracted block reaches 1089.2 MHz at ss at 1.392 V
       (``.ci/run`` of c067c27).
     - ``osc_ring_high`` of ``signoff/yt_osc.toml`` at tt, ss and ff, and the ring rows of the
       models configuration, which now simulates the extracted block.
   * - L7
     - The retiming clock wire ran beside the vring spine, 0.49 fF of coupling that kicks vring by
       about 3.5 mV at each clock edge.
     - minor
     - The spines are reordered, vring outermost and vss next to the reference buffer and delay;
       the extraction shows no coupling left between clock and vring. It was not the cause of the
       spur of L8: the first tracking run with it moved still ran 4.7 MHz low
       (``doc/notes/sampler-load-spur.md``).
     - The extraction of ``signoff/yt_osc.toml``, and ``ref_spur`` of the ``loop`` bench.
   * - L8
     - On the extracted block the sampler's track and hold changed the load of the sampler taps'
       second stage each half reference cycle, and through that stage's gate-drain capacitance
       the charge that the first stage takes from vring: the ring ran 3.3 MHz slower in hold than
       in track, a -28.9 dBc reference spur at tt (limit -35 dBc), and the ring points, taken in a
       track half, stood 0.3 % above the ring's mean.
     - serious
     - A third vddb stage (2.0 over 1.0 um) on each sampler tap drives the sampler, so the second
       stage sees a fixed load; no frequency step is left between the halves, and the spur is
       -74.0, -53.6 and -67.6 dBc at tt, ss and ff (``.ci/run`` of c067c27,
       ``doc/notes/sampler-load-spur.md``).
     - ``ref_spur`` of the ``loop`` bench at tt, ss and ff, worst of six ring phases.
   * - L9
     - With the drawn hold wire (5 to 6 fF) a hold node followed its tap 143 ps late at ss through
       the 0.42 um pass gate, and one sample of ten read a level its tap did not show
       (``count_errors`` 1 at ss).
     - serious
     - Pass gates of 0.84 um, and the third tap stage of L8 at 2.0 over 1.0 um (a first 1.0 over
       0.5 um stage was too slow and gave 2 count errors at ss); lag 41.0, 61.4 and 28.9 ps and no
       count error at tt, ss and ff (``.ci/run`` of c067c27, ``doc/notes/sampler-hold-lag.md``).
     - ``count_errors`` and ``correction_sign`` of the ``cycles`` bench at tt, ss and ff.
   * - L10
     - The ring points started vring at an estimate made for the first ring, 73 mV above the
       extracted ring's operating point, and had not settled by their 16 ns window: 0.16 % fast,
       which put the loop's fitted model 1.6 MHz above the transistors and missed
       ``model_agreement`` at tt (22.9 %).
     - moderate
     - The estimate follows the extracted ring, within 21 mV at the bands that hold 920 MHz
       (``doc/notes/ring-point-start.md``); ``model_agreement`` 2.5, 8.9 and 12.7 % at tt, ss
       and ff (``.ci/run`` of c067c27).
     - ``model_agreement`` of the ``loop`` bench at tt, ss and ff.
   * - L11
     - A slip that moves a tap away and runs its ring-node wire round the block passes DRC and LVS
       and only the ring's range shows it.
     - moderate
     - The planted slip ``tests/faults/osc_buffer_tap_far.patch`` (28.2 fF on n1 against 8.3 fF)
       was caught by ``osc_ring_high`` at 861.0 MHz at ss (``.ci/run`` of c067c27), before the
       PVT trim; L14 moves it to ``osc_vring_high``.
     - The ``[[fault]]`` of ``signoff/yt_osc.toml``.
   * - L12
     - The fine DAC rang after a fine-code step: the dump hold amplifier's loop had 24 to 32
       degrees of phase margin at a 4 to 8 MHz crossover, vdump swung by up to 37 mV for about
       300 ns after a 256 LSB step, and vbpf carried it into every current cell. The ring
       frequency came within 5 % of a 256 LSB step only 84 ns after it at ss (11 % overshoot),
       and a 27 LSB step peaked at 19 to 25 % of the step near 80 ns at tt (DR20).
     - serious
     - The hold amplifier's sink is driven through a follower and made wide, with a smaller
       Miller capacitor and no capacitor on vdump: 53 to 74 degrees at 10 to 18 MHz, and the
       256 LSB step is within 5 % after 10 to 13 ns at tt, ss and ff and 19 ns at ss, -40 C
       (``doc/notes/dac-settling.md``).
     - ``dac_settle`` of the ``dac_step`` bench at tt, ss and ff.
   * - L13
     - A probe of the band search or the trim walk near 68/3 of the reference (906.7 MHz), or just
       under an integer or half-integer ratio, saw its samples repeat every three cycles with the
       count's low bits, the ripple window covered enough of them that no pair was usable, and
       the three-sixths nudge could not break the pattern. The probe timed out and the search
       ended failed: 3 of 90 runs on the model's even table at -100 dBc/Hz, 30 of 90 noiseless.
     - serious
     - A probe keeps its nudge to its end and adds 16 LSB more after another 32 cycles without a
       usable pair; the probe reads at most 32 LSB high, under its 1.7 MHz resolution at the
       fitted fine steps (``doc/notes/probe-third-ratio.md``).
     - The logic bench's ``probe_third_*`` and ``probe_integer_*`` cases, and the model tests
       ``lock_noiseless`` and ``lock_small_noise``.
   * - L14
     - With the PVT trim chosen by the sequencer, the planted layout slip (28.2 fF on n1) slows
       the ring, the walk takes trim 7 in place of 5 at ss, and the top code still reaches 985.1
       MHz, so ``osc_ring_high`` no longer sees it; vring at the top code is 1.509 V
       (``signoff sim`` of the ``osc`` bench on the patched copy, ss).
     - moderate
     - The ``osc`` bench prints vring at the top code and the chosen trim, and the project's own
       row ``osc_vring_high`` (at most 1.45 V, the DAC's headroom) catches the slip: 1.520, 1.509
       and 1.453 V at tt, ss and ff (``.ci/run`` of 115e581).
     - The ``[[fault]]`` of ``signoff/yt_osc.toml``.
   * - L15
     - The kit's ``res_xhigh_po`` body resistance is an expression of its own voltage, and
       ngspice applies no temperature coefficient to it: the first bias's simulated 55 % rise over
       temperature was its MOS pair alone, and a bias built on that resistor would move on
       silicon by about 20 % more than it does in simulation.
     - moderate
     - The new bias's core resistor is ``res_high_po``, whose coefficient is simulated
       (``doc/notes/bias-temperature.md``). The DAC's filter resistor stays ``xhigh_po``, where
       its value over temperature only moves the filter's pole.
     - ``make bias-sweep`` and the ring bench at the crossings.

Review of the range over temperature and the DAC's settling
-----------------------------------------------------------

The ring bench at the crossings of process and temperature and the settling runs of the loop
bench showed the faults below, and the plan was changed for them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR20
     - The DAC rang after a fine-code step, 12 to 17 % of the step at 50 to 100 ns and 7 to 9 %
       the other way near 150 ns, settled after about 400 ns, while acquisition updates every
       100 ns; after the ratio step every period differed from the model by up to 25 % at ss.
     - serious
     - The dump hold amplifier's loop was the cause and was mended (L12). A 256 LSB step is
       within 5 % after 10 to 13 ns at tt, ss and ff (``doc/notes/dac-settling.md``). The
       comparison over every period after the write is in the section below.
     - ``dac_settle`` of the ``dac_step`` bench at tt, ss and ff; ``model_agreement`` of the
       ``loop`` bench.
   * - DR21
     - The constant-gm bias rose about 55 % from -40 to 85 C at one process corner while the ring
       needs 88 to 103 uA for 920 MHz, so no band held 920 MHz at ss, -40 C, 1.71 V (407 to 782
       MHz) or at ff, 85 C, 1.71 V (985 to 1642 MHz). The CI corners pair slow with hot and fast
       with cold, where the two cancel.
     - serious
     - A threshold-referenced bias on ``res_high_po`` whose scale falls about 3 % from -40 to 85
       C, with a 3-bit PVT trim of its output mirror in steps of 8.5 to 12.3 %, set once by the
       sequencer after start-up (``doc/notes/bias-temperature.md``, ``doc/notes/pvt-trim.md``).
       A lowest band above the target ends in the failed-search flag (the ``high_bottom`` cases).
     - The ring rows at both crossings (``*_slow_cold``, ``*_fast_hot``) and ``ring_target``;
       the logic bench's PVT and ``high_bottom`` cases.
   * - DR22
     - A bias flat in temperature still leaves about 0.81 of typical at ss and 1.28 at ff, and the
       2.1:1 DAC span needs the scale at slow and cold to be at least 0.86 of that at fast and
       hot. The new core alone gives 0.816 at one trim code.
     - serious
     - The trim: 1.093 at the codes chosen at each point of the DC sweep, which lands band 15 at
       mid-scale within -4.7 to +3.9 % of the ring's current for 920 MHz at all 18 points.
     - ``make bias-sweep`` (scale ratio against 0.86), and the ring rows at the CI corners and
       both crossings at the trim that the sequencer chooses.
   * - DR23
     - With a flat bias the top band's headroom was expected to be worst at ff, -40 C, 1.71 V.
       The new bias puts it at ss, -40 C, 1.71 V instead: vring 1.506 V at the top band at trim
       6, the walk's choice there (1.473 V at trim 5), where fast and cold gives 1.318 V. That
       ring reaches 1080 MHz only at 1.457 V, so the top-band target and the 1.45 V rule cannot
       both hold at that point.
     - moderate
     - The project's own rows ``vring_top`` at tt, ss, ff and both crossings; the miss at slow and
       cold stands in ``signoff/pending`` with its figure.
     - ``vring_top_slow_cold`` of the ``ring`` bench.


Review of the drawn block in the loop: the model's parameters
-------------------------------------------------------------

The landing with ``yt_osc`` drawn and every bench on its extraction was read against the
specification, and the model's parameters against the runs that should measure them. The faults
below were put into the design; DR21 to DR23 are in the section above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR15
     - The model had no supply sensitivity. A 5 % vdda step moves the ring by several MHz
       through the DAC's output resistance, and whether the lock flag drops or the search
       restarts was not known.
     - serious
     - The model bench measures the ring's sensitivity to vdda and to vddb at its point nearest
       920 MHz at each corner and passes both to every model run; ``yt_model supply`` steps
       each supply by 5 % in 1 us, holds it 100 us, and ramps both across the range. The bias
       was changed for less pushing (``doc/notes/supply-pushing.md``), tracking hops bands
       instead of restarting (``doc/notes/track-band-hop.md``), and the tracking loop was made
       faster with a slower flag exit (``doc/notes/loop-margins.md``).
     - ``vdda_ppm_per_mv`` and ``vddb_ppm_per_mv`` of the ``model`` bench at tt, ss and ff; the
       row ``supply_step`` (``model.supply_step_held``), with the slip, the worst window and the
       tolerated slew printed beside it.
   * - DR16
     - The model's sampler delay was the first loop's (97.8 ps at ss) and its counter timing
       came from a schematic run outside CI. Measured on the drawn block, the count steps 4.3
       to 5.2 sextants after entry into sampled sextant 0, where the logic expected sextant 2.
     - serious
     - Aperture and hold lag from the model bench's own whole-IP run; the count step and the
       end of the stale reads from a short run of the oscillator, counter and buffer fed the
       ring's current at 920 MHz (``benches/counter_timing.spice``), at each corner in CI. The
       logic takes ``COUNT_EDGE`` 5 (``doc/notes/counter-edge-drawn-block.md``).
     - ``aperture_ps``, ``hold_lag_ps``, ``counter_count_step`` and ``counter_ripple_end`` of
       the ``model`` bench at tt, ss and ff; ``lock_time`` with them.
   * - DR17
     - The start-up run's behavioural ring load was a fit to an earlier ring.
     - serious
     - The load is fitted to the vring and DAC current of the model bench's own ring points
       (``yt_ring_load_fit``).
     - ``ring_load_*`` and ``startup_*`` of the ``model`` bench at each corner; the fault
       ``bias_startup_missing`` fails ``startup_current``.
   * - DR18
     - The DAC filter bypass's error after a coarse step (up to 34 nA at ff) was left out of
       the model.
     - moderate
     - ``benches/dac_response.sh`` measures the DAC's response to a small and a large fine
       step, a band step and a trim step at each corner, and the model applies the whole
       response after every such change (``doc/notes/dac-response.md``).
     - ``dac_*`` figures of the ``model`` bench; ``lock_time`` and ``window_error`` with them.
   * - DR19
     - CI took 446 core minutes, more than a 2-core machine can run in CI's 120.
     - serious
     - Every bench prints its own core minutes (``bench_core_min``), and the table in
       ``doc/notes/ci-wall-time.md`` keeps them with each CI run. The counter's figures come
       from a run of under a core minute and a half instead of the 18-minute counter bench.
     - ``doc/notes/ci-wall-time.md``; ``bench_budgets`` and ``ci_wall_time`` stand in
       ``signoff/pending`` with their figures.
   * - DR20 (comparison)
     - The agreement row compared one period per update strobe, just before the next code
       change, and so saw neither the DAC's settling nor code changes that no strobe marks.
     - serious
     - ``stepcompare`` compares every reference period after the write to the end of the run,
       leaving out only the periods in which either loop's code changes, and prints the final
       code and frequency of both loops. The model carries the DAC's measured step responses,
       the counter-on shift of the ring and the measured counter placement.
     - ``model_agreement`` of the ``loop`` bench at tt, ss and ff, with ``step_final_code`` and
       ``step_model_final_code`` beside it (``doc/notes/step-comparison.md``).
   * - DR24
     - A lasting offset from a supply step leaves a permanent phase slip of the offset times the
       update period over the loop gain, so a 50 us window that holds the step misses 100 kHz
       and a "no search restart" criterion alone cannot fail.
     - serious
     - The model prints the slip in cycles, the worst window that holds the step and the supply
       slew that keeps the window within 100 kHz, and the row requires that no lock flag drops.
       Tracking every 0.5 us halves the slip (``doc/notes/loop-margins.md``).
     - ``supply_vdda_slip_cycles``, ``supply_vdda_window_khz`` and ``supply_slew_mv_per_us``
       of the ``model`` bench; ``supply_step``.


Review of the release plan
--------------------------

A clean-clone CI run, held-out runs of the ring and the model, and a reading of the plan for the
release found the faults below. The fixes of DR28, DR29 and DR30 are planned and not yet built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR25
     - The window-error row's CI figure comes from two seeds a ratio. Over about 780 runs of new
       seeds at ss and 23.0, at the CI's fitted tables and -85 dBc/Hz, two crossed 100 kHz
       (106.2 and 105.9 kHz). The tail comes from single differences that wrap by a whole
       cycle; the same runs read 55 and 64 kHz with the model's aperture at 30 ps in place of
       the 60 ps measured at ss.
     - serious
     - The detector takes a difference within a quarter sextant of ±3 as its midpoint and
       corrects it by half a cycle one edge later when both neighbours lean the other way
       (``doc/notes/detector-wraps.md``). On the same fits the sweep's worst window falls from
       82 to 103 kHz to 71 to 73 kHz over 60 seeds at 21.5, 23.0 and 24.0, and lies at 80 to 94
       kHz over every 16th word with 8 seeds, no run over 100 kHz; the 85 kHz target is missed
       at both crossings (``doc/notes/long-sweeps.md``).
     - ``make sweep-fit`` and ``make sweep``: lock time and window error over every 16th ratio
       word with many seeds at each corner and crossing, with their distribution.
   * - DR26
     - Acquire can end nowhere. A start at the very end of a band's fine range settles toward
       N + 1 with the fine code at a rail, "settled" never comes, and neither the integer check
       nor its time-out runs (two generated cold starts and 135 preset starts).
     - serious
     - At a rail for 8 updates, when most of 8 counter pairs read a whole cycle off, or after
       an integer-check time-out, the search restarts from the present band and steps one band
       at a time by the counter's reading (``doc/notes/every-mode-ends.md``).
     - Logic bench cases for the rail starts; the count of runs in ``make sweep`` that end in
       neither Track with the lock flag nor the failed-search flag, which must be 0.
   * - DR27
     - A periodic integer check in Track, to catch a ring step past 20 MHz, can find no readable
       count pair at a held phase, adds 11 to 43 kHz to a 50 us mean if it slides the phase as
       Acquire does, and drops the lock flag on a single wrapped difference.
     - serious
     - Every 4096 cycles the check reads the counter at the held phase; after too few pairs
       the loop's phase slides two sextants in 32 us and the counter reads again. A slip needs
       a majority of four or more pairs (``doc/notes/track-check-slide.md``).
     - Model cases of a ring step of more than 20 MHz in Track, which end at N with the flag
       dropped and raised again, and ``make ring-steps`` (180 steps); false slips over ``make
       sweep`` (0); row ``lock_time_seeds``, 180 runs a corner.
   * - DR28
     - Duty-cycling the samplers moves the sampling instant and aperture on which thin margins
       rest: the count step lies 0.33 sextant from a used sextant at ff, and the stale reads
       end 0.84 sextant inside the ripple window at ss.
     - serious
     - Planned, not yet built: gate only the opening of tracking, and make the count
       placement margin (at least 0.3 sextant) and the aperture (at most 30 ps) own rows first.
     - Those rows in CI at tt, ss and ff and in ``make crossings``; the count and spur rows on
       transistors after the change.
   * - DR29
     - Extraction is capacitance only and mismatch is drawn per device, so a drawn DAC judged
       on the fine step's DC monotonicity would give the schematic's figures for any layout,
       and a planted layout slip would never be caught.
     - serious
     - Planned, not yet built: the drawn DAC's own row is the fine step's settling and
       overshoot on its extraction, and its planted layout fault loads vdump or vbpf.
     - The DAC's analog configuration: DRC, LVS, its settling row and its fault.
   * - DR30
     - Clock gating the lock logic off in Track would stop the lock flag, loss of lock and the
       integer check; a gated register without reset needs its enable forced on in Reset and
       on every load; a replay with zero or one integer check misstates the average power.
     - moderate
     - Planned, not yet built: gate each block to its events, force the enables on in Reset and
       on loads, offsets and nudges, and replay a whole number of check intervals.
     - The flow bench's replay and power; the logic bench and the Icarus reset test with the
       gates.
   * - DR31
     - The datasheet's schematic-against-extracted table compares runs of the first bias and
       DAC with an older ring, because the present ``yt_osc`` schematic has no wire loads. The
       margins of this design from schematic to layout are not shown.
     - moderate
     - ``ip/yt_osc_wires.spice`` holds wire loads estimated from the drawn metal of each net,
       which a schematic run adds. The estimate is 50 to 71 % of the extraction on every net,
       and the schematic ring runs 36 to 38 % faster at the same codes; acquisition on that
       schematic makes no correction, which stays listed (``doc/notes/schematic-wire-loads.md``).
     - ``make schematic-runs``, named in the datasheet.
   * - DR32
     - Each enable left the divider bias high, so the DAC current moved 0.4 to 1.0 % late.
     - serious
     - A timed clear holds vgdiv low after enable.
     - Start-up row ``startup_current``, two ramps and a CONTROL cycle.
