# hunt-octal

hunt-octal is a 10-bit segmented current-steering DAC, a hard macro for the analog subsystem of a
low-power microcontroller on IHP SG13G2. Every device is sg13_lv at 1.2 V (1.08 to 1.32 V,
-40 to 85 C). It updates at 2 MS/s and steers a 40.92 uA differential full scale (40 nA per LSB)
into two on-chip 6 kOhm rppd loads, each loaded by 2 pF of the next stage. The six MSBs drive 63
unary cells of 640 nA in an 8x8 matrix and the four LSBs drive binary cells of 40 to 320 nA. The
matrix is biased by eight independent bias cells (octal biasing), one for each 2x4 block, so a
code-dependent kick on one group's bias nodes cannot correlate errors across the array. A 5-bit
trim sets the full scale from 0.88 to 1.1125 of nominal in 0.75 % steps.

## Block diagram

```
 D9..D0 --> input register ----> row and column thermometer ---> 63 unary + 4 binary levels
            (RST_N: mid-scale)    decoders, local decode                    |
 CLK -----------------------+--------------------------------------> 67 retiming latches
                            +--> latch_clock (t_d) --- CLKD -------> (transparent while CLKD high)
                                                                            | switch gates
 IREF --> trim_mirror (TRIM4..0) --> bias_dist --> 8 bias_cell ---> 8x8 source_array
                                     (NMOS sinks)   VG_k, VC_k          + binary cells
                                                                            | OUTP, OUTN
                                                                  2 x load_res (6 kOhm)
```

Leaf cells are xschem schematics in `cells/`. The levels above them (`source_array`,
`dac_core`, `dac_analog`, `hunt_octal`) are hand-written SPICE in `spice/`. The logic is
SystemVerilog in `rtl/`, synthesised by Yosys onto sg13g2_stdcell and simulated as the kit's
transistor netlists.

## Ports

The top subcircuit is `hunt_octal`, with its ports in this order.

| Port | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply: trim mirror, bias, array, loads |
| VDDD, VSSD | supply | logic, latch clock and retiming latches, same voltage as VDDA |
| IREF | input | 1 uA reference, sunk from this pin (it sits one PMOS Vsg below VDDA) |
| TRIM4 .. TRIM0 | input | static full-scale trim, code 16 nominal, 0.75 % of IREF a step |
| RST_N | input | asynchronous reset, active low, loads mid-scale (512) |
| CLK | input | 2 MHz update clock, 50 % duty |
| D9 .. D0 | input | code, captured on the rising edge of CLK |
| OUTP, OUTN | output | differential current outputs into the on-chip loads |

Every cell switches about 15 ns after the capturing edge of CLK, when the delayed clock opens the
retiming latches.

## Results

All figures below are schematic simulations of the circuit as committed, at the typical corner
(tt, 1.2 V, 27 C) without mismatch unless the line says otherwise, each from the run named
beside it. The slow and fast corners and the mismatch samples run in CI, which prints their
figures, and every row not met yet is listed with its reason in `signoff/pending`.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Largest settled error of the whole DAC, ramp and steps (`max_error_lsb`) | 0.5 LSB | not met: the transient stops at 12.5 us with "timestep too small" | `signoff sim signoff/hunt_octal.toml sim --corner tt` |
| INL, 1024 codes, endpoint line (`inl_lsb`) | 1.0 LSB | 0.069 LSB, before the last resize of the binary switches | `signoff sim signoff/hunt_octal.toml linearity --corner tt --samples 0` |
| DNL (`dnl_lsb`) | 0.5 LSB | 0.073 LSB, as above | same run |
| Full-scale error after the trim search (`fs_error_pct`) | +/-1.5 % | +0.32 % (code 14) | `signoff sim signoff/hunt_octal.toml trim --corner tt --samples 0` |
| Full-scale error at trim code 16 (`fs_error_untrimmed_pct`) | reported | +1.69 % | same run |
| Settling from the capturing edge, 511 to 512 (`t_settle_ns`) | 400 ns | 38.7 ns (fast corner 35.3 ns) | `scripts/run_bench.tcl` with the settle deck at tt and ff, 85 C, 1.32 V |
| Peak move of a left group's VC during qualifying steps (`dv_casc_mv`) | 2 mV | 0.023 mV | `scripts/run_bench.tcl` with the kick deck at tt |
| Power, full-scale sine near 0.95 MHz (`p_uw`) | 140 uW | 75.6 uW | `scripts/run_bench.tcl` with the power deck at tt |
| Least saturation margin at code 1023, trim 31 (`margin_mv`) | 0 mV | 86 mV (slow 88 mV, fast 3 mV) | `signoff sim signoff/hunt_octal.toml headroom --corner tt` (and `slow`, `fast`) |

Before the last resize of the binary switches, one of the ten mismatch samples at typical gave
an INL of 1.51 LSB and a DNL of 0.54 LSB, so the matching is not closed. Since that resize the
static sweep falls back to gmin stepping at nearly every point and no longer finishes within its
time limit. The whole-DAC transient is the main open item, because it stops at a clock edge
before the end of its ramp. The SFDR model, the drawn core and the logic's own
bench and flow are not built yet.

## Commands

`make sim` runs the whole DAC, transistors and standard cells, for about a hundred updates at
the typical corner: every multiple of 16 through the logic, a ramp across 511 to 512, then codes
0 and 1023 and a mid-scale step. `make sim CORNER=ss TEMP=-40 VDD=1.08` runs the same deck at any
other corner.

`make test` builds everything from source (the xschem netlists, the logic's synthesis, the
stimulus), runs the measurement code's own tests, and then runs `signoff run
signoff/hunt_octal.toml` whole and prints `signoff/pending`. CI runs `.ci/run`, which calls
`make test`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench, with the kit's OSDI models |
| xschem 3.4 | netlists of the leaf cells |
| Yosys with read_slang | synthesis of the logic onto sg13g2_stdcell |
| Tcl 8.6 | scripts, measurement code and its tests |
| IHP SG13G2 kit | models, standard cells and xschem symbols, found under `PDK_ROOT` (default /opt/pdk) |

`signoff run` ends SIGNOFF OPEN while rows stand in `signoff/pending`. Such a run is not a
sign-off.
