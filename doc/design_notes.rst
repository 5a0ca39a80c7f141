hunt-octal design notes
=======================

These notes record how the circuit is sized, the operating points and runs it was sized from,
and every design failure met on the way, with its cause and fix. Each figure names the run that
made it and says whether it comes from the schematic or the extracted core.

Current path
------------

The 1 uA reference is sunk from IREF through a PMOS diode of 133 fingers (W/L = 1/5 um each),
so each finger carries 7.5 nA, which is one trim step. A fixed leg of 117 fingers and five
binary legs of 1 to 16 fingers feed the NMOS reference, so its current is (117 + TRIM) / 133 of
IREF, that is 0.88 + 0.0075 x TRIM. A sixth leg of 40 fingers feeds the diode stack that biases
the NMOS cascodes (NCAS).

The NMOS reference is a stack of five 8.667/10 um devices (nine 0.963 um fingers each) under a
cascode of the sink cascodes' density (4/1 um). The cascode's drain is not the gate line. A
thin diode (MLS, 0.3/10 um) drops from it to NBIAS, and a tenth finger of each reference device,
wired as a plain diode stack on NBIAS, carries that small current. The cascode's drain therefore
sits a Vgs above NBIAS, so the cascode stays saturated at the fast corner, where NBIAS is only
0.33 V. With the cascode inside the diode loop it could not, because NBIAS would have to clear
both the stack's and the cascode's saturation voltages. The trim legs feed the node below the
cascode. NCAS comes from a diode pair (0.3/10 um) on a stack of five 5/10 um devices whose gates
sit on NBIAS, so it follows the stacks over the corners, and the sinks' drains sit at 0.260,
0.326 and 0.393 V at slow, tt and fast with the reference's drain beside them. The reference's
fingers are 0.963 um against the sinks' 1 um, which sets the current path at code 16 to 1.030,
1.032 and 0.999 of nominal at tt, slow and fast, the middle of the window that the load corners
allow.
Its gate line NBIAS is the only net that the eight groups share. bias_dist mirrors it into one
sink per group for the bias cell's VG diode, a stack of five 32/10 um devices (32 fingers) under
its own cascode, and one smaller stack for the VC diode. The sinks carry 3.2 uA and 0.5 uA. They
run in strong inversion, and their cascodes hold the sink stacks at the same drain voltage as
the reference, so the group currents do not follow the supply.

The bias cell is a low-voltage cascoded diode. Its replica is five unary sources and five
cascodes, with VG taken at the cascode's drain. VC comes from a long PMOS diode (0.74/10 um).
Both of the cell's cap_cmim (0.86 pF and 0.6 pF) hold VC to VDDA, because VG already carries the
gate capacitance of eight unary sources and the replica, several picofarads, while the cascode
node is the one the kick row watches.

A unary cell is a PMOS source of W/L = 6.4/24 um, built as three 6.4/8 um devices in series,
each of eight 0.8 um fingers. It has a 4.8/0.5 um cascode and a 0.5/1 um switch pair. A binary
unit is one 0.8 um finger with six 8 um devices in series, so it carries 1/16 of a unary cell
from the same VG, and its cascode (0.3/0.5 um) and switches (0.15/4.8 um, 0.3 um at the
contacts) run at the unary cell's current density. Bit b is 2^b units. The fingers are the same width as the unary
cell's, because the narrow-width effect is large here: a single 0.4 um finger carried 28 % more
current per width than a 6.4 um device at the same gate voltage, and the ratio moved by 10 %
over the corners (ngspice op, one unary source against one unit). With equal fingers the unit
is 0.25 % high at tt, ss and ff alike, which puts every bit 0.23 % high against the mean unary
cell (make mc SEED=7 at tt).

Each output is loaded by two 3 kOhm rppd segments in series. The segments of the two loads are
interleaved ABBA in the layout. Both supplies carry 10 pF of cap_cmim inside the macro
(supply_decap).

Matching
--------

The budgets are one sigma at the slow corner: 0.25 % for a unary cell and 0.15 % for a group
(its sink and its bias-cell replica together). The sink stack has 1600 um2 of gate at about
0.2 V of overdrive, which gives about 0.11 % with the kit's NMOS coefficient of 3.9 mV um, and
the replica has 768 um2, about 0.08 %. The unary source has 154 um2, about 0.2 %.

The kit draws each MOS instance's width and length error once (agauss on w and l, 4 nm and
2 nm for sg13_lv_pmos), not scaled by the device's area. A 0.8 um finger therefore has a 0.5 %
width error of its own, and N fingers written as one instance with m = N would share it, N times
the spread that the drawn device has. The schematics write every multi-finger device in the
kit's own form (w the total width, ng the number of fingers), and scripts/compact_netlist.tcl
writes the extraction's parallel fingers the same way (unary source w=6.4u ng=8, replica
w=32u ng=40). Until it did, the extraction carried m = 8 and m = 40, which put the unary stack at
0.34 % instead of 0.20 % at slow.

The spreads below come from the static sweep of one mismatch sample each (scripts/spreads.tcl on
the linearity data). Each unary cell is the step between codes 16j and 16(j + 1), each bit is
its code against code 0, and the group spread is the spread of the eight group means. The kit's
draws follow the order in which the netlist expands its devices, so the same seed gives other
draws on the schematic and on the extraction, and the two columns are samples of one spread.

Ten samples at slow (make mc SEED=1 to 10 CORNER=ss TEMP=-40 VDD=1.08, with CORE=schematic for
the schematic column, at commit c26c00b), the spreads taken as the RMS over the samples:

=====================================  ===============  ===============
Figure                                 Extracted core   Schematic core
=====================================  ===============  ===============
Unary sigma                            0.187 %          0.195 %
Unary sigma, lowest and highest        0.160, 0.204 %   0.164, 0.214 %
Group sigma                            0.180 %          0.162 %
Group sigma, lowest and highest        0.125, 0.266 %   0.087, 0.256 %
Bit error sigma (bits 0 to 3)          0.37, 0.30,      0.47, 0.39,
                                       0.28, 0.23 %     0.21, 0.17 %
Bit error mean (bits 0 to 3)           +0.30, +0.29,    +0.10, +0.22,
                                       +0.36, +0.15 %   +0.16, +0.13 %
Worst INL, worst DNL                   0.32, 0.23 LSB   0.38, 0.17 LSB
=====================================  ===============  ===============

The two netlists agree within 11 % on the pooled unary, group and bit spreads. Sample by sample
they differ by more (the group sigma of seed 1 is 0.176 % extracted and 0.104 % schematic),
because a group sigma is taken from only eight group means and the draws differ. The first three
samples alone would have shown the group spread 25 % apart, which is why the table pools ten.
The unary sigma sits under the 0.25 % budget. The group sigma is above its 0.15 % budget,
though it still holds INL at a third of the limit with the present switching order.

Without mismatch the sweep gives INL 0.034, 0.037 and 0.030 LSB and DNL 0.038, 0.039 and 0.035
LSB at tt, slow and fast (signoff sim ... linearity --samples 0, before the present switching
order; 0.036 and 0.039 LSB at tt with it).

Switching order
---------------

The thermometer decoder is plain: output U<k> turns on when the code's six MSBs exceed k. The
order in which the cells take part lives in the hand-written wiring from the latches to the
cells, spice/switching_order.txt, which gives the row and column of the cell behind each output.
spice/source_array.spice, the drawn core (layout/dac_core.tcl), the wiring trace, the kick
stimulus, the model and the spreads all read their positions from it.

scripts/switching_order.tcl writes that table. It searches the order of the 63 unary cells by
simulated annealing (seed 7, 100,000 moves, about 95 CPU-seconds) and scores an order by the INL
that position-dependent errors leave, with an endpoint fit over the 1024 codes and each pattern's
mean taken out, since a common error is a gain error:

* a linear gradient of 0.1 % across the columns (x) and along the rows (y),
* a centre-symmetric error, 0.1 % at the corner cells and quadratic in the distance from the
  middle,
* a step of 0.2 % between the left and right halves,
* independent errors of the eight bias groups, as the worst code's INL sigma per unit of group
  sigma.

The search keeps one constraint that the kick row needs: at least one left and one right group
must each have a run of 32 or more consecutive cells that holds none of their own cells, so that
a code step switches 32 cells outside that group and none inside it.

==========================================  ========  ========  ========  ========  ============
Order                                       x (LSB)   y (LSB)   centre    step      group
==========================================  ========  ========  ========  ========  ============
columns 0, 1, 4, 5, 6, 7, 2, 3 (before)     0.110     0.018     0.045     0.260     92 / sigma
searched, seed 7 (now)                      0.014     0.017     0.011     0.035     40 / sigma
==========================================  ========  ========  ========  ========  ============

The old order filled a column at a time and a half of the array at a time, so a left/right
difference went straight into INL. The searched order spreads each group along the code range.
Groups g10 (cells 8 to 39) and g01 (cells 23 to 54) keep their runs, so the kick steps are 128
to 640 and 368 to 880, each run in both directions. tests/order_test.tcl holds the old order's
figures as known answers (the step case in closed form, 16 x 16 x (1 + 1/63) x 0.1 % = 0.260
LSB), checks the committed table against its aims and rejects broken tables.

Headroom
--------

The headroom bench solves code 1023 at trim 31 and takes the least Vds - Vdsat (PSP's own vdss)
of two sets of devices. margin_mv covers the drain-side device of each source stack, each
cascode, the conducting switch and the drain-side device of each sink stack (project row
headroom). bias_margin_mv covers every cascode and source of trim_mirror, bias_dist and the
eight bias cells (project row headroom_bias). The lower devices of a stack run in the linear
region by design and are not counted, and the bench names them.

============  =============================  ==================================
Corner        margin_mv (device)             bias_margin_mv (device)
============  =============================  ==================================
tt            66.0 (binary unit source)      77.8 (bias cell replica source)
slow          51.9 (binary unit source)      62.4 (bias_dist VG sink)
fast          66.6 (binary unit switch)      7.2 (bias cell replica cascode)
============  =============================  ==================================

(scripts/run_bench.tcl headroom at tt, slow and fast at commit f55d6de, the same as signoff sim
... headroom). The switches were halved in W/L (unary 1/1 to 0.5/1 um, binary 0.3/4.8 to
0.15/4.8 um), which raises each tail, and the VC diode was widened from 0.6 to 0.74 um, which
raises VC as far as the binary source's margin at slow allows. Halving W rather than doubling L
also halves the switch's gate charge. The binary switch could not go longer than 4.8 um inside
its unit.

In the bias cell the replica source's Vsd and the replica cascode's Vsd add up to VDDA - VG, so
their margins trade against each other through VC, and at fast there is not enough of VDDA - VG
for both. The VC diode's width moves that split (scratch runs on the extracted core, only MD's
width edited):

==========  ================================  ==================
MD width    Replica cascode / source, fast    margin_mv, slow
==========  ================================  ==================
0.74 um     7.2 / 79.8 mV                     51.9 mV
0.80 um     19.9 / 67.1 mV                    41.2 mV
0.86 um     31.5 / 55.7 mV                    31.6 mV
0.90 um     38.5 / 48.7 mV                    25.7 mV
==========  ================================  ==================

The split balances near 0.93 um at about 43 mV each, with the slow corner down to about 20 mV.
A wider or shorter replica cascode raised the two margins' sum to at most about 91 mV against
the 100 mV that two rows of 50 mV need. A level shift between the replica cascode's drain and
VG (as in trim_mirror) would give the room, but it would take a Vgs of about 0.3 V from the VG
sink's drain, which has none to spare at slow. headroom_bias therefore stands at 7.2 mV at fast
in signoff/pending. Its effect on the replica's current was not measured apart from the rest.
The fast corner's figures (core_path 0.999, and the trim, INL and kick rows) include it.

Crossings
---------

make crossings ran the headroom, trim and settle benches once at each of the seven crossings of
the ranges, outside CI (build/crossings/table.txt, schematic blocks around the extracted core,
no mismatch, at commit f55d6de; 64 CPU-minutes in all). ff, 85 C, 1.08 V with high sheet
resistance is the seventh, where the outputs sit highest at the lowest supply.

==================  ========================  ============  ============  =========================  ==========
Crossing            Process, temp, supply     margin_mv     bias_margin   Trim code, error (before)  Settling
==================  ========================  ============  ============  =========================  ==========
slow_cold           ss, -40 C, 1.08 V         51.9 mV       62.4 mV       14, +0.25 % (+1.78 %)      67.2 ns
fast_hot_low        ff, 85 C, 1.08 V          15.2 mV       9.9 mV        16, -0.14 % (-0.14 %)      72.7 ns
fast_res_high       ff, 85 C, 1.32 V, R wcs   13.3 mV       7.2 mV        4, +0.30 % (+10.11 %)      77.1 ns
fast_low_res_high   ff, 85 C, 1.08 V, R wcs   -11.0 mV      9.9 mV        4, -0.14 % (+9.63 %)       78.9 ns
slow_res_low        ss, -40 C, 1.08 V, R bcs  51.9 mV       62.4 mV       28, +0.15 % (-8.14 %)      61.5 ns
sf_cold             sf, -40 C, 1.2 V          62.1 mV       66.8 mV       13, +0.04 % (+2.34 %)      64.5 ns
fs_hot              fs, 85 C, 1.2 V           69.5 mV       70.0 mV       13, -0.35 % (+1.89 %)      72.9 ns
==================  ========================  ============  ============  =========================  ==========

Settling and the trim hold at every crossing. At the three fast, hot crossings the binary
unit's switch sets margin_mv (the unary switch keeps 45.5, 46.1 and 19.2 mV) and the bias
cell's replica cascode sets bias_margin_mv. Both rows are taken at trim 31, where the outputs sit
higher than at the codes 16, 4 and 4 that the search picks there. The switch's margin does not
depend on VC, since the tail sits one switch Vsg above the switch's gate, so only a weaker
switch helps. A quarter of the unary switch's W/L gave 40 mV at fast_low_res_high, but left
the unary cascode 3 mV at slow, and the binary switch can't grow past 4.8 um of length in its
unit. These misses stand in signoff/pending.

The trim search starts with KLU and goes on with Sparse after a failure, because Sparse stalled
in source stepping at slow_res_low while KLU failed some CI samples where Sparse holds. Each
full scale of the search comes from one sweep, an operating point at code 0 and then the static
circuit's three make-before-break points to code 1023.

Output coupling
---------------

The outputs leave each unary cell on Metal2 row buses (OUTP at 13.3 um, OUTN at 9.5 um in the
cell) and rise on Metal3 column tracks. The group's cascode bus VC runs 0.78 um above the OUTP
bus, so it coupled about 8 fF to OUTP and under 0.7 fF to OUTN, and a step of the output moved
every group's VC together. A VDDA shield, 0.2 um of Metal2, now runs between the two buses in
every row, tied to the VDDA tracks of the dummy columns, where no output bus runs. The column
tracks were in the order VDDA, OUTP, OUTN, then the switch pairs, so the SP
line of the row-0 and row-4 cells ran beside OUTN along the array. They are now OUTP, OUTN, VDDA,
then the switch pairs, so VDDA lies between the outputs and every switch track.

benches/coupling.tcl reads the extracted core's capacitors and prints two figures:
bias_coupling_ff, the largest abs(C(net, OUTP) - C(net, OUTN)) over the sixteen VG and VC nets,
and switch_coupling_ff, the largest abs((C(SP, OUTP) - C(SN, OUTP)) - (C(SP, OUTN) - C(SN, OUTN)))
over the 63 unary pairs and four binary bits (signoff sim signoff/hunt_octal.toml coupling
--corner tt, commit 5b6e95e):

=================================  ==================  ==================  =========
Figure                             Before              Now                 Limit
=================================  ==================  ==================  =========
bias_coupling_ff                   8.06 fF (VC00)      2.92 fF (VG31)      1 fF
VC nets, largest                   8.06 fF             under 0.1 fF
switch_coupling_ff                 9.23 fF (SP39)      7.15 fF (BP3)       1 fF
Unary pairs, largest               9.23 fF             1.17 fF
=================================  ==================  ==================  =========

Two causes remain. Every VG net couples 2.1 to 2.9 fF more to OUTN than to OUTP. A VDDA plate on
Metal1 over the top edge of the source's right gate, the nearest VG poly below the OUTN bus, took
only 0.13 fF off, so it was dropped and the path is not yet found. The switch pairs couple
differentially by their layout: each cell's SP stub runs beside the OUTP bus and its SN stub
beside OUTN (0.5 to 1.2 fF), and in the binary block each bit's stubs run beside the output stubs
of its units, 7.15 fF for bit 3, which waits for the binary block's move into the ring. The
three rows stay in signoff/pending with these figures.

The kick bench prints dv_casc_vdda_mv beside dv_casc_mv, the same peak taken on VC against VDDA
(row kick_vdda, 0.5 mV). At tt it gave 0.534 mV, with dv_casc_mv at 1.396 mV against 1.36 mV
before the shield (scripts/run_bench.tcl kick tt 27 1.2, commit 5b6e95e with the transistor
logic). No planted layout fault guards bias_coupling_ff yet, because the row does not pass
without one.

The VDDA feed (one corner pin, a Metal5 column to each bias cell) and the binary block below the
ring are as before, so the VDDA drop calculation and the area figure are not yet redone.

Full scale and supply
---------------------

The fs_supply bench moves both supplies from 1.2 V to 1.08 V and 1.32 V with the trim code
fixed. Full scale moved by -0.18 % and +0.16 % (signoff sim ... fs_supply --corner tt), against
14 %/V before the sinks were cascoded. What is left comes from the trim mirror's PMOS legs,
whose drains see the supply.

================  ==================  ================  ==========
Corner            Untrimmed at 16     After the search  Trim code
================  ==================  ================  ==========
tt                +1.50 %             +0.030 %          14
slow              +11.04 %            -0.374 %          2
fast              -9.54 %             -0.177 %          30
fs, 85 C, 1.2 V   +1.41 %             -0.048 %          14
sf, -40 C, 1.2 V  +1.61 %             +0.091 %          14
================  ==================  ================  ==========

(signoff sim ... trim --samples 0; the mixed corners by make trim CORNER=fs TEMP=85 and make trim
CORNER=sf TEMP=-40). The slow and fast corners carry the loads' sheet resistance
corners, which the trim corrects. The drawn core's current path at code 16 is 1.021, 1.028 and
0.996 of nominal at tt, slow and fast (signoff run signoff/dac_core.toml, extracted core), inside
the window of 0.994 to 1.037 that the trim range can correct at every crossing.

First operating point
---------------------

Before sizing, one unary cell and one bias cell of the first cut were solved at ss, -40 C,
1.08 V with ideal sinks and both outputs held at 0.31 V. That first cut (source 5/6 um, switch
2/0.5 um) gave a source abs(Vt) of 0.419 V at only 0.11 V of overdrive, and a switch Vsg of
0.554 V with its body on VDDA against 0.473 V with its well on its own source. The source was
lengthened to 4/16 um for about 0.2 V of overdrive at this corner, which gave this point:

============================  ===========  ===========  =========
Device                        abs(Vt) (V)  Vsd (V)      Vdsat (V)
============================  ===========  ===========  =========
Source, upper half            0.419        0.053        (linear)
Source, lower half            0.427        0.245        0.148
Cascode                       0.485        0.181        0.091
Switch (body on VDDA)         0.499        0.291        0.127
============================  ===========  ===========  =========

The stack added up as 0.601 + 0.181 + 0.298 = 1.08 V. The present cell keeps the same W/L with
2.4 times the area, and its margins are in the headroom table above.

Transient benches
-----------------

Every transient bench runs the whole DAC: the logic, the latches, the latch clock, the analog
blocks and the loads, with both supplies fed through 2 Ohm. They share benches/fixture.sp, and
each deck includes its own view of dac_logic ahead of it. The power bench takes the kit's
transistor netlists of the synthesised cells (build/logic/dac_logic.spice), because its row
counts the logic's power. The sim, kick and settle benches run the same gate-level netlist
(build/logic/dac_logic.v on the kit's Verilog cell models) in Icarus, as one d_cosim instance
of benches/logic_cosim.sp, and everything from the retiming latches on stays transistors.

============================  ==============================================================
Piece of the d_cosim view     Value
============================  ==============================================================
Image                         build/logic/dac_logic_cosim.vvp (make all, iverilog -g2012)
Inputs                        adc_bridge at VDDD / 2 on CLK, RST_N and D9 to D0
Input load                    the cells' Liberty pin capacitance, 27.7 fF on CLK, 50.9 fF on
                              RST_N, 1.42 fF on each D pin and 2.87 fF on D9
Clock to output               0.45 ns (0.66 ns at 1.08 V, 0.31 ns at 1.32 V)
Outputs                       dac_bridge from 0 to VDDD on U0 to U62 and B0 to B3
Output edges, 0 to 100 %      0.178 ns rise, 0.143 ns fall (0.275 and 0.233 ns at 1.08 V,
                              0.116 and 0.099 ns at 1.32 V)
============================  ==============================================================

The delay is dfrbpq_1 and a21o_1 and the edges are a21o_1 into a latch and its 20 fF of wire
(20 to 80 % divided by 0.6), from the kit's typical, slow and fast Liberty, chosen by VDDD.
The Liberty corners sit at 25, 125 and -40 C, so the slow and fast values are only near our
-40 and 85 C corners. The latches retime every output 15.4 to 17.0 ns after the edge at the
three corners (Logic through the stock flow), so neither number reaches a figure directly. The
logic draws no current from VDDD in these decks, so its supply bounce and its share of the
substrate are missing there, while the latches, the latch clock and the decoupling still load
VDDD.

Three things about d_cosim had to be found by running it:

- ngspice's Icarus shim passes every Verilog port as one 32-bit word. A single 67-bit output
  port lost its upper bits and the run made no progress after the first rising clock edge
  (3 us of the logic alone did not finish in 60 s), so benches/logic_cosim.v gives the outputs
  as three ports of 32, 31 and 4 bits. The SPICE instance still lists one input and one output
  vector, the first Verilog bit of each port first.
- Any XSPICE device makes ngspice set trtol to 1, which would undo the fixture's 3. The three
  decks set xtrtol = 3 before tran.
- d_cosim gives its outputs only once the transient starts, so the initial solution has every
  U and B pin at 0 and the reset code 512 arrives at about 1 ns. The transistor logic starts
  from 512. Every deck has at least one update of lead-in before its first judged update.

The vvp image is found through $ROOT in the deck's .model line, which signoff links into each
run folder and scripts/run_bench.tcl replaces with the project's path. The figures at tt moved
by less than 0.3 % (signoff sim signoff/hunt_octal.toml BENCH --corner tt, transistor logic at
commit f4acc5b, d_cosim at commit e696ea3):

============================  ===============  ===============  ================
Figure                        Transistors      d_cosim          Change
============================  ===============  ===============  ================
sim, max_error_lsb            0.067314         0.067343         +0.04 %
kick, dv_casc_mv              1.3653           1.3624           -0.21 %
settle, t_settle_ns           68.576           68.541           -0.05 %
============================  ===============  ===============  ================

At slow, settling came out 72.8312 ns with d_cosim against 72.8849 ns with the transistor logic
(-0.07 %, scripts/run_bench.tcl settle ss -40 1.08 with its post script at commits e696ea3 and
f4acc5b). At fast it came out 64.68 ns with d_cosim (ff 85 1.32, commit e696ea3) against
64.7 ns with the transistor logic in the clean-clone run at commit 51052eb below. The kick at
fast came out 1.55492 mV with d_cosim and the two-update lead-in (scripts/run_bench.tcl kick ff
85 1.32 with its post script, commit a99407c) against 1.55 mV in that run.

A run of the OSDI models in ngspice 45 ends at the first Newton attempt that fails, because the
retry evaluates the devices at the failed iterate and never recovers. We met such stops at the
latch clock's switching (13 to 14 ns after a clock edge), at the falling CLKD and at the
stimulus buffers' edges. The fixture now uses Gear integration with reltol = 1e-4, a
truncation-error factor of 3, KLU and the 10 pF supply decoupling. The attempts that led there
are listed under the design failures below.

No solver aid may move a figure by more than 0.01 %. benches/bench_aids.tcl solves the static
circuit's full scale (code 0, then make-before-break to code 1023) once with the static benches'
options and once with each aid of the transient fixture. At tt (scripts/run_bench.tcl bench_aids
tt 27 1.2, on the design before the switch and bias changes) the full scale is 0.498394 V, and reltol = 1e-4 and Gear
with trtol = 3 moved it by less than 0.0001 %. The 10 GOhm shunt from every node to ground that
the fixture used to carry (rshunt) moved it by -0.216 %, because every node near a volt leaks a
few tens of pA, so it went. Without it the kick deck at tt took 22,723 Newton iterations and
4,691 accepted time points, against 22,569 and 4,686 with it. The clean-clone run at commit
51052eb, without any shunt, then stopped the sim deck at slow with "timestep too small" at
4.0 us, and one static sweep (slow, sample 7) went singular at its first operating point and
gave 1031 LSB. A shunt of 10 TOhm, a thousand times weaker, moves the present design's full scale (0.502847 V at tt) by -0.0002 %, against -0.279 % for 10 GOhm (bench_aids at tt with only its shunt variants, because on the present design the reltol
variant's sweep had not finished after 6 CPU-minutes and was stopped), and it carried that
sample's
sweep through (INL 0.317, DNL 0.158 LSB, its ngspice deck rerun with the option added), so the
transient fixture and the linearity bench carry it. With it, signoff sim signoff/hunt_octal.toml
linearity (all thirty samples, commit 753b9f1) gave INL 0.14 to 0.29, 0.16 to 0.33 and 0.13 to
0.27 LSB and DNL 0.09 to 0.18, 0.10 to 0.21 and 0.08 to 0.16 LSB at tt, slow and fast. The slow
sim deck of that run, rerun with the option added, still stopped with "timestep too small" at
node vdda, at 12.0 us with 10 TOhm and at 13.0 us with 1 TOhm, against 4.0 us without a shunt.
Each stop came just after a capturing edge (12.0103 us in the 10 TOhm run), where the latch
clock's first stage ramps its 0.1 pF slowly into an inverter. The sim deck now carries
breakpoints every nanosecond for 30 ns after every capturing edge, from the same kind of guard
source as the settle deck. With it the slow deck ran to its end, max_error_lsb 0.0835 LSB, and
tt and fast gave 0.0673 and 0.0514 LSB, the tt figure as before the guard (scripts/run_bench.tcl
sim at each corner with benches/sim_post.tcl, transistor logic, commit 7f3b846). The guard cost
the slow run about a quarter more CPU time, 17.1 CPU-minutes against about 13.7 to the same
point without it.

The settle bench caps the time step at 1 ns for 450 ns after the 511 to 512 edge, with
breakpoints of a source that drives only its own resistor, so that the band crossing is not
interpolated across a long step. Its deck ends with the update of the step, whose last 100 ns
give the settled level (a second update at 512 was dropped: 71.94 ns at tt with and without it,
signoff sim ... settle --corner tt). The power bench runs 32 updates of a sine of 15 cycles
(937.5 kHz), which is coherent, so its average needs no window, and the same run serves the
model_dynamic row (Model against the whole DAC). It gave 98.37 uW (scripts/run_bench.tcl power tt
27 1.2, commit 795dd11), against 98.4 uW for the earlier 11 updates of 5 cycles (909 kHz).

The power bench alone gives the logic the routed design's wire loads. It includes
build/logic/dac_logic_loads.spice, one capacitor per net of the synthesised netlist, which
scripts/logic_loads.tcl writes from the routed design's SPEF. make all builds it and runs the
flow first when the SPEF is older than the RTL, the flow files or the flow scripts. The flow
synthesises dac_logic on its own, so only the ports are nets of both netlists, and the loads are
an estimate:

* a port gets the wire of its routed net and of the nets that the flow's buffers hang on it, and
  those buffers' input capacitance from the typical Liberty (CLK gets its clock tree's);
* an internal net gets the routed internal nets' mean load per sink pin, 1.33 fF, times its own
  sink pins;
* the two tie nets get nothing, since they never switch.

That puts 815 fF on 109 nets, 540 fF on the ports and 275 fF inside, where the routed design
has 606 fF of wire and 98 buffers. The buffers are loads here, but their own switching is not
simulated. With the loads the power at tt went from 98.38 to 99.11 uW, all of it on VDDD
(8.38 to 9.11 uW), while VDDA stayed at 90.00 uW (signoff sim ... power --corner tt at commits
91eb699 and effcfde, 499 and 506 CPU-seconds).

The kick bench runs the two groups that keep a run of 32 cells (Switching order): 128 to 640 and back for g10, a bridge
step to 368, then 368 to 880 and back for g01, seven updates with the lead-in. The bridge step
switches cells of g01 and is not judged.

Each deck starts with a lead-in of updates that no figure reads. Reset loads 512, so the sim
deck, whose lead-in code is 512, needs only one update before the first listed one,
and the settle and kick decks need two, one to step from 512 to their first code (511 and 128)
and one to settle there. The lead-in was four updates in every deck. Cutting it moved no
figure by more than 0.005 % (scripts/run_bench.tcl BENCH tt 27 1.2 with its post script on
the stimulus of commit a99407c, against the four-update decks at commit e696ea3 in signoff sim,
with the logic in d_cosim, and for power against scripts/run_bench.tcl power tt 27 1.2 at
commit f4acc5b, both with the transistor logic):

==============  ===========  ==============  ==============  ==========
Bench           Lead-in      Four updates    Shorter         Change
==============  ===========  ==============  ==============  ==========
sim             1            0.067343 LSB    0.0673397 LSB   -0.005 %
kick            2            1.3624 mV       1.36234 mV      -0.004 %
settle          2            68.541 ns       68.5387 ns      -0.003 %
power           1            98.3756 uW      98.3757 uW      +0.0001 %
==============  ===========  ==============  ==============  ==========

The power deck still has four updates of lead-in at 512, because its run also serves the
model_dynamic row, whose agreement was measured with four (the row in the table was measured on
the earlier 11-update sine).

No listed update was dropped, so every code step that a row names is still in its deck. The
tail after the last update stays a full period, because the settle and power figures read
the end of it and the kick figure reads up to the next edge.

The run of .ci/run on a clean clone at commit 51052eb, with the extracted core and no shunt,
gave (the slow sim deck stopped, see above):

==============================  ===========  ===========  ===========  ==========
Figure                          tt           slow         fast         Limit
==============================  ===========  ===========  ===========  ==========
sim, max_error_lsb              0.067        stopped      0.051        0.5
settle, t_settle_ns             67.5         72.9         64.7         400
kick, dv_casc_mv                1.36         1.05         1.55         2
power, p_uw                     98.4                                   140
==============================  ===========  ===========  ===========  ==========

Of the 98.4 uW, VDDA draws 90.0 uW and VDDD 8.4 uW.

The kick is largest on g01's falling step at every corner. With the searched order and the
bias cell as it was (0.86 pF on VC, 0.6 pF on VG) g01 kicked 2.02 mV at fast, over the row,
while g10 kicked 1.35 mV. A probe of that run showed VDDA dipping 1.3 mV in each 32-cell step and
g01's VC moving 1.05 mV against VDDA, against 0.87 mV for g10 (scripts/run_bench.tcl kick at
fast, with VDDA and the outputs saved in a scratch copy of the deck). Both capacitors now hold
VC, and with the switches at half their W/L the same step gives 1.55 mV (design failures, Kick
of the searched order).

Before the present order, the full sim deck (105 updates, every multiple of 16 through the
logic) ran to its end at the kit's mixed corners, about 140 CPU-minutes each beside other runs:
max_error_lsb = 0.079 LSB at ss, -40 C, 1.2 V (make sim CORNER=ss TEMP=-40) and 0.062 LSB at fs,
85 C, 1.2 V (make sim CORNER=fs TEMP=85).

Static sweep
------------

The linearity bench sweeps all 1024 codes in three points a code. From code k, every switch
that conducts at k or k + 1 is turned on, then the switches that turn off between the codes go
to 0.25 VDDD with every other gate at its k + 1 level, then code k + 1 is solved. Both gates of
a cell are never at mid-supply together, so the tails stay put and no point after the first
operating point needs gmin stepping. The sweep uses KLU and reltol = 1e-5, because at 1e-3 a
group's VG was accepted up to 0.1 mV off, which showed as 0.2 LSB of DNL at the top codes.

Wiring between the decoder and the cells
-----------------------------------------

The linearity bench sets the switch gates itself, so only a transient through the logic sees
the hand-written wiring from the thermometer outputs to the latches. Walking through all 64
multiples of 16 in every CI run costs too much, so scripts/trace_wiring.tcl traces each
thermometer output and binary bit through the latches and the core to its cell and checks it
against the switching order, the cell's group and its own switch nets. tests/wiring_test.tcl
runs it on the project (78 paths, no mismatch) and on patched copies, among them the latch of
cell 5 wired to output 6, which it reports. The full walk stays in make sim.

Model
-----

The real-number model (model/dac_analog_model.sv, with dac_logic in model/hunt_octal_model.sv)
holds the 67 retiming latches, the 63 unary cells, the four binary bits and the two loads. The
latches open t_d after the capturing edge. At each opening the model computes the update's mean
differential output:

* every cell's current, scaled by the trim code as (0.88 + 0.0075 k) / (0.88 + 0.0075 x 16), is
  steered to OUTP when the cell is on and to OUTN when it is off;
* each output is V = I / (1 / R + G), where R is its load and G the sum of the output
  conductances of the cells steered to it;
* a switching term adds (a_rise x N_rise + a_fall x N_fall + b_rise x B_rise + b_fall x
  B_fall) / T + c, where N counts the unary cells switched each way in this update and B the
  binary LSBs (bit k counts 2^k).

The model bench (benches/model.tcl) takes every parameter from the same corner and mismatch
sample that signoff gives it:

* The static sweep of the linearity bench (same circuit, so the same draws) with both outputs
  kept. Each cell's current follows from the outputs at codes 16j and 16(j + 1), and each bit's
  from codes 1, 2, 4 and 8 against code 0. A 10 uA probe into each output at codes 0 and 1023
  gives R and G. Each probe point continues from a solved point at the same code, because fresh
  operating points with the probes on failed at the slow corner. The probed G holds the load's
  own voltage coefficient too, so it can come out slightly negative, and we keep it as measured.
  Only on the mismatch samples at typical, where model_agrees compares the model's INL with the
  transistors', and in runs outside signoff (make sfdr, make model-check), does the sweep take
  all 1024 codes. At slow and fast, and for the nominal part at typical, it takes the 69 codes
  that fix the currents (0, 1, 2, 4, 8, the multiples of 16 and 1023), in about a tenth of the
  time.
* A dynamic run of the analog part (trim mirror, distribution, drawn core, latch clock and
  loads) through 15 codes, one update each, described below. The mean of each update, from one
  latch opening to the next, less the static level that the model's own static part gives at
  its code, is fitted by least squares for the five coefficients.

The model then runs in Icarus over 4096 updates of a full-scale sine of 1945 cycles
(949.7 kHz), which is coherent, so the spectrum needs no window, and over every code held for
six updates.

SFDR
~~~~

A DAC's output holds each update for the whole period, so its spectrum is the spectrum of the
update values weighted by the zero-order hold's sin(x) / x, with x = pi f / 2 MHz. The bench
takes sfdr_db on that held output: the power of each bin of the 4096-update record is weighted
by (sin x / x)^2 before the fundamental is compared with the largest other bin from DC
(excluded) up to 1 MHz. At 949.7 kHz the hold takes 3.5 dB off the fundamental, while a spur
near DC keeps its size, so a spur at the second harmonic (folded to 100.6 kHz) counts 3.5 dB more
than in the update values alone. The bench prints the figure of the update values beside it as
sfdr_average_db. Every SFDR figure in this document before commit 795dd11 is of the update
values.

Dynamic fit
~~~~~~~~~~~

The dynamic run switches only the cells of one code window, so that it stays short. Its codes
all lie between 448 and 591, which switch unary cells 28 to 35 (in groups g31, g00, g30, g21
and g11) and the four bits. Each of these twelve inputs has a kit buffer and a retiming latch of
its own, and the latch drives its cell's switches as in the whole DAC. The 23 cells below the
window stay on and the 32 above it stay off, with their switch gates tied to the levels that a
holding latch gives. Only cells that never switch are tied: ideal drives on switching cells
misplaced their edges in an earlier attempt (Simulation cost). The codes are:

==================================  ========================================================
Updates                             Codes
==================================  ========================================================
Start (a row of zeros but c)        512
Bits alone                          527, 512 (all four each way), 520 (bit 3), 517 (bit 3
                                    down, bits 2 and 0 up)
Unary steps                         533 (one cell), 581 (three), 453 (eight down), 453 (held)
Sine at 949.7 kHz, 71 LSB           582, 451, 589, 448, 589, 452
==================================  ========================================================

The sine updates are taken from the model's own 1945-cycle sine at a seventh of full scale, so
none of them is on the model_dynamic segment below.

At typical without mismatch (SIGNOFF_CORNER=tt tclsh scripts/run_bench.tcl model tt 27 1.2,
sparse sweep, commit 795dd11) the fit gives:

=====================================  ================  ========================================
Figure                                 Value             Meaning
=====================================  ================  ========================================
a_rise, a_fall                         -1.267e-10,       about 0.53 LSB a cell, the output pole's
                                       +1.260e-10 V s    lag, 0.6 % apart
b_rise, b_fall                         -1.680e-11,       2.1 times a unary cell's share per LSB
                                       +1.653e-11 V s
fit_condition                          3.5               columns scaled to unit length
dynamic_fit_lsb                        0.054             largest residual
fit_left_out_lsb                       0.097             largest miss of an update left out
dynamic_largest_lsb                    5.0               largest dynamic error fitted
held_level_lsb                         0.0006            level at the end of the held update
=====================================  ================  ========================================

The binary bits switch about twice as hard per LSB as the unary cells. The earlier model gave a
bit 1/16 of a unary cell's term, because its dynamic run switched the bits only together with
48 or more unary cells, and so missed binary steps by about half (the model review measured 512 to 527
at -1.19 LSB in the transistors against -0.54 LSB in the model).

We tried three fits, each checked against the whole DAC on the model_dynamic segment (power.dat
of scripts/run_bench.tcl power tt 27 1.2 at commit 795dd11, with each fit's parameters):

1. A window of 16 cells (codes 384 to 655, twenty latches) and 22 updates, with the earlier
   group term (each group's switching times its swing, with a memory) and tail term, their
   memories searched on a grid and refined by golden sections. fit_condition was 13.8 with all
   seven columns, the residual 0.12 LSB and the worst left-out update 0.26 LSB, but the group
   term alone set a second harmonic that put the held SFDR at 53.9 dB. Each update left out in
   turn moved it from 45.0 to 63.9 dB. Against the whole DAC the model's second harmonic came
   out 0.402 LSB against 0.216 LSB, so model_dynamic would read 0.185 LSB. The run took 262
   CPU-seconds on the working tree before commit 795dd11.
2. The same run without the group and tail terms: fit_condition 3.5 and the same residual
   (0.107 LSB), so the data does not identify either term, and model_dynamic 0.053 LSB with a
   held SFDR of 75.8 dB. The tail term alone, fitted with its memory at 0.94, moved neither
   figure. Neither term is in the model now.
3. The window of 8 cells and 15 updates above, with the five terms: model_dynamic 0.056 LSB
   (second harmonic 0.272 against 0.216 LSB, third 0.145 against 0.200 LSB) and a held SFDR of
   75.0 dB, in 147 CPU-seconds for the whole bench.

The dynamic run takes 131 s (5436 accepted time points, 24,920 iterations) on a machine shared
with other runs, against about a minute for the old run of seven updates, so the model bench
costs about 1.4 CPU-minutes more than before in each of its 31 runs. The cost is in the drawn
core, which holds every cell of the array even when only eight of them switch. A run on the
cells of one group alone would be cheaper, but the held cells set the output levels at which
the switches work, and we have not tried it.

Model against the whole DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power bench (benches/power.tcl) runs the whole DAC through the real logic (the transient
fixture with the synthesised netlist) on 32 updates of a full-scale sine of 15 cycles
(937.5 kHz) after a lead-in of four updates at 512, for the power row. It then fits the model at
the same corner, as the model bench does, and runs it on the same codes after the same lead-in.
Both records are taken as update means from one latch opening to the next. The row
model_dynamic takes the larger of the differences between the two records' second and third
harmonic amplitudes on the held output (bins 2 and 13 of 32, folded), in LSB. With the hold the
fundamental at 937.5 kHz is 345.7 LSB, so -60 dBc is 0.35 LSB; the update means carry the output
pole's lag as well, which brings the whole DAC's to 322.8 LSB. The bench prints the largest
update difference beside it as dynamic_update_lsb, and writes each update's pair to
dynamic_updates.dat.

The whole DAC's transient of the 36 updates (scripts/run_bench.tcl power tt 27 1.2, commit
795dd11) took 1328 CPU-seconds (16,472 accepted time points, 79,542 iterations) and gave
98.37 uW. Its harmonics on the held output are 0.216 LSB (second) and 0.200 LSB (third), about
-63.5 dBc. The model of the fit above misses its update means by up to 1.39 LSB. The misses
alternate with the step and grow faster than the step does (0.12 LSB after 30 cells, 0.59 after
49 and 0.86 after 63 with the fit of attempt 2), so the output pole's lag is larger for a
full-scale step than the window's steps of up to eight cells show. That error is odd in the
step and moves mostly the fundamental and the third harmonic. make model-check still compares
the model bench's fit with the power bench's run, over the same 32 updates. scripts/run_bench.tcl
power runs benches/power.sp alone (the transistors, without the model), as make model-check
does.

Model figures
~~~~~~~~~~~~~

With the fit above and the held-output SFDR, at commit 795dd11:

============================  ===================  ===================  ===================  ======
Figure                        tt, ten samples      slow, samples 1, 2   fast, samples 1, 2   Limit
============================  ===================  ===================  ===================  ======
sfdr_db (held output)         70.4 to 75.1 dB      68.4, 70.9 dB        71.0, 72.1 dB        60
sfdr_average_db               72.8 to 76.1 dB      71.9, 74.4 dB        73.9, 74.5 dB
inl_gap_lsb                   0.0003 to 0.012      0.009, 0.006         0.0003, 0.0005       0.2
fit_condition                 3.51                 3.51                 3.51
fit_left_out_lsb              0.095 to 0.098       0.095, 0.093         0.107, 0.107
============================  ===================  ===================  ===================  ======

The tt column and the nominal part (sfdr_typical 75.0 dB, sfdr_average_db 76.0 dB) come from
signoff sim signoff/hunt_octal.toml model --corner tt, which took 2295 CPU-seconds for its
eleven runs (about 209 s a run, of which the dynamic run took 111 to 140 s). The slow and fast
columns come from scripts/run_bench.tcl -seed N model ss -40 1.08 and ff 85 1.32, N = 1 and 2,
which take the full sweep because they run outside signoff (183 to 197 CPU-seconds a run, the dynamic run 112 to 121 s). Every row is met,
sfdr_stretch too. With each update of the dynamic run left out in turn, the held SFDR of the
nominal part stays between 70.9 and 75.1 dB (each fit run in Icarus on the model
bench's folder), against 55.4 to 78.0 dB with the earlier fit.

signoff sim signoff/hunt_octal.toml power --corner tt (1384 CPU-seconds, 23 minutes, the
transient 1246 s) gave p_uw = 98.37 uW (VDDA 90.00, VDDD 8.37) and dynamic_harmonic_lsb =
0.056 LSB against the 0.1 of model_dynamic, with dynamic_update_lsb = 1.39 LSB. The planted sink
fault (tests/faults/sink_stack_short.patch on a copy of the tree, then signoff sim ... model
--corner tt --samples 0, 131 CPU-seconds) takes sfdr_typical to 43.9 dB, so the row fails as it
must. The fault reruns the model bench only, not the power bench's transient.

Logic netlists
--------------

scripts/synth.tcl maps dac_logic onto sg13g2_stdcell, and scripts/verilog_to_spice.tcl turns the
mapped netlist into the subcircuit that the transistor benches include
(build/logic/dac_logic.spice). The script runs inside Yosys. It writes a blackbox stub of every
kit cell whose ports follow the cell's .subckt line in the kit's SPICE library, reads the netlist
against the stubs and lets write_spice write the instances, which then come out in the kit's
port order. write_spice leaves the supply pins open as nets _NC0, _NC1 and so on. The script
renames them to VDDD and VSSD, renames the ports to the benches' pins (d.9 to D9) and joins the
two nets of an assign. It stops on a signal pin that is open or tied to a constant, on a cell
that the kit lacks and on two ports joined together (tests/verilog_to_spice_test.tcl). Note that
write_spice numbers the instances (X0, X1 and so on) and drops their Verilog names.

This replaced a Verilog parser of our own. We compared the two netlists of one synthesis once,
with a script that matches instances by cell and connections outward from the ports. Both hold
99 instances (73 a21o_1, 10 dfrbpq_1, 4 each of and2_1, inv_1 and or2_1, 2 o21ai_1, one tiehi
and one tielo) on 113 nets with 572 pin connections, every instance found its match, and the 81
pins are in the same order. The settle bench gave 68.576 ns at tt with either netlist (signoff
sim ... settle --corner tt at commits 91eb699 and fcbacfc), and the two runs' 3785 output points
differ by at most 1.1 nV.

The same script converts the routed netlist of the flow (build/logic/dac_logic_routed.spice,
233 instances, made by make all).

Logic verification
------------------

The synthesised netlist of dac_logic runs in Icarus 13 on the kit's Verilog cell models, whose
path delays are all zero, so no corner bears on the result (scripts/logic_bench.tcl, make
logic). Icarus 12, which is also on this machine, leaves the flops' timing-check copies of
clock, data and reset undriven, and the script stops when it sees that warning.

The self-checking bench (benches/logic_tb.sv) clocks the netlist at 500 ns and changes the data
on the falling edge. Its 67 outputs drive the model's analog part. Every output is compared
with the level that the code gives (a thermometer of D9 to D4, and D3 to D0) 100 ns after each
capturing edge, for all 1024 codes in order and then twice in an order shuffled from a fixed
seed. Reset is asserted six times in the middle of a run, and the outputs must show the levels
of 512 1 ns later and hold them through three clock edges and the release. That makes 3121
checks, and every output bit that differs counts as one mismatch.

The bench also checks the model's output. After the ramp it draws the straight line through the
model's outp - outn at codes 0 and 1023, and every output of the ramp and of the shuffled codes
(3072 in all) must then lie within 0.01 LSB of that line at its code. At its design values the
model is exactly linear, so the line is the model's own gain and offset, and the largest error
was 2.3e-13 LSB. An output further off counts as one mismatch.

The reset test (benches/reset_tb.sv) holds clock and data at x and asserts reset. Every output
must then be 0 or 1 and equal to the levels of 512. All 67 outputs read x before reset, and the
script fails if none does, because the test could not then see an unknown. With the reset of
one flop tied off in a scratch copy of the netlist, the test counted 1 unknown output for D4
and 32 for D9.

Both figures are 0, and both benches take about 1 s of CPU. The planted fault
logic_row_off_by_one takes row line R3 from the next row. On a patched copy of the work tree the
bench counted 384 level mismatches and 384 output errors, 768 in all (scripts/logic_bench.tcl at
commit 24099e8).

scripts/flow.tcl runs both benches on the routed netlist too (6_final.v, with the flow's 98
buffers and 38 tie cells), and stops when either counts anything. Both counted 0 (signoff sim
... flow --corner tt at commit 3287ead).

Logic through the stock flow
----------------------------

make flow runs scripts/flow.tcl, which runs the kit's stock OpenROAD flow
(OpenROAD-flow-scripts, platform ihp-sg13g2) from scratch into build/flow with flow/config.mk.
Yosys reads rtl/dac_logic.sv through read_slang and keeps the local decode modules apart. The
flow repairs at the slow and fast corners together, with the fanout limit of 8 on the clock
tree, routing tracks on the cells' own grid and fill without decap cells. The script then reads
the routed design's violations (detailed-route DRC errors and antenna nets) and times the final
design once for each corner in openroad, with the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty, the flow's extracted parasitics (one RC corner) and a 5 % derate.

The constraints in flow/dac_logic.sdc state the latch window against CLK (500 ns, 50 % duty).
The latches open t_open after CLK rises and close t_close after it falls. make latch-window
(scripts/latch_window.tcl) runs benches/latch_window.sp at tt, slow and fast and writes
build/latch_window.txt. The deck holds the latch clock with its 250 fF of wire and the 67
latches on CLKD, and the logic beside it on CLK, which a kit buffer drives from a 1 ns edge as
in the transient fixture. Both delays are taken from the clk pin, which the register's clock
shares, so the buffer's own delay moves the launch and the latches alike. Taken from the
buffer's input instead, the slow corner's delays are 17.58 and 17.60 ns.

=======  ==========  ===========  ======================  =================================
Corner   t_open      t_close      Pin buffer, rise/fall   Analysis time, Newton iterations
=======  ==========  ===========  ======================  =================================
tt       15.82 ns    13.91 ns     0.39 / 0.33 ns          226 s, 21,537
slow     16.98 ns    17.08 ns     0.61 / 0.51 ns          234 s, 21,314
fast     15.40 ns    12.18 ns     0.28 / 0.24 ns          227 s, 21,282
=======  ==========  ===========  ======================  =================================

The SDC takes the earliest opening (15.40 ns, fast) for setup and the latest closing (17.08 ns,
slow) for hold (make latch-window at commit 3287ead). Each run accepted about 9,300 time
points.

============================  ==========================================================
Constraint                    Value
============================  ==========================================================
Outputs, max delay            500 - 15.40 = 484.60 ns, so every level settles before CLKD rises
Outputs, min delay            250 - 17.08 = 232.92 ns, so no level moves before CLKD falls
Output load                   22 fF (latch input about 2 fF, wire 20 fF)
D and RST_N, input delay      375 ns max (valid a quarter period before the edge), 2 ns min
Driver of CLK, D and RST_N    sg13g2_buf_2
============================  ==========================================================

One run of the committed design (signoff sim ... flow --corner tt at commit 3287ead) gave no
violation, a worst setup slack of 13.42 ns (slow, 14.57 ns at fast) and a worst hold slack of
1.81 ns (slow, 1.92 ns at fast). Setup is limited by the register to an output through the
column decoder, and hold by the 2 ns minimum input delay at the register's pins. The routed
block is 106.8 x 106.8 um with 233 cells. The run takes about 57 CPU-seconds, the logic bench
on the routed netlist included.

Design failures
---------------

Static sweep in gmin stepping
  The first sweep set the gates straight from the code and took over 30 minutes. The next one
  moved every toggling gate linearly between codes, which put both gates of a cell near
  VDDD/2, lifted the tail from about 0.48 V to 0.98 V and dropped the cascode and source out
  of saturation, so nearly every point fell back to gmin stepping. The make-before-break sweep
  above fixed it. Sparse 1.3 also spent 104 s of a 229 s sweep factoring at the fast corner,
  against 5 s with KLU.

Group spread from weak-inversion sinks
  The first bias_dist sinks ran in weak inversion (Vgs 0.249 V against a Vt of 0.199 V), so a
  1 mV offset moved a whole group by 1.74 %. One sample gave a group spread of 0.46 % and INL
  of 0.97 LSB at tt and 1.23 LSB at slow, where INL at codes 256 and 768 is 32 times the
  difference of the left and right groups' errors. The sinks now run in strong inversion with
  1600 um2 each, the replica has 768 um2 and the unary source 154 um2. The measured group
  spread is 0.12 %.

Full scale followed the supply
  With the sinks' drains at VG and VC and the diode they mirror at 0.25 V, full scale moved by
  about 14 %/V. A long stack alone did not help enough: a 40 um NMOS stack still changed by
  7 %/V with its drain. The VG sinks are now cascoded from NCAS, and the reference is a
  cascoded diode of the same density, so both stacks sit at the same drain voltage.

Source stacks short of saturation
  With the VC sinks at 0.3 uA, VC rose and the drain-side device of each source stack kept only
  22 mV (11 mV in a binary unit) at tt. The VC sinks went to 0.5 uA, which lowered VC by about
  85 mV and balanced the source against the cascode (98, 65 and 63 mV least margin).

Binary switch density
  The binary unit's switch ran at a quarter of the unary switch's current density, so its tail
  sat 83 mV lower and kept 3 mV of margin at the fast corner. Its switches are now 0.3/4.8 um,
  the unary density.

Transient stops with OSDI models
  The sim, kick, power and settle benches stopped with "timestep too small" at clock and data
  edges, naming VDDA as the node. The attempts, each a run of the failing deck:

  1. Trapezoidal damping, cshunt, a larger itl4, a larger gmin and 3.75 pF on each supply
     (first design). None removed the stops.
  2. Supplies fed through 1 mOhm instead of 2 Ohm. The kick bench at typical ran through, but
     the sim bench still stopped, and supply bounce was no longer simulated.
  3. A charge tolerance of 1e-16. It carried some runs further and doubled the time points.
  4. Gear with reltol = 1e-4 and KLU. It ran the sim bench of the first design to its end at
     typical, but with 2 Ohm supplies the kick bench at the fast corner stopped at 2.513 us,
     12.9 ns after a clock edge, at the latch clock's switching. itl4 = 50 and 200 did not
     move the stop.
  5. Breakpoints every 0.25 ns through 6 to 26 ns after each clock edge. The run passed that
     edge but stopped at a stimulus buffer's edge later, and each update took about twice as
     long, because ngspice cuts the step to a tenth at every breakpoint.
  6. A shunt of 10 GOhm from every node to ground (rshunt). The kick deck passed 2.513 us, but
     the sim deck at typical stopped at 4.514 us. 1 GOhm and 100 MOhm stopped earlier, as did
     Gear of first order, and cshunt of 1 fF stopped at a buffer edge.
  7. 10 pF from each supply to ground, with the shunt. The sim deck at typical ran past every
     earlier stop, and 1 mOhm supplies without the decoupling stopped where 2 Ohm did. The
     decoupling is now part of the macro (supply_decap). Later runs still stopped, at the
     latch clock and at the stimulus buffers' edges.
  8. trtol = 1. Runs passed more edges (the kick bench at fast ran its 16 updates), at about
     twice the cost an update. The remaining stops were where a data edge met the falling clock,
     so data now changes a quarter period before its capturing edge.
  9. Data edges alone then stopped runs (sim at tt at 3.375 us, at fast at 4.375 us). Every
     stimulus edge now has three inner breakpoints, which cap the step while the buffers switch.
     The sim bench at tt then ran to its end. The other benches are not yet rerun this way.
  10. With the switches resized and both bias-cell capacitors on VC, the slow sim deck stopped
      again 10 ns after capturing edges (4.0 us without a shunt, 12.0 us with 10 TOhm). One
      nanosecond breakpoints for 30 ns after each capturing edge carried it to its end
      (Transient benches).

Full scale 16 % high before trim
  The first trim run found the untrimmed full scale 15.9 % high at trim code 16, because the
  weak-inversion sinks at 0.6 V carried 15 % more than their diode at 0.26 V. That was first
  corrected by the diode's width and is now removed at its cause by the cascoded sinks.

Latch clock delay uneven
  The first delay stage had equal widths and a low threshold, which gave 22.7 ns on the rising
  edge and 12.5 ns on the falling edge. It was redrawn with long-channel devices into a 0.1 pF
  MIM capacitor, which gives 15.8, 16.9 and 15.4 ns at tt, ss -40 C 1.08 V and ff 85 C 1.32 V
  (ngspice, 0.5 pF load).

Logic synthesis lost its structure
  read_slang flattens while it elaborates and ignored keep_hierarchy, so the tied inputs of the
  binary bits' matched-delay gates were folded away. The script reads with --keep-hierarchy,
  reads the Liberty file for pin directions, and flattens only after mapping.

Trim search stopped on a warning
  The search treated ngspice's "Warning: singular matrix" as a failure. ngspice prints it on its
  first Newton attempt of an operating point before gmin stepping solves it. The warning is now
  accepted, and a failed operating point still shows as an error.

Vectors lost between operating points
  In the fs_supply deck, a vector made with let after one op was gone after the next, because
  each op opens a new plot. The deck now makes its vectors before the first analysis, in the
  constant plot, and indexes them.

Configuration of the drawn core incomplete on a clean clone
  The dac_core entry named only its extracted netlist. Rows judged at more than one corner
  also read the cell's schematic, which signoff looked for under build/cells, where only an
  earlier local build had left one. A clean clone stopped every such row with "no file
  build/cells/dac_core.spice". The entry now names build/core/dac_core.spice, the schematic
  that make builds for LVS.

Model parameters read as garbage
  Icarus 13 can't scan a string variable with $fscanf ("Net arg not a signal"), so every
  parameter line failed. The name is now read into a vector and compared with literals.

Model fit took the static error for memory
  The first dynamic run switched the cells of two groups with the other groups held, so its
  states were no codes, and the static equation missed their settled levels by up to 0.36 LSB.
  Fitted against that equation, the error showed up as a bias state with m = 0.9, and the
  model's INL then missed the transistors' by 0.32 LSB. Fitted against the level just before
  the next opening instead, the fit could no longer see any state carried between updates, and
  make model-check found the model's update averages up to 2.4 LSB off the power run's after
  full-scale steps, where the transistors still sat about 1 LSB off at the end of the update.
  The dynamic run now steps through codes, whose static levels the sweep gives exactly, and the
  model carries a tail of the earlier steps.

Model probes lost to interleaved output
  ngspice's warnings on stderr landed inside a printed number when both went to one file, and
  the bench lost two of thirty runs. An operating point that needed source stepping after gmin
  stepping also counted as failed. The bench now keeps the two streams apart and fails only when
  source stepping fails. Fresh operating points at code 1023 with the probes on then still
  failed at the slow corner (three of ten samples), and one at code 0 fell back to ngspice's
  transient operating point and came out wrong. The probes now turn on inside the main sweep,
  one point before code 0 and after code 1023. One slow sample still needs the transient
  operating point for the sweep's first point, which the linearity bench solves directly, so
  the bench accepts that fallback when ngspice reports it solved, and fails instead when the
  sweep's full scale lies outside 0.4 to 0.6 V, the two loads differ by over 2 % or the probed
  conductance exceeds what 64 cells could give.

Merged fingers shared one width error
  The compaction of the extraction wrote each group of parallel fingers as one instance with
  m, and the kit draws its width error once per instance, so the eight 0.8 um fingers of a
  unary source shared one 0.5 % error. CI's INL, DNL, trim and SFDR samples then carried a
  unary spread of about 0.34 % at slow that the drawn device does not have. The compaction now
  writes the kit's form (w the sum, ng the count), and the matching table above compares both
  netlists.

A bench shunt in the gain
  The transient fixture carried rshunt = 1e10, which takes a few tens of pA from every node and
  0.216 % off full scale, so every transient's gain sat below the static sweep's and the model
  took the difference for a slow tail. The shunt is gone (benches/bench_aids.tcl), and the
  transients run to their ends without it with the same Newton iterations.

Stale cells in an incremental layout build
  Magic loads a cell that is already saved in its folder and paints over it. After a change to
  the drawing, an incremental build kept the old switch widths under the new ones (LVS saw
  W = 1 against 0.5 um), and once a cell's pins were relabelled the extraction joined nets. A
  clean build never showed it. layout/dac_core.tcl now deletes the saved cells first.

Kick of the searched order
  The searched order's right-hand group g01 kicked 2.02 mV at fast on its qualifying step,
  over the 2 mV row, because VDDA dips 1.3 mV in a 32-cell step and the group's own VC moved
  another 1.05 mV against VDDA. The old order never watched a right-hand group. Moving the
  bias cell's second capacitor (0.6 pF) from VG, which already has several picofarads of
  source gates, onto VC took the step to 1.74 mV in a scratch run, and with the switches at half
  their W/L the committed design gives 1.55 mV. A search that made both watched groups share
  one run, which would have shortened the kick deck, found no order better than 56 times the
  group sigma, over the 50 aimed at.

Reference cascode that could not saturate
  With trim_mirror's cascode inside the diode loop, NBIAS had to clear both the stack's and the
  cascode's saturation voltages plus margin, and at fast NBIAS is only 0.33 V, about 210 mV
  short at every stack density tried. The loop now takes its gate from a level-shifted node.
  That rework moved the untrimmed current path to 1.014, 1.014 and 0.985 at tt, slow and fast,
  out of its window at fast, and the reference fingers went from 0.978 to 0.963 um to centre
  it again.

A fault held to a row that already failed
  The first planted fault for the headroom rows moved trim_mirror's cascode drain back onto
  NBIAS and was held to headroom_bias. That row misses at fast without any fault, so signoff
  could not count the fault as caught, because a fault must turn a passing item into a failing
  one. The fault is now the NCAS diode pair drawn 3 um wide instead of 0.3 um, held to the
  headroom row, which passes without it.

Layout
------

dac_core is drawn by layout/dac_core.tcl in Magic, 245.65 x 244.6 um (60,086 um2 against the
plan's 62,500). Each unary cell sits in an 18 um slot of a 10 x 10 grid, the 8 x 8 matrix and a
ring of dummy cells whose terminals are all tied to VDDA. A unary source is sixteen 0.8 um
diffusion strips under shared gates, with the stack's inner nodes strapped in Metal1. The
binary block takes slot (7, 3) and grows 57 um into the ring below it. The bias cells sit four
on each side, level with their own 2 x 4 blocks, with their MIM capacitors stacked over them.
Every gate runs vertically and no unit is mirrored. The layout's problems on the way:

- Magic names a cell after the path it is saved to, so the script works inside build/core.
- The MIM generator draws about the cell's origin whatever the box is, which put both capacitors
  on the bias cell's origin. Each capacitor is now a cell of its own.
- The left and right VG and VC buses overlapped by 0.3 um at the column 3/4 boundary and shorted
  the two groups of a row. LVS found it, and the buses now stop short of each other.
- The dummy cells' shared tail had no contact, so their devices were not all shorted and LVS
  saw 70 extra devices. The tail is now contacted and tied to VDDA.

Simulation cost
---------------

Every run uses one ngspice thread. The table gives the runs of .ci/run on a clean clone at
commit a6915e7, with an empty HOME, on the 8-core machine, where signoff ran eight runs side by
side. A run's time is taken from its folder, from the command file to the last file written;
with one thread a run and no more runs than cores it is close to the run's CPU time, and the
runs add up to 174.8 minutes against the 176.6 CPU-minutes of the whole of .ci/run.

============  ============================  ==================================  ============
Bench         Runs in CI                    One run                             All runs
============  ============================  ==================================  ============
sim           tt, slow, fast (29 updates)   14.1, 14.3, 14.1 min                42.5 min
kick          tt, slow, fast (11 updates)   5.8, 5.7, 5.8 min                   17.2 min
settle        tt, slow, fast (5 updates)    3.5, 3.3, 3.5 min                   10.4 min
power         tt (15 updates)               8.0 min                             8.0 min
linearity     30 samples                    65 s (tt) to 176 s (slow, 2)        43.0 min
headroom      tt, slow, fast                4 to 6 s                            15 s
fs_supply     tt                            18 s                                18 s
(circuit)                                                                       121.6 min
trim          30 samples                    8 s (fast) to 43 s (slow, 4)        6.0 min
model         30 samples and the nominal    123 to 145 s (tt samples), 66 s     46.4 min
              part at tt                    (nominal), 64 to 81 s (slow, fast)
flow          one run                       52 s                                52 s
logic         one run                       2 s                                 2 s
============  ============================  ==================================  ============

The dac_core configuration (DRC, LVS, extraction and the core_path bench) took about half a
minute, and the two planted faults 61 s. One of the thirty trim searches (slow, sample 4) went
on with Sparse after KLU failed. That run of .ci/run took 23.9 minutes and 176.6 CPU-minutes
(time's user and system figures): the circuit benches 121.6 minutes, within the 150 set for
them, and the whole, with the model, the logic and the flow, within the 180 set for it.

The same benches run again are not that fast every time. Two more runs of .ci/run on clean
clones, at commits 5b7b5f4 and 2bd3967, whose benches are those of a6915e7, took 30.5 minutes
and 224.4 CPU-minutes, and 26.9 minutes and 195.6 CPU-minutes, with nothing else running in the
machine. In the first of them every bench took 20 to 25 % longer (sim 1013 to 1057 s a run
against 844 to 858 s; linearity 53.1, model 63.4, kick 21.4, settle 12.8, power 9.9, trim
8.0 minutes in all), so the machine, a virtual one, ran slower for the whole run; in the second
the sim runs took 909 to 952 s. The circuit benches took 149.5 and 133.2 minutes there. So the
150 for the circuit benches held in all three runs, once with almost nothing to spare, and the
180 for the whole held in one run of the three and cannot be counted on. Earlier runs:
180.4 CPU-minutes at commit 7849fdb (trim search and power window of attempt 4 below), 213, 213
and 210 at nearly the same code (commits 72e4c02, ac2d2cb and 5e01082), and 322 and 331 at
first. The sim bench, which did not change between them, took 47.4 minutes in all in the run at
ac2d2cb, against 42.5 at a6915e7; scaled by that ratio to the speed of the run at ac2d2cb, the
benches of a6915e7 would take about 197 CPU-minutes. The attempts, each measured on the benches
above:

1. Gear, reltol = 1e-4, trtol = 1 and the shunt, which keep the OSDI runs going (see Transient
   stops above): 322 and 331 CPU-minutes.
2. trtol = 3 cut a transient update by 17 to 22 % and moved no figure. The kick steps shared
   between groups cut the kick deck from 15 to 11 updates, and the power window from 25 to 21
   updates. The model bench took its static sweep on 69 codes at slow and fast and its dynamic
   run on five shared latches, from 5.3 to 2.6 minutes at tt and 1.4 at slow and fast. The
   trim search started with KLU. Together: 213 CPU-minutes.
3. Tried and dropped: reltol = 2e-4 cut a further 18 % but stopped three of ten transient runs;
   two points a code in the static sweep cut 27 % at tt but sent the slow corner into gmin
   stepping, and one point a code was slower than three; reltol = 3e-5 in the sweep gained
   nothing; ideal switch drives in the model's dynamic run spoilt the model's check (1.26 LSB);
   KLU alone halved the trim search but failed six of its thirty samples (a run of .ci/run at
   commit 0d60178, 228 CPU-minutes with those six cut short), so the search falls back to
   Sparse after a failure.
4. Kept: each full scale of the trim search from one sweep, code 0 to 1023, instead of two
   operating points (trim from 12.9 to 6.0 minutes); the power window of 11 updates (12.1 to
   8.0 minutes); the nominal model run at typical on the sparse codes and the dynamic run from
   one update at 512 (model from 55.0 to 46.4 minutes); the settle deck one update shorter.
   Together: 180.4 CPU-minutes at commit 7849fdb with the first two, 176.6 at a6915e7, and
   224.4 and 195.6 for the same benches at 5b7b5f4 and 2bd3967.
5. Tried and dropped, each on one deck run alone:

   * The static sweep in a reflected Gray order, so that each step switches one cell, with
     one or two points a step: at slow, sample 2, each fell into gmin stepping 15 times in its
     first 2.5 minutes and was stopped there; the three-point sweep of that sample needs it
     only at its first operating point.
   * Gate levels that ramp linearly between the sweep's points, so that Newton's first
     iteration at a point already sees the new gates (the step-wise levels take one iteration
     to follow the code): 45 and 36 gmin steppings in the first 2 minutes at tt, sample 1, and
     slow, sample 2, where the step-wise sweep has one to three in all; stopped there.
   * reltol = 1e-4 in the static sweep: 23915 iterations and 109 s against 19175 and 86 s at
     1e-5 (tt, sample 1), with gmin stepping.
   * Two points a step in the model's full sweep at typical: tt, sample 1, was still in its
     sweep after 10 minutes, in gmin stepping.
   * Stimulus edges of one segment instead of four: the settle deck stopped at slow and fast
     after 112 and 52 time points. Two segments: 3 % fewer points and 2 % fewer iterations.
   * trtol = 7, reltol = 2e-4 or 3e-4, or the trapezoidal rule in the model's dynamic run:
     5 to 10 % faster on one sample, but the whole DAC's decks stop with trtol = 7, reltol =
     2e-4 and the trapezoidal rule, so the dynamic run keeps the fixture's options.

A profile of the settle deck at tt (rusage) shows where the transients go: 4090 accepted time
points, 3.4 Newton iterations a point and about 16 ms an iteration, 89 % of it in loading the
devices. An update without a code change takes about 285 points, about 240 of them at its two
clock edges (the input buffer's edge and, 13 to 17 ns later, the latch clock's switching, in
steps of 15 to 20 ps). The model's dynamic run spends its points the same way. The static sweep
takes 6.2 iterations a point. A further large cut would need the model's dynamic run on one
group with its bias cell and latches, as the plan has it, which would also have to carry the
array's tail term; that was not attempted.

Budget by bench
~~~~~~~~~~~~~~~

The transient benches were measured one run each at tt, with one thread, while other jobs
shared the machine. CPU is the user time of /usr/bin/time -v around the command, and the
accepted time points and Newton iterations are ngspice's rusage, which each deck prints at its
end. signoff sim stands for signoff sim signoff/hunt_octal.toml BENCH --corner tt, run_bench
for tclsh scripts/run_bench.tcl BENCH tt 27 1.2 with the bench's post script.

==========  =====================  ========  ===========  ===========  ===========================
Bench       Logic, lead-in         CPU (s)   Accepted     Newton       Command, commit
                                             points       iterations
==========  =====================  ========  ===========  ===========  ===========================
sim         transistors, 4         953       11601        55409        signoff sim, f4acc5b
sim         d_cosim, 4             491       10581        49691        signoff sim, e696ea3
sim         d_cosim, 1             402       9748         45713        run_bench, a99407c
kick        transistors, 4         296       3702         18008        signoff sim, f4acc5b
kick        d_cosim, 4             174       3456         16697        signoff sim, e696ea3
kick        d_cosim, 2             125       2881         13808        run_bench, a99407c
settle      transistors, 4         223       3785         13490        signoff sim, f4acc5b
settle      d_cosim, 4             133       3722         13066        signoff sim, e696ea3
settle      d_cosim, 2             97        3178         10753        run_bench, a99407c
power       transistors, 4         456       6464         31565        run_bench, f4acc5b
power       transistors, 1         401       5595         27559        run_bench, a99407c
==========  =====================  ========  ===========  ===========  ===========================

With d_cosim an iteration costs about half as much (16.9 ms against 9.6 ms in the sim deck,
its transient time over its iterations), because the 99 cells of the logic hold 980 MOS
devices, and a few points fewer are needed at the clock edges. The lead-in then takes one to
two updates off each deck. Taken three times over for the three corners, the sim, kick and
settle benches fall from about 74 to 31 CPU-minutes and power from 7.6 to 6.7, so about 44
CPU-minutes come off a run of .ci/run. signoff sim at commit a99407c gave the same figures,
points and iterations as the run_bench rows, in 390 s for sim and 97 s for settle. The slow and fast runs at commit e696ea3 (settle, 125
and 120 s) cost about what the tt run did.


The run of .ci/run on a clean clone at commit 361fe5f (empty HOME, 8 cores, nothing else
running) took 40.3 minutes and 223.5 CPU-minutes. Its runs, timed from their folders as above,
and the transient decks' own rusage at tt, slow and fast:

============  ===================  ============  =============================  ===================
Bench         Runs                 All runs      Accepted points                Newton iterations
============  ===================  ============  =============================  ===================
sim           tt, slow, fast       29.3 min      12419, 12210, 12439            50644, 55932, 50376
kick          tt, slow, fast       8.1 min       2883, 2858, 2956               12703, 13177, 12944
settle        tt, slow, fast       6.2 min       3182, 3136, 3191               9933, 9479, 9569
power         tt (36 updates)      25.1 min      17084                          80707
linearity     30 samples           46.9 min
trim          30 samples           8.7 min
model         31 runs              92.1 min
flow          one run              1.0 min
headroom,     five runs            0.7 min
fs_supply
logic,        one run each         < 0.1 min
coupling
============  ===================  ============  =============================  ===================

The sim deck is longer than at a6915e7 by its edge guard (breakpoints for 30 ns after every
capturing edge, about 5 % more accepted points than the run_bench rows above without it), and
costs 9.2 to 10.2 minutes a corner against 14.1 with the transistor logic. The model's refit
(Model) made each model run about 3 minutes, twice the 1.5 before, and the power run serves
model_dynamic with 36 updates. The arithmetic for 150: the model's 92 minutes would have to
fall to about 30, which needs a dynamic run on a core of one or two groups rather than the
whole extracted core, and the static sweep of each model sample repeats the linearity
bench's sweep of the same sample (47 minutes). Neither was attempted in this run, so ci_time
stays in signoff/pending at 223.5 CPU-minutes.
