# dac_logic synthesis to sg13g2_stdcell

# abc can hang when TERM is unset or dumb and TMPDIR is long, so we keep its scratch in /tmp
set ::env(TMPDIR) /tmp

set root    [file dirname [file dirname [file normalize [info script]]]]
set pdk     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set outdir  $root/build/logic
file mkdir $outdir

# read and elaborate
yosys read_liberty -lib $liberty
# read_slang flattens while elaborating, so we ask it to keep the tied decode modules apart
yosys read_slang --keep-hierarchy $root/rtl/dac_logic.sv --top dac_logic
yosys hierarchy -check -top dac_logic

# generic synthesis
yosys synth -top dac_logic

# mapping
# dfrbp has a Q_N pin that would stay open, so we map to the Q-only flop
yosys dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_* -dont_use sg13g2_sdf*
yosys abc -liberty $liberty
yosys opt_clean

# flatten after mapping, so the tied gates survive
yosys setattr -mod -unset keep_hierarchy
yosys flatten
# hierarchical wire names would otherwise win over the port names and leave assigns behind
yosys rename -hide w:*.*
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# checks and netlist
yosys check -assert
yosys tee -q -o $outdir/dac_logic.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $outdir/dac_logic.v
