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
cascode and switch pair, which keeps every binary weight built of the same device.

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
  moves more than half a supply in one point. Only the integer codes are read. The sweep takes
  about 90 s at typical.

Whole-DAC transients stopped at clock edges
  The sim, kick and power benches stopped with "timestep too small" on VDDA or VDDD at clock
  and data edges, anywhere from 0.1 to 26 us into the run. Gear integration with reltol = 1e-4
  avoided it in short runs but took about three times as many time points, and xmu damping,
  cshunt and a 3.75 pF decoupling capacitor on each supply did not help. Short kick runs (4 us,
  typical) then isolated the cause. With the 2 Ohm feed on VDDD the run stopped at 3.25 us
  whatever the feed of VDDA, and with VDDD fed directly it ran through, also with VDDA behind
  its 2 Ohm. Longer runs with VDDA alone behind 2 Ohm still stopped (at 7.25 us in the sim bench
  at typical and 22.25 us in a one-off sim run), always naming VDDA. The transient benches now
  feed both supplies through 1 mOhm, and the bench's own pin drivers sit on a supply of their
  own, so supply bounce is not simulated. The static benches keep the 2 Ohm feed. The
  latch clock, which first delayed the clock through three rppd segments into a MIM capacitor,
  was redrawn on the way with long-channel devices into a 0.1 pF MIM capacitor. Its delay is
  15.8, 16.9 and 15.4 ns at tt, ss -40 C 1.08 V and ff 85 C 1.32 V (ngspice, 0.5 pF load).

Switches out of saturation at the top code
  With each switch in a well tied to its own source and W/L = 1/0.3 um, the conducting switch had
  -18 mV of saturation margin at code 1023 and trim 31 (headroom bench, typical), and the binary
  unit's 0.5/0.3 um switch -81 mV. With the well on the source the tail sits only one Vt above
  ground, which is below Vout + Vdsat. The switches moved to the shared VDDA well and were
  lengthened to 1/1 um (unary) and 0.3/5 um (binary unit), which raises the tail by the body
  effect and the extra overdrive. The least margin became 106 mV at typical and stays positive at
  the slow and fast corners (headroom bench through scripts/run_bench.tcl).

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
