# hunt-octal

hunt-octal is a 10-bit segmented current-steering DAC, a hard macro for the analog subsystem of a
low-power microcontroller on IHP SG13G2. Every device is sg13_lv at 1.2 V (1.08 to 1.32 V,
-40 to 85 C). It updates at 2 MS/s and steers a 40.92 uA differential full scale (40 nA per LSB)
into two on-chip 6 kOhm rppd loads, each loaded by 2 pF of the next stage. The six MSBs drive 63
unary cells of 640 nA in an 8x8 matrix and the four LSBs drive binary cells of 40 to 320 nA. The
matrix is biased by eight independent bias cells (octal biasing), one for each 2x4 block, so a
code-dependent kick on one group's bias nodes cannot correlate errors across the array. The
unary cells switch in an order chosen by a search (spice/switching_order.txt, written by
scripts/switching_order.tcl) so that gradients across the array and the groups' bias errors
largely cancel in the INL. A 5-bit trim scales the reference from 0.88 to 1.1125 of IREF in
0.75 % steps.

## Block diagram

```
 D9..D0 --> input register ----> row and column thermometer ---> 63 unary + 4 binary levels
            (RST_N: mid-scale)    decoders, local decode                    |
 CLK -----------------------+--------------------------------------> 67 retiming latches
                            +--> latch_clock (t_d) --- CLKD -------> (transparent while CLKD high)
                                                                            | switch gates
 IREF --> trim_mirror (TRIM4..0) --> bias_dist --> 8 bias_cell ---> 8x8 source_array
                                     (cascoded      VG_k, VC_k          + binary cells
                                      NMOS sinks)   \___ dac_core, drawn ___/
                                                                            | OUTP, OUTN
                                                                  2 x load_res (6 kOhm)
 VDDA, VDDD --> supply_decap (10 pF each)
```

Leaf cells are xschem schematics in `cells/`. The levels above them (`source_array`,
`dac_core`, `dac_analog`, `hunt_octal`) are hand-written SPICE in `spice/`. `dac_core` (the bias
cells and the source array with a ring of dummy cells) is drawn by `layout/dac_core.tcl` in
Magic. The logic is SystemVerilog in `rtl/`, synthesised by Yosys onto sg13g2_stdcell. The
power bench simulates it as the kit's transistor netlists. The sim, kick and settle benches run
the same gate-level netlist in Icarus through ngspice's d_cosim, bridged to the transistor
latches (see Transient benches in the design notes).

![dac_core layout](doc/dac_core.png)

## Ports

The top subcircuit is `hunt_octal`, with its ports in this order.

| Port | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply: trim mirror, bias, array, loads. The figures hold with it fed through at most 2 Ohm, as in every transient bench |
| VDDD, VSSD | supply | logic, latch clock and retiming latches, same voltage as VDDA. The figures hold with it fed through at most 2 Ohm, as in every transient bench |
| IREF | input | 1 uA reference, sunk from this pin (it sits one PMOS Vsg below VDDA) |
| TRIM4 .. TRIM0 | input | static full-scale trim, code 16 nominal, 0.75 % of IREF a step. The residual after a search holds at the temperature and supply where the search ran. A code searched at 27 C and 1.2 V and then held can leave +/-1.5 % at the slow corner's -40 C and 1.08 V |
| RST_N | input | asynchronous reset, active low, loads mid-scale (512) |
| CLK | input | 2 MHz update clock, 50 % duty |
| D9 .. D0 | input | code, captured on the rising edge of CLK |
| OUTP, OUTN | output | differential current outputs into the on-chip loads |

Every cell switches when the delayed clock opens the retiming latches, 15.4 to 17.0 ns after the
capturing edge of CLK at the three corners (make latch-window at commit 3287ead, the schematic
latch clock and latches; design notes, Logic through the stock flow), and later at low supply and high temperature, which that run does
not cover.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone at commit 361fe5f (`signoff
run signoff/hunt_octal.toml` and `signoff/dac_core.toml`), which ended SIGNOFF OPEN for
hunt_octal and SIGNOFF PASS for dac_core. Transistor figures use the drawn dac_core extracted by
Magic (capacitance only) and compacted by scripts/compact_netlist.tcl, and the other blocks as
schematics. The sim, kick and settle benches run the logic in d_cosim, the power bench as the
kit's transistors with the routed design's wire loads. Model figures come from the model bench,
ten samples at each corner, its parameters fitted on the extracted core. Every row not met
stands in `signoff/pending` with its reason.

| Figure | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| Settled error of the whole DAC, ramp and steps (`max_error_lsb`) | 0.5 LSB | 0.038, 0.050, 0.024 at tt, slow, fast | extracted core | sim bench |
| INL, all 1024 codes, ten samples a corner (`inl_lsb`) | 1.0 LSB | 0.14 to 0.29 (tt), 0.16 to 0.33 (slow), 0.13 to 0.27 (fast) | extracted core | linearity bench |
| DNL, same samples (`dnl_lsb`) | 0.5 LSB | 0.09 to 0.18 (tt), 0.10 to 0.21 (slow), 0.08 to 0.16 (fast) | extracted core | linearity bench |
| Settling from the capturing edge, 511 to 512 (`t_settle_ns`) | 400 ns | 69.3, 73.7, 65.5 ns at tt, slow, fast | extracted core | settle bench |
| Peak move of a watched group's VC, groups g10 and g01 (`dv_casc_mv`) | 2 mV | 1.40, 1.04, 1.68 mV at tt, slow, fast | extracted core | kick bench |
| The same against VDDA (`dv_casc_vdda_mv`, project row kick_vdda) | 0.5 mV | 0.53, 0.47, 0.58 mV at tt, slow, fast (open) | extracted core | kick bench |
| Power at 1.2 V, 27 C, full-scale sine (`p_uw`) | 140 uW | 99.1 uW (VDDA 90.0, VDDD 9.1), 32 updates at 937.5 kHz | extracted core | power bench |
| Full-scale error after the trim search (`fs_error_pct`) | +/-1.5 % | -0.42 to +0.31 %, ten samples a corner, each searched at its own corner, the only temperature and supply where its residual holds (Ports, TRIM4 .. TRIM0) | extracted core | trim bench |
| Full-scale error at code 16 (`fs_error_untrimmed_pct`) | -10.1 to +13.6 % | -9.76 to +12.42 % | extracted core | trim bench |
| Full-scale change from 1.2 V to 1.08 / 1.32 V (`fs_supply_pct`) | +/-0.5 % | -0.29 % worst, at tt | extracted core | fs_supply bench |
| Least saturation margin of the cells and sinks at code 1023, trim 31 (`margin_mv`) | 50 mV | 66.0, 51.9, 66.6 mV at tt, slow, fast | extracted core | headroom bench |
| Least saturation margin of the reference, distribution and bias cells (`bias_margin_mv`) | 50 mV | 77.8, 62.4, 7.2 mV at tt, slow, fast (open) | extracted core | headroom bench |
| SFDR at 949.7 kHz on the held output (`sfdr_db`) | 60 dB (66 stretch) | 72.3 to 75.7 (tt), 69.1 to 77.0 (slow), 72.1 to 74.3 dB (fast) | model | model bench |
| SFDR of the nominal part at typical (`sfdr_db`, project row) | 60 dB | 75.7 dB | model | model bench |
| Model INL against the transistors' (`inl_gap_lsb`) | 0.2 LSB | at most 0.012 LSB at tt | model | model bench |
| Model against the whole DAC, second and third harmonics on the held output, 937.5 kHz (`dynamic_harmonic_lsb`, project row model_dynamic) | 0.1 LSB | 0.035 LSB | model and extracted core | power bench |
| Output coupling of the bias nets (`bias_coupling_ff`, project row) | 1 fF | 2.92 fF (open) | extracted core | coupling bench |
| Differential output coupling of the switch pairs (`switch_coupling_ff`, project row) | 1 fF | 7.15 fF (open) | extracted core | coupling bench |
| Logic outputs against the code (`mismatches`), unknown outputs after reset (`unknown_outputs`) | 0, 0 | 0, 0 | synthesised netlist | logic bench |
| Routed logic: violations, worst setup and hold slack with 5 % derate | 0, 0 ns, 0 ns | 0, 13.42 ns, 1.81 ns | routed | flow bench |
| Current path of the core at code 16 (`path_gain`) | 0.994 to 1.037 | 1.030, 1.032, 0.999 | extracted core | `signoff run signoff/dac_core.toml` |
| Core area | 62,500 um2 | 60,086 um2 | layout | same run, DRC and LVS clean |

The SFDR figures are taken on the held output, each update held for the period (design notes,
SFDR). That run of `.ci/run` took 40.3 minutes and 223.5 CPU-minutes on 8 cores (design notes,
Simulation cost).

The datasheet (doc/datasheet.md, written by `make datasheet`) collects every figure with its run.

## Commands

| Command | Does |
|---|---|
| `make test` | builds everything from source (xschem netlists, synthesis, stimulus, the drawn core and its extraction, the routed logic), runs the project's own tests, then `signoff run` on `signoff/dac_core.toml` and `signoff/hunt_octal.toml`, and prints `signoff/pending` |
| `make sim CORNER=ss TEMP=-40` | the whole DAC for 105 updates at any corner (default tt, 27 C, 1.2 V): all 64 multiples of 16 through the logic, a ramp across 511 to 512, codes 0 and 1023 and a mid-scale step; prints `max_error_lsb` |
| `make mc SEED=7` | the static sweep of all 1024 codes on one mismatch sample at any corner, on the extracted core (or `CORE=schematic`); prints INL, DNL and the spreads of the unary cells, groups and bits |
| `make core` | draws dac_core, runs DRC, LVS and extraction through signoff, then INL and settling on the extracted netlist |
| `make trim CORNER=fs TEMP=85` | the production trim search at any corner, including the kit's mixed ones: successive approximation over the five bits, ending on the nearer of the found code and the next; prints the code and the residual error, which holds at that temperature and supply |
| `make crossings` | each block's shortest bench at the crossings of the ranges (outside CI); writes build/crossings/table.txt |
| `make sfdr` | the real-number model at any corner (add `SEED=N` for a mismatch sample); prints SFDR and the INL gap and writes the spectrum |
| `make model-check` | the model's update averages against the power bench's transistor run at typical; prints the largest difference in LSB |
| `make logic` | the logic's self-checking bench and reset test in Icarus |
| `make flow` | the kit's stock OpenROAD flow on dac_logic, timed at the slow and fast corners, with the logic bench and reset test on the routed netlist |
| `make loads` | the routed logic's wire loads for the power bench and the routed netlist as SPICE (part of `make all`, which runs the flow when its results are older than its sources) |
| `make latch-window` | the latch clock's opening and closing delays at tt, slow and fast, for the constraints in flow/dac_logic.sdc |
| `tclsh scripts/switching_order.tcl` | searches the unary switching order again (fixed seed and count) and writes the wiring table (and model/switching_order.svh, which the refitted model no longer reads); `-figures FILE` scores a table |
| `tclsh scripts/run_bench.tcl bench_aids tt 27 1.2` | full scale of the static circuit with each solver option of the transient benches against none |
| `make datasheet` | doc/datasheet.md and its plots from the latest sign-off run |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench, with the kit's OSDI models |
| xschem 3.4 | netlists of the leaf cells |
| Magic 8.3 | the drawn core and its extraction |
| Yosys with read_slang | synthesis of the logic onto sg13g2_stdcell |
| Icarus Verilog 13 | the real-number model, the logic's bench and reset test, the logic in the sim, kick and settle benches (d_cosim) |
| OpenROAD-flow-scripts | the stock flow on the logic, found under `FLOW_HOME` (default /opt/orfs/flow) |
| Tcl 8.6 | scripts, measurement code and its tests |
| IHP SG13G2 kit | models, standard cells and xschem symbols, found under `PDK_ROOT` (default /opt/pdk) |

`signoff run` ends SIGNOFF OPEN while rows stand in `signoff/pending`. Such a run is not a
sign-off.
