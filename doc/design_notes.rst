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

The NMOS reference is a stack of five 9.78/10 um devices (ten fingers each) under a cascode. Its
fingers are 0.978 um against the sinks' 1 um, which sets the full scale 1.5 % high at code 16,
the middle of the window that the load corners allow.
Its gate line NBIAS is the only net that the eight groups share. bias_dist mirrors it into one
sink per group for the bias cell's VG diode, a stack of five 32/10 um devices (32 fingers) under
its own cascode, and one smaller stack for the VC diode. The sinks carry 3.2 uA and 0.5 uA. They
run in strong inversion, and their cascodes hold the sink stacks at the same drain voltage as
the reference, so the group currents do not follow the supply.

The bias cell is a low-voltage cascoded diode. Its replica is five unary sources and five
cascodes, with VG taken at the cascode's drain. VC comes from a long PMOS diode. Both nodes are
held to VDDA by cap_cmim (0.6 pF on VG, 0.86 pF on VC).

A unary cell is a PMOS source of W/L = 6.4/24 um, built as three 6.4/8 um devices in series,
each of eight 0.8 um fingers. It has a 4.8/0.5 um cascode and a 1/1 um switch pair. A binary
unit is one 0.8 um finger with six 8 um devices in series, so it carries 1/16 of a unary cell
from the same VG, and its cascode (0.3/0.5 um) and switches (0.3/4.8 um) run at the unary
cell's current density. Bit b is 2^b units. The fingers are the same width as the unary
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

The spreads below were measured from the static sweep of one mismatch sample each (scripts/
spreads.tcl on the linearity data). Each unary cell is the step between codes 16j and 16(j+1),
each bit is its code against code 0, and the group spread is the spread of the eight group
means.

=====================================  ===========  ==========  ==========  ==========
Run                                    Unary sigma  Group sigma  INL (LSB)  DNL (LSB)
=====================================  ===========  ==========  ==========  ==========
make mc SEED=7 (tt)                    0.153 %      0.116 %     0.202       0.087
signoff sim ... linearity, slow, 1     0.181 %      0.116 %     0.138       0.119
signoff sim ... linearity, slow, 2     0.200 %      0.118 %     0.315       0.123
=====================================  ===========  ==========  ==========  ==========

Without mismatch the sweep gives INL 0.034, 0.037 and 0.030 LSB and DNL 0.038, 0.039 and 0.035
LSB at tt, slow and fast (signoff sim ... linearity --samples 0).

Headroom
--------

The headroom bench solves code 1023 at trim 31 and takes the least Vds - Vdsat over the
drain-side device of each source stack, each cascode, the conducting switch and the drain-side
device of each sink stack. The lower devices of a stack run in the linear region by design and
are not counted.

============  ==============  ============================================================
Corner        Least margin    Where
============  ==============  ============================================================
tt            98 mV           binary unit source stack
slow          65 mV           VG sink stack
fast          63 mV           binary unit switch
============  ==============  ============================================================

(signoff sim signoff/hunt_octal.toml headroom --corner tt, slow, fast). At the crossing of the
fast corner with high sheet resistance the binary switch keeps only 6 mV at trim 31 (make
crossings), because the outputs then sit higher than at any trim code the search would choose
there.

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
================  ==================  ================  ==========

(signoff sim ... trim --samples 0). The slow and fast corners carry the loads' sheet resistance
corners, which the trim corrects. The drawn core's current path at code 16 is 1.021, 1.025 and
0.999 of nominal at tt, slow and fast (signoff run signoff/dac_core.toml, extracted core), inside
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

Every transient bench runs the whole DAC: the logic as the kit's standard cells, the latches,
the latch clock, the analog blocks and the loads, with both supplies fed through 2 Ohm. They
share benches/fixture.sp.

A run of the OSDI models in ngspice 45 ends at the first Newton attempt that fails, because the
retry evaluates the devices at the failed iterate and never recovers. We met such stops at the
latch clock's switching (13 to 14 ns after a clock edge), at the falling CLKD and at the
stimulus buffers' edges. The fixture now uses Gear integration with reltol = 1e-4, KLU, a
10 GOhm shunt from every node to ground, and the 10 pF supply decoupling. The attempts that led
there are listed under the design failures below.

The settle bench caps the time step at 1 ns for 450 ns after the 511 to 512 edge, with
breakpoints of a source that drives only its own resistor, so that the band crossing is not
interpolated across a long step. The power bench runs 21 updates of a sine of 10 cycles
(952 kHz), which is coherent, so its average needs no window.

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

Every run uses one ngspice thread. The times below are wall times of single runs on the 8-core
machine with other runs beside them, so they include that sharing.

============  ==========================  ===============  ===============
Bench         Corner                      Wall time        CPU time
============  ==========================  ===============  ===============
sim           tt (29 updates)             37 min           not recorded
sim           slow                        45 min           40 min
kick          tt, slow, fast (16 updates) 28.5, 27.3, 28.7 23.9, 22.6, 24.0
settle        tt, slow, fast              15.2, 15.5, 15.4 10.5, 10.8, 10.8
power         tt (stopped at 6.87 us)     26 min           21 min
linearity     one sample                  2 to 2.5 min     about 2 min
trim          one sample                  about 40 s       about 40 s
============  ==========================  ===============  ===============

These were ten runs side by side on 8 cores (signoff sim -j 1 with an --out folder each). The
benches of CI come to about 330 CPU-minutes, against the aim of 150, because the options that
keep the OSDI transients running cost 40 to 80 s of CPU an update. On 8 cores the longest single
run (sim at slow) sets CI's wall time, about 50 minutes. This stands as an open item.

The last stimulus change (three inner points on every edge) came after the runs above: with it
the sim bench at tt ran its 29 updates to the end and gave max_error_lsb = 0.079 (the signoff
deck of sim at tt with the new stimulus included, run by hand). The other transients were not
rerun with it before this landing.
