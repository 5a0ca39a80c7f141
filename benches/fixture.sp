* Bench fixture around hunt_octal: levels, supplies, reference, pins and loads
* The deck includes dac_logic first, as transistors or in d_cosim.

.include spice/dac_analog.spice
.include spice/hunt_octal.spice

* A failed Newton attempt ends the run, because ngspice retries the OSDI devices from the failed
* iterate. Gear with a tight reltol and a truncation-error factor of 3 instead of 7 keep the
* attempts from failing at switching edges. A reltol of 2e-4 stopped three of ten runs, and
* trtol = 7 stopped too. 10 TOhm from every node to ground gives PSP's internal nodes a path to
* ground. A shunt of 10 GOhm took 0.22 % off full scale, while 10 TOhm moves it by about
* 0.0002 % (benches/bench_aids.tcl checks each aid against the plain static circuit).
* KLU solves the slow corner's operating point where Sparse stays in gmin stepping.
.options klu method=gear reltol=1e-4 trtol=3 rshunt=1e13

vsupa supa 0 {vdd}
rsupa supa vdda 2
vsupd supd 0 {vddd}
rsupd supd vddd 2

* the bench's own pin drivers sit on a supply of their own
vbuf vbuf 0 {vddd}

* 1 uA reference sunk from IREF
iref iref 0 1u
rref iref 0 1G
cref iref 0 1p

* trim code 16 unless the bench alters it
vtrim4 stim_trim4 0 {vddd}
vtrim3 stim_trim3 0 0
vtrim2 stim_trim2 0 0
vtrim1 stim_trim1 0 0
vtrim0 stim_trim0 0 0

* pins driven through kit buffers for real edges
xbclk clk stim_clk vbuf 0 sg13g2_buf_1
xbrst rst_n stim_rst_n vbuf 0 sg13g2_buf_1
xbd9 d9 stim_d9 vbuf 0 sg13g2_buf_1
xbd8 d8 stim_d8 vbuf 0 sg13g2_buf_1
xbd7 d7 stim_d7 vbuf 0 sg13g2_buf_1
xbd6 d6 stim_d6 vbuf 0 sg13g2_buf_1
xbd5 d5 stim_d5 vbuf 0 sg13g2_buf_1
xbd4 d4 stim_d4 vbuf 0 sg13g2_buf_1
xbd3 d3 stim_d3 vbuf 0 sg13g2_buf_1
xbd2 d2 stim_d2 vbuf 0 sg13g2_buf_1
xbd1 d1 stim_d1 vbuf 0 sg13g2_buf_1
xbd0 d0 stim_d0 vbuf 0 sg13g2_buf_1
xbt4 trim4 stim_trim4 vbuf 0 sg13g2_buf_1
xbt3 trim3 stim_trim3 vbuf 0 sg13g2_buf_1
xbt2 trim2 stim_trim2 vbuf 0 sg13g2_buf_1
xbt1 trim1 stim_trim1 vbuf 0 sg13g2_buf_1
xbt0 trim0 stim_trim0 vbuf 0 sg13g2_buf_1

xdut vdda 0 vddd 0 iref trim4 trim3 trim2 trim1 trim0 rst_n clk
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 outp outn hunt_octal

* next stage on each output
coutp outp 0 2p
coutn outn 0 2p
