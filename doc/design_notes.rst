hunt-octal design notes
=======================

These notes record how the first circuit was sized, the operating points it was sized from, and
every design failure met on the way, with its cause and fix. Figures are schematic simulations at
the typical corner unless a line says otherwise, and each names the run that made it.

Current path
------------

The 1 uA reference is sunk from IREF through a PMOS diode of 133 fingers (W/L = 1/5 um each),
so each finger carries 7.5 nA, which is one trim step. A fixed leg of 117 fingers and five
binary legs of 1 to 16 fingers feed an NMOS diode, so its current is (117 + TRIM) / 133 of IREF,
that is 0.88 + 0.0075 x TRIM. Each leg is switched at its drain by an NMOS pass device driven from
its TRIM pin.

The NMOS diode's gate line is the only net the eight groups share. bias_dist mirrors it into two
sinks per group: 1.3 uA into the group's VG diode and 0.52 uA into its VC diode. The bias cell is
a low-voltage cascoded diode: a replica of two unary sources under a replica of two cascodes,
with VG taken at the cascode's drain. VC comes from a long PMOS diode, sized so that the source
keeps about Vov + 0.1 V across it. Both nodes are held to VDDA by cap_cmim (0.6 pF on VG,
0.86 pF on VC).

A unary cell is a PMOS source of W/L = 4/16 um built as two stacked 4/8 um devices of eight
0.5 um fingers (64 um2 of gate for the 0.25 % matching budget), a 4/0.5 um cascode and a 1/1 um
switch pair. A binary unit is one 0.5 um finger with four 8 um devices in series, so it carries
exactly 1/16 of a unary cell from the same VG. Bit b is 2^b units in parallel, each with its own
cascode and a 0.3/1.2 um switch pair, which keeps every binary weight built of the same device.

Each output is loaded by two 3 kOhm rppd segments in series. The segments of the two loads are
interleaved ABBA in the layout.

First operating point
---------------------

Before sizing, one unary cell and one bias cell were solved at ss, -40 C, 1.08 V with ideal sinks
and both outputs held at 0.31 V. The first cut (source 5/6 um, switch 2/0.5 um) gave a source
|Vt| of 0.419 V at only 0.11 V of overdrive, and a switch Vsg of 0.554 V with its body on VDDA
against 0.473 V with its well on its own source. The source was lengthened to W/L = 4/16 um for
about 0.2 V of overdrive at this corner. The table holds the same point for the final cell
(ngspice op on build/cells/bias_cell.spice and build/cells/cell_unary.spice, sinks of 1.3 and
0.52 uA).

============================  ===========  ===========  =========
Device                        abs(Vt) (V)  Vsd (V)      Vdsat (V)
============================  ===========  ===========  =========
Source, upper half            0.419        0.053        (triode)
Source, lower half            0.427        0.245        0.148
Cascode                       0.485        0.181        0.091
Switch (body on VDDA)         0.499        0.291        0.127
============================  ===========  ===========  =========

VG sits at 0.460 V and VC at 0.284 V, the tail node at 0.601 V (the switch's Vsg with its body
effect), and the cell delivers 650 nA. The stack adds up as 0.601 + 0.181 + 0.298 = 1.08 V, with
97 mV of margin on the source, 90 mV on the cascode and 163 mV on the switch.

Design failures
---------------

Static sweep did not converge
  The first linearity sweep set the switch gates straight from the code. Every code step made
  gates jump by a full supply, Newton failed at each point, and ngspice fell back to gmin
  stepping (about 450 iterations a point, over 30 minutes for 1024 codes). The gate sources now
  move linearly between one code's levels and the next, and the sweep stops half way, so no gate
  moves more than half a supply in one point. Only the integer codes are read. The sweep took
  about 90 s at typical with the switches of that time.

Whole-DAC transients stop at clock edges (open)
  The sim, kick, power and settle benches stop with "timestep too small" at a clock or data edge,
  anywhere from 0.1 to 26 us into the run. ngspice names VDDA as the trouble node in most runs,
  and once VG of group 30 and once a node inside a binary unit. This is the main open item. The
  attempts so far, each a short run of the failing bench unless stated:

  1. Gear integration. With reltol = 1e-4 no run stopped, but it took about three times as many
     time points, which puts the sim bench far past its time in CI. With the default reltol it
     stopped at reset release and at other edges.
  2. Trapezoidal damping (xmu 0.3 to 0.45), cshunt, a larger itl4, a larger gmin, and a 3.75 pF
     MIM decoupling capacitor on each supply. None of them removed the stop.
  3. The supply feed. With VDDD behind the bench's 2 Ohm the kick bench stopped at 3.25 us
     whatever the feed of VDDA, and with VDDD fed directly it ran through 4 us. Longer runs with
     VDDA behind 2 Ohm still stopped, so both supplies are now fed through 1 mOhm and the static
     benches keep the 2 Ohm. Supply bounce is therefore not simulated.
  4. The latch clock first delayed the clock through three rppd segments into a MIM capacitor.
     Ideal resistors in place of the rppd of the loads, or of the latch clock, or ideal
     capacitors in place of the MIM capacitors, each moved a stop but did not remove stops
     everywhere. The latch clock was redrawn with long-channel devices into a 0.1 pF MIM
     capacitor, and its delay is 15.8, 16.9 and 15.4 ns at tt, ss -40 C 1.08 V and ff 85 C
     1.32 V (ngspice, 0.5 pF load).
  5. A charge tolerance of 1e-16 (chgtol). It carried the kick bench at typical to its end and
     the power bench past the edge where it had stopped, and it is now set in every transient
     bench. The sim bench at typical still stops at 12.5 us with it (at 22.25 us without), the
     kick bench at the fast corner at 0.25 us. With the same tolerance, Gear integration at the
     default reltol took the sim bench at typical past 12.5 us to 17.5 us, and the trapezoidal
     rule took it at the fast corner to 28.5 us, before both runs were stopped for time.

  At the slow corner the whole DAC's operating point needs dynamic gmin stepping and takes 10 to
  over 15 minutes, longer than the settle bench's limit.

Static sweep slowed down again (open)
  After the binary units' switches were shortened to 0.3/1.2 um, the linearity sweep fell back to
  gmin stepping at 74 of its first 75 points without mismatch (scripts/run_bench.tcl, typical),
  and it no longer finishes within the bench's 8 minutes. The INL and DNL quoted in the README
  are from the run before that resize. The sweep's continuation has to be reworked for the
  current cell.

Switches out of saturation at the top code
  With each switch in a well tied to its own source and W/L = 1/0.3 um, the conducting switch had
  -18 mV of saturation margin at code 1023 and trim 31 (headroom bench, typical), and the binary
  unit's 0.5/0.3 um switch -81 mV. With the well on the source the tail sits only one Vt above
  ground, which is below Vout + Vdsat. The switches moved to the shared VDDA well and were
  lengthened, which raises the tail by the body effect and the extra overdrive. The unary switch
  is 1/1 um. The binary unit's switch went to 0.3/5 um first, but its gate then held about as
  much charge as the 40 nA unit delivers in one update, so it is now 0.3/1.2 um. The least
  margin is 86 mV at typical, 88 mV at the slow corner and 3 mV at the fast corner, where the
  binary unit's switch sets it (headroom bench, `signoff sim ... headroom --corner`).

Full scale 16 % high before trim
  The first trim run found the untrimmed full scale 15.9 % high at trim code 16. The bias_dist
  sinks sit near 0.6 V while the NMOS diode they mirror sits at 0.26 V, and at L = 8 um the sinks
  still carried 15 % more than the diode ratio. The diode was widened from 7.7 to 8.7 um, which
  puts the untrimmed error at +1.7 % (trim bench, typical, no mismatch). The sinks' Vds still
  follows VG and VC over the corners, so the untrimmed spread over corners is open.

Latch clock delay uneven
  The first delay stage had equal widths and a low threshold, which gave 22.7 ns on the rising
  edge and 12.5 ns on the falling edge. That stage was later replaced, see above.

Logic synthesis lost its structure
  read_slang flattens while it elaborates and ignored keep_hierarchy, so the tied inputs of the
  binary bits' matched-delay gates were folded away. The script reads with --keep-hierarchy,
  reads the Liberty file for pin directions, and flattens only after mapping.

Trim search stopped on a warning
  The search treated ngspice's "Warning: singular matrix" as a failure. ngspice prints it on its
  first Newton attempt of an operating point before gmin stepping solves it. The warning is now
  accepted, and a failed operating point still shows as an error.

Wiring between the decoder and the cells
-----------------------------------------

The linearity bench sets the switch gates itself, so only a transient through the logic sees the
hand-written wiring from the thermometer outputs to the latches. The sim bench therefore steps
through all 64 multiples of 16 before its ramp. To check that this catches a slip, a copy of the
project with the latch of unary cell 5 wired to thermometer output 6 was run with a short sim
stimulus (codes 0, 80, 96, 112 and 1023 after the four warm-up updates, typical corner, through
scripts/run_bench.tcl). It gave max_error_lsb = 16.01, against 0.017 for the same stimulus on the
correct wiring. The copy and its stimulus are not part of the project.

Simulation cost and bench lengths
---------------------------------

Every run uses one ngspice thread. The times below were read from the runs of this design state
on the 8-core machine, with six to ten runs sharing the cores, so they are wall times that
include that sharing.

==========================  =========================  =====================================
Bench (typical)             Simulated                  Time
==========================  =========================  =====================================
sim                         53 us, 105 updates         about 0.9 us a minute, so about an
                                                       hour to the end (it stops at 12.5 us)
power                       22.5 us, 45 updates        about 30 minutes
kick                        14.5 us, 29 updates        about 17 minutes
settle                      4.5 us, 9 updates          about 5 minutes
linearity, no mismatch      2047 DC points             90 s alone on the machine
linearity, mismatch         2047 DC points             4.6 to over 40 minutes a sample
trim, ten samples           about 12 operating points  43 to 87 s for the ten
==========================  =========================  =====================================

The transients cost about 34 ms a Newton iteration, which is the evaluation of about 2,500 PSP
devices, and the edges of each update take most of the time points. The DC sweep needs about 25
iterations a point even where nothing changes, and with mismatch ngspice falls back to gmin
stepping at about one point in twenty, which costs some 400 iterations each.

The bench lengths follow the specification (about a hundred updates for sim, forty for power),
so CI cannot stay near 30 minutes with this simulator. To bound it, the benches have time
limits (sim 40, kick 30, power 45, settle 8, linearity 8 minutes), and a run that exceeds its
limit fails and is listed as open.
