hunt-octal design review
========================

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand and with small behavioural scripts, and reported only faults
they could show. A second reading of the plan and the specification added two cases (R1 and R2
below). A review of the first landing (its netlists traced, its benches rerun at three corners
and one mismatch sample taken apart) added L1 to L9, and a review of the first signed-off
landing (netlists and layout read, benches rerun, mismatch samples that CI does not use, the
model refitted outside the project) added S1 to S22. The S rows are listed as each is taken up.
A review of the real-number model (its dynamic fit taken apart, binary steps run through the
real logic) added M1 to M4, and a reading of the README added D1. The table keeps each finding,
the change it caused, the test or run that covers it and where that stands in the current
design. "Open" means the covering run exists but the figure is not met or not yet judged.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Filling the left half first leaves the four left groups full and the right four empty at
       code 512, so the eight groups' bias errors add at mid-scale. With 0.15 % per group and
       0.35 % unary cells, one of ten samples missed 1 LSB of INL in 19 % of trials at typical
       and 47 % at the slow corner.
     - serious
     - Columns fill in the order 0, 1, 4, 5, 6, 7, 2, 3, so every group is half full at 512.
       Unary cells budgeted at 0.25 % and each group's bias at 0.10 %, at the slow corner's
       overdrive.
     - inl row (ten samples, every corner); the switching-order tests in
       tests/measure_test.tcl
     - Replaced by the searched order of row S3, which leaves every group about half full at
       mid-scale as this one did and cancels gradients too. INL is in the README's results.
   * - 2
     - Binary cells at 5 % to 1 % make the binary sum, which every unary carry sees, the DNL
       limit: 13 % of trials failed 0.5 LSB at typical and 40 % at slow.
     - serious
     - Binary budget 2.5, 1.5, 1 and 0.5 %, built of unit devices at least 0.3 um wide.
     - dnl and dnl_stretch rows
     - Every bit is built of 40 nA units. DNL 0.13 to 0.23 LSB over ten samples at each corner,
       extracted core (met, the stretch row too).
   * - 3
     - Settling counted from the falling clock edge lets a design that settles 300 ns after the
       update pass a 400 ns limit that counts from the capturing edge.
     - serious
     - Cells switch at CLK + t_d. Settle and sim count from the capturing rising edge.
     - settle and converts rows; settling tests with a known answer and with the edge moved
     - Built. 71.9, 77.2 and 67.4 ns at tt, slow and fast on the extracted core; sim met at every
       corner.
   * - 4
     - With the register and the latches on one edge, the fast corner's clock-to-output race can
       leave the binary cells on 511 while unary cell 32 takes 512 (a 16 LSB error).
     - serious
     - latch_clock delays CLK by t_d, so the latches open on settled levels and close half a
       period before the next launch.
     - converts row at every corner; flow_setup with the latch window in its constraints
     - The latches open 15.40 to 16.98 ns and close 12.18 to 17.08 ns after the clk pin's edges
       over the three corners (row S15a). converts met at every corner; the flow's
       worst setup slack is 13.42 ns and hold 1.81 ns against the latch window (met).
   * - 5
     - The kick bench ran only 0 to 512, rising, although steps of 34 to 38 cells and falling
       steps qualify too.
     - serious
     - Each left group's largest qualifying step (160-768, 192-800, 224-832, 256-864) is run in
       both directions while that group's VC is watched.
     - kick row; the step derivation's known-answer test
     - Built. The steps are derived from the switching order's table: with the searched order
       (row S3) groups g10 and g01 keep qualifying steps, 128 to 640 and 368 to 880, each run
       in both directions. Figures in the README's results.
   * - 6
     - A static SFDR model gives the same spurs at 950 kHz as at 1 kHz, although 40 to 63 cells
       switch at every update.
     - serious
     - The model adds a dynamic error per update from a transient at the same corner and
       averages its output over each update.
     - sfdr row; the model bench; a circuit fault that moves a model figure
     - Built. The dynamic error is mostly the output pole's lag, linear in the code, with rising
       and falling terms about 5 % apart, no group state carried between updates, and a slow
       tail. sfdr 63.7 to 79.6 dB over ten samples at each corner (met), 77.7 dB for the nominal
       part at typical (project row sfdr_typical). The planted sink_stack_short fault is held to
       that row in CI and took it to 41.8 dB.
   * - 7
     - Trim centred at 1.016 with loads of 0.9 to 1.1, a 100 MOhm reference leak and a search
       that can stop a whole step off reached +2.0 % at ff, 85 C, high sheet resistance.
     - serious
     - Current path centred at 1.015 within 0.994 to 1.037, a 1 GOhm reference, and a search
       that ends on the nearer neighbour.
     - fs_error row; the search's test on a made-up monotonic table; crossings
     - Built. At typical without mismatch the untrimmed path is +2.40 % and the search leaves
       +0.115 % (code 13). make crossings ran the search at all seven crossings (design notes,
       Crossings).
   * - 8
     - VG carries eight sources' gate capacitance, so "C / gm under 60 ns" needs about 71 uW.
     - minor
     - A residual budget instead: the kick times exp(-380 ns / tau) under 0.1 LSB, and VC of at
       least 0.7 pF.
     - settle and kick rows
     - VC has 0.86 pF.
   * - 9
     - The cascode's drain sits one switch Vsg above ground, which the output-side headroom
       budget missed.
     - minor
     - Stack budget Vsg_sw + Vsd_cascode + Vsd_source within 1.08 V, checked at one operating
       point before sizing.
     - headroom row (least saturation margin at code 1023 and trim 31, every corner)
     - Built. The first operating point is in the design notes.
   * - 10
     - The plan's CPU caps add up to about 200 minutes and contradict each other.
     - minor
     - The first landing times one sim and one power run and rescales the caps.
     - the timings in the design notes; CI's own time
     - Recorded in the design notes.
   * - 11
     - The shared distribution gate may take microseconds to settle, and a bench whose operating
       point falls back to a transient starts unsettled.
     - minor
     - Every bench starts from a true operating point and runs four updates before it measures.
     - every transient bench's first four updates; the operating point in each run log
     - Built in the stimulus.
   * - R1
     - In the hand-written top level, a latch wired to the wrong thermometer output (cell 5 to
       output 6) loses a 16 LSB segment for codes 80 to 95. The linearity bench bypasses that
       wiring and the sim bench's ramp near mid-scale never visits it.
     - serious
     - The sim bench steps through all 64 multiples of 16 through the real logic before its
       ramp across 511 to 512, and every update counts toward max_error_lsb.
     - converts_tt and converts rows
     - The walk through all 64 multiples of 16 stays in make sim, and CI holds the wiring with a
       structural trace (row L9). converts met at every corner.
   * - R2
     - Full-scale steps switch every cell of every group in one direction, so a model fitted to
       them cannot separate the groups' dynamic errors, and a model without memory ignores the
       29 % of a kick left after one update.
     - serious
     - Extract from partial steps that separate the groups and start from several codes, carry
       each group's bias state between updates, and compare the model's update averages with
       the transistor outputs of the power run.
     - sfdr and model_agrees rows
     - Built. Partial steps of two groups from held fills of the others, each group's state
       carried with a fitted memory (found 0 at typical). make model-check compares the update
       averages with the power run at typical: 0.47 LSB at most on the earlier 17-update window,
       1.21 LSB on the 11-update window that the power bench now runs (design notes, Model).
   * - L1
     - The whole-DAC transients stopped with "timestep too small": ngspice 45 retries the OSDI
       devices from the failed Newton iterate, so one failed attempt at an edge ends the run.
       The sim bench at typical stopped at 12.5 us and the kick bench at fast at 0.25 us.
     - serious
     - Gear with reltol = 1e-4, trtol = 3, KLU and a 10 GOhm shunt on every node, and 10 pF of
       supply decoupling in the macro. CI's sim deck holds 29 updates, and the walk through
       every multiple of 16 moved to make sim.
     - converts_tt and converts rows; the CPU time of each bench in the design notes
     - Every transient ran to its end at tt, slow and fast in CI's run, now with trtol = 3:
       sim 0.079, 0.095 and 0.069 LSB, power 97.9 uW (met). CI took 176.6 CPU-minutes at
       commit a6915e7 (circuit benches 121.6), and 224.4 and 195.6 for the same benches at
       5b7b5f4 and 2bd3967 (149.5 and 133.2), with the machine slower: within 150 for the
       circuit benches in all three, within 180 in all only in the first, so the CI time stays
       open.
   * - L2
     - The bias_dist sinks ran in weak inversion (gm/Id 18 /V), so a group was off by about
       0.8 %. One sample gave INL 0.97 LSB at typical and 1.23 LSB at slow, peaking at 768.
     - serious
     - Sinks in strong inversion with 1600 um2 each under a cascode, a replica of 768 um2, unary
       sources of 154 um2. Budget 0.15 % a group at slow.
     - inl and dnl rows (ten samples, every corner); the spreads of a sample in the design
       notes
     - Group spread 0.12 % and unary spread 0.15 to 0.20 % in three samples. INL and DNL met
       over ten samples at every corner on the extracted core.
   * - L3
     - Full scale followed the supply at 14 %/V, because the sinks sat at 0.42 and 0.62 V and
       their diode at 0.25 V. A part trimmed at 1.2 V left 1.5 % at either end of the supply.
     - serious
     - Cascoded sinks and a cascoded reference diode of the same density, so all sink stacks
       sit at the reference's drain voltage.
     - project row fs_supply (within 0.5 % from 1.2 V to 1.08 V and 1.32 V, typical)
     - Met: -0.18 % and +0.16 %.
   * - L4
     - The static sweep's half steps put both gates of a toggling cell at mid-supply and
       collapsed the binary unit's tail, so nearly every point needed gmin stepping and no
       sweep finished.
     - serious
     - Make-before-break interpolation, three points between codes.
     - inl and dnl rows
     - Built. No gmin stepping after the operating point, 115 to 150 s a sample.
   * - L5
     - The transient benches fed the supplies through 1 mOhm, so bounce between groups was not
       simulated.
     - serious
     - 2 Ohm again. The decoupling that the transients needed is in the macro.
     - kick, settle and power rows
     - Built in benches/fixture.sp.
   * - L6
     - The binary unit's switch ran at a quarter of the unary switch's current density and kept
       3 mV of margin at fast.
     - minor
     - Equal densities (0.3/4.8 um).
     - project headroom row, now at least 50 mV at every corner; crossings
     - Met: 100, 63 and 59 mV at tt, slow and fast.
   * - L7
     - The kick tests passed with only rising steps counted, and with abs dropped (111 of 111).
     - minor
     - Falling steps and negative bumps larger than the rising one, in both orders.
     - tests/measure_test.tcl
     - Built. Each slip, planted in a scratch copy, failed five or six cases.
   * - L8
     - The settle deck's 50 ns maximum step interpolated the band crossing.
     - minor
     - Breakpoints 1 ns apart through 450 ns after the step.
     - settle row; the guard's tests in tests/measure_test.tcl
     - Built.
   * - L9
     - The walk through all 64 multiples of 16 that covers R1 costs 64 updates at every
       corner.
     - minor
     - CI's deck of 29 updates, a structural trace of every thermometer output to its cell,
       and the walk kept in make sim.
     - tests/wiring_test.tcl, with the latch of cell 5 wired to output 6 in a patched copy
     - Built. The trace passes on the project and reports the patched copy.
   * - S1
     - The compacted extraction wrote parallel fingers as one instance with m (unary source
       w=0.8u m=8, replica m=40). The kit draws agauss(w, 4 nm) once per instance, so the
       fingers shared one finger's 0.5 % width error: unary stack 0.342 % against 0.195 % in
       the schematic's form at slow, and one sample's INL/DNL 0.416/0.263 LSB against
       0.283/0.134 LSB.
     - serious
     - Merged fingers in the kit's form (w the sum, ng = N, no m) in scripts/compact_netlist.tcl.
     - tests/compact_test.tcl (the form, no m on a transistor, a half finger rejected); the
       matching table in the design notes
     - Built. Ten samples at slow on each netlist: unary 0.187 % extracted against 0.195 %
       schematic, group 0.180 against 0.162 %, bits 0.30 against 0.33 % (pooled).
   * - S2
     - rshunt = 1e10 on every node of the transient benches took 0.216 % off full scale, and the
       model fitted that gain as a slow tail.
     - serious
     - No shunt. Each remaining solver aid is checked against the plain static circuit.
     - benches/bench_aids.tcl (reltol and Gear move full scale by less than 0.0001 %); every
       transient bench at tt, slow and fast in CI
     - Built. The kick deck at tt took the same Newton iterations (22,723 against 22,569) and
       every transient ran to its end without the shunt.
   * - S3
     - Columns filled 0, 1, 4, 5, 6, 7, 2, 3, a half at a time: 92 times the group sigma, 0.11
       LSB for a 0.1 % x-gradient and 0.26 LSB for a 0.2 % left/right step.
     - serious
     - A cell-level order from an annealing search (scripts/switching_order.tcl) under the
       constraint that a left and a right group each keep a run of 32 cells. The wiring table
       drives the array, the drawn core, the stimulus, the model and the tests.
     - tests/order_test.tcl; the gradient table in the design notes; inl; kick on groups g10
       and g01
     - Built. 40 times the group sigma, 0.014 (x), 0.017 (y), 0.011 (centre) and 0.035 LSB
       (step). The new watched group g01 first kicked 2.02 mV at fast, over the 2 mV row; with
       both bias-cell capacitors moved onto VC and the resized switches it gives 1.55 mV at
       fast, 1.36 mV at tt and 1.05 mV at slow (scripts/run_bench.tcl kick at commit f55d6de).
   * - S4
     - The binary unit's switch (0.3/4.8 um) has a \|Vth\| 25 mV lower than the unary switch, so
       its tail sits 33 mV lower: 6 mV at ff, 85 C, 1.32 V, high sheet resistance, and
       -19.6 mV at ff, 85 C, 1.08 V, high sheet resistance, a crossing make crossings did not
       run.
     - serious
     - Switches at half their W/L (unary 0.5/1 um, binary 0.15/4.8 um) and the VC diode at
       0.74 um. One switch pair a binary bit was not built, because bit 0 would still need
       the unit's density and the unary switch then limits at about 19 mV.
     - project row headroom at tt, slow and fast; make crossings with the seventh crossing
     - Met at tt, slow and fast (66.0, 51.9 and 66.6 mV). At the fast, hot crossings the binary
       switch keeps 15.2, 13.3 and -11.0 mV, listed in signoff/pending.
   * - S5
     - trim_mirror's cascode ran at -61 mV of margin at tt and -152 mV at fast, and bias_cell's
       replica cascode at -28 mV at fast, so the reference's drain sat 0.1 V below the sinks'
       at fast. The headroom bench looked at neither.
     - serious
     - A level-shifted reference loop (the cascode's drain a Vgs above NBIAS) and NCAS from a
       stack on NBIAS, so the reference's drain follows the sinks' drains. The bias cell's
       replica cascode has no such room (design notes, Headroom).
     - project row headroom_bias (every cascode and source of the reference, distribution and
       bias cells); the planted fault ncas_diode_wide, held to the headroom row
     - trim_mirror's cascode is saturated at every corner (+131 mV at fast). headroom_bias is
       met at tt and slow (77.8 and 62.4 mV) and stands at 7.2 mV at fast, set by the bias
       cell's replica cascode, in signoff/pending after three recorded attempts. The planted
       fault ncas_diode_wide (the NCAS diode pair ten times too wide) takes the headroom row to
       -133, -152 and -119 mV at tt, slow and fast.
   * - S15a
     - The constraints took t_d as 15.4 to 16.9 ns over the corners, while the latch clock
       driven through a pin buffer took 17.3 to 17.6 ns at slow, so the hold check let the
       latches close earlier than they do.
     - minor
     - The window measured at tt, slow and fast by benches/latch_window.sp (make
       latch-window): the latches open 15.40 ns at the earliest (fast) and close 17.08 ns at
       the latest (slow) after an edge at the clk pin, and the SDC takes those two.
     - flow_setup and flow_hold with the measured window; make latch-window
     - Built. Setup slack 13.42 ns and hold slack 1.81 ns, both at slow (met).
   * - S15b
     - The transistor benches simulated Yosys's netlist without wire loads, while the routed
       design has 95 buffers, a 3-buffer clock tree, 38 tie cells and 0.61 pF of wire.
     - minor
     - The power bench includes one capacitor per logic net from the routed design's SPEF
       (scripts/logic_loads.tcl): each port gets its routed wire and the inputs of the flow's
       buffers on it, each internal net the routed mean load per sink pin. The buffers' own
       switching is not simulated (design notes, Transient benches).
     - power row at tt
     - Built. 98.38 uW without the loads and 99.11 uW with them at tt, the difference all on
       VDDD (met).
   * - S15c
     - The logic bench ran only on Yosys's netlist, never on the routed one with the flow's
       buffers and tie cells.
     - minor
     - scripts/flow.tcl runs the logic bench and the reset test on the routed netlist and
       stops when either counts a mismatch or an unknown output.
     - flow_routed, flow_setup and flow_hold, which fail when the flow script stops
     - Built. 0 mismatches and 0 unknown outputs on the routed netlist.
   * - S15d
     - The logic bench drove the model but never checked its output, so a level that reached
       the wrong cell would go unseen wherever the level checks passed.
     - minor
     - outp - outn of the model against the line through its own outputs at codes 0 and 1023,
       within 0.01 LSB, on the ramp and both shuffled passes (3072 updates).
     - logic_bench; the planted fault logic_row_off_by_one
     - Built. Largest error 2.3e-13 LSB. The planted fault gives 768 mismatches, 384 of them
       in the output.
   * - S15e
     - scripts/verilog_to_spice.tcl was a 513-line Verilog parser doing what Yosys's write_spice
       does once every kit cell is read as a blackbox stub in the kit's port order.
     - minor
     - Stubs generated from the kit's .subckt lines, write_spice, and a few lines that rename
       the open supply pins and the ports. The routed netlist goes the same way.
     - tests/verilog_to_spice_test.tcl; a one-off comparison of the two netlists; settle at tt
     - Built. Same 99 instances, 113 nets and 572 pin connections, and 68.576 ns of settling at
       tt with either netlist.
   * - M1
     - The model's dynamic fit had 7 updates, the first a row of zeros, for 4 coefficients and
       2 memories from a grid. The group column was 4 to 8 times rising + falling on every row
       (condition number 18.6). Leaving out one update moved sfdr_typical from 55.4 to 78.0 dB,
       the tail memory sat at the grid's edge (0.95) in every run, and the typical SFDR rested on
       a 16 dB cancellation between the rise/fall asymmetry and the group term.
     - serious
     - A dynamic run of 15 codes in a window of eight cells and the four bits, each through a
       latch and buffer of its own: binary steps alone, single and multi-cell steps each way, a
       held update and six updates of a sine near 0.95 MHz. The group and tail terms, which the
       run could not identify (the same residual without them, and with them the held SFDR moved
       from 45.0 to 63.9 dB as single updates were left out), are dropped. The
       bench prints fit_condition and fit_left_out_lsb.
     - sfdr, sfdr_typical, model_agrees; model_dynamic against the whole DAC
     - Built. fit_condition 3.5, worst left-out update 0.097 LSB, at typical. The dynamic run
       takes about 131 CPU-seconds, not the minute asked (design notes, Dynamic fit).
   * - M2
     - Binary-only steps through the real logic gave about 2.2 times the model's error (512 to
       527: -1.19 LSB in the transistors, -0.54 in the model), because the model weighed a
       binary unit as 1/16 of a unary cell and its dynamic run switched the bits only with 48
       to 63 unary cells.
     - moderate
     - Binary rise and fall coefficients of their own, fitted on steps of the bits alone.
     - model_dynamic; fit_binary_rise and fit_binary_fall printed by the model bench
     - Built. The bits switch 2.1 times harder per LSB than a unary cell at typical.
   * - M3
     - model_agrees took the unary currents from the sweep it was compared with, so it tested
       only the binary superposition. The dynamic agreement that sets the SFDR was printed by
       make model-check and never judged.
     - serious
     - Project row model_dynamic: the power bench runs the whole DAC through the logic on a
       full-scale sine of 15 cycles in 32 updates (937.5 kHz) that the fit never sees, then the
       model fitted at the same corner on the same codes, and compares their second and third
       harmonics on the held output (max 0.1 LSB). One transistor run serves the power row too.
     - model_dynamic (tt); power
     - Built. 0.056 LSB at typical (second harmonic 0.272 LSB in the model against 0.216 LSB
       in the transistors, third 0.145 against 0.200 LSB), with update means up to 1.39 LSB
       apart; one power bench run of 1384 CPU-seconds at commit 795dd11.
   * - M4
     - The spectrum was taken from the update averages with no zero-order hold, so the
       fundamental at 0.95 MHz missed the held output's 3.5 dB droop while spurs near DC kept
       their size.
     - moderate
     - sfdr_db is taken on the held output (each bin weighted by (sin x / x)^2); the update
       values' figure is printed as sfdr_average_db.
     - sfdr, sfdr_stretch, sfdr_typical; tests/measure_test.tcl (sfdr_held)
     - Built. sfdr_db 70.4 to 75.1 dB over the ten tt samples, 75.0 dB for the nominal part,
       68.4 to 72.1 dB on two samples each at slow and fast (design notes, Model figures).
   * - S16
     - With the switches resized and both bias-cell capacitors on VC, the clean-clone run at
       51052eb stopped the slow sim deck with "timestep too small" (4.0 us), and the 10 TOhm
       shunt only moved the stop to 12.0 us, so converts at slow, met at 0b1cd10, was missed.
     - serious
     - Breakpoints every nanosecond for 30 ns after each capturing edge in the sim deck, where
       the latch clock's first stage switches (design notes, Transient benches).
     - converts (every corner); tests/measure_test.tcl (sim_guard_edge, sim_guard_between)
     - Built. 0.0835 LSB at slow, 0.0673 at tt as before the guard, 0.0514 at fast
       (scripts/run_bench.tcl sim, commit 7f3b846); 0.038, 0.050 and 0.024 LSB in the
       clean-clone run at 361fe5f, with d_cosim and the output shield.
   * - S17
     - CI took about 200 CPU-minutes at a6915e7 and 433.6 at 51052eb, more than a 2-core
       machine can be relied on to finish within its 120 minutes.
     - serious
     - The logic as the synthesised netlist in d_cosim in the sim, kick and settle decks, and
       lead-ins of one or two updates in place of four (design notes, Transient benches).
     - the bench-by-bench table in the design notes, Simulation cost
     - Open. sim, kick and settle at tt went from 953, 296 and 223 to 390, 125 and 97
       CPU-seconds, but the refitted model and the longer power run (rows M1 to M3) add about as
       much, and linearity and the model still hold most of the time. The clean-clone run at
       361fe5f took 223.5 CPU-minutes against 433.6 at 51052eb; ci_time stays in
       signoff/pending.
   * - S18
     - The datasheet labelled model rows "met on the schematic" without saying that the model's
       parameters come from the extracted core, gave "tt" as the corner of the flow rows, called
       a stretch row "not listed" while signoff/pending listed it under another key, and plotted
       only the best spectrum.
     - minor
     - scripts/datasheet.tcl words each status by the figure's source, names the flow rows'
       corners, finds a pending row under any key that names the row, plots the typical
       spectrum and the worst sample's, and puts model_agrees and model_dynamic beside both.
     - make datasheet
     - Built.
   * - S19
     - VDDA reaches the cells through thin Metal2 rows and Metal3 columns fed from one corner,
       and each bias cell through its own Metal5 column, so the left groups' cells sit 161 to
       210 uV below their bias cells (-0.15 to -0.21 %), a systematic INL that no simulation
       sees.
     - serious
     - Not yet built: a VDDA grid on the upper metals with pins on two sides, and each bias
       cell's replica fed from its own block's rail.
     - a hand calculation in the design notes (not yet made)
     - Open.
   * - S20
     - The OUTP bus ran 0.78 um beside every group's VC bus, so each VC coupled 7.7 to 8.5 fF
       to OUTP and under 0.7 fF to OUTN, and an output step moved all eight cascodes together.
       The kick row reads VC against ground, where the VDDA dip hides this.
     - serious
     - A VDDA shield on Metal2 between the VC and OUTP buses in every row (design notes, Output
       coupling). Project rows kick_vdda (VC against VDDA, 0.5 mV) and bias_coupling_ff (1 fF).
     - kick_vdda (every corner); bias_coupling_ff (benches/coupling.tcl)
     - Open. The VC nets are under 0.1 fF, but every VG couples 2.1 to 2.9 fF more to OUTN
       than to OUTP (2.92 fF worst), and kick_vdda is 0.53, 0.47 and 0.58 mV at tt, slow and
       fast (clean-clone run at 361fe5f); both rows are in signoff/pending. No planted layout fault yet, since the row does not pass.
   * - S21
     - The Metal3 tracks ran VDDA, OUTP, OUTN, then the switch pairs, so the SP line of the
       row-0 and row-4 cells ran beside OUTN: 11.0 fF for one cell against 0.1 to 0.7 fF
       elsewhere.
     - moderate
     - Tracks in the order OUTP, OUTN, VDDA, then the switch pairs. Project row
       switch_coupling_ff (1 fF).
     - switch_coupling_ff (benches/coupling.tcl)
     - Open. The worst unary pair fell from 9.23 to 1.17 fF, and the binary bit 3 stands at
       7.15 fF, its stubs beside the output stubs of the binary block (row S22).
   * - S22
     - The binary units grow 57 um below the dummy ring with no dummies beside them, stacked by
       bit with no common centroid, all on group 30's VG, and 10,607 um2 of the core is an
       empty band below the ring.
     - serious
     - Not yet built: the units in a row of their own inside the ring with dummies at both ends,
       each bit about a common centroid, and the band removed.
     - core_area; inl, dnl
     - Open.
   * - D1
     - The README left out that the trim residual holds only where the search ran, that the
       figures assume supplies fed through 2 Ohm, and that cells switch 15.4 to 17.0 ns after
       the edge, not 15.
     - minor
     - Stated in the README's Ports, Results and Commands.
     - the latch-window run at 3287ead (switching time); no test reads the README
     - Built.
