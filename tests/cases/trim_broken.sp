* stand-in trim circuit with the top trim source missing

vtrim0 t0 0 dc 0
vtrim1 t1 0 dc 0
vtrim2 t2 0 dc 0
vtrim3 t3 0 dc 0
vcode code 0 dc 0

rweight0 t0 tsum 160k
rweight1 t1 tsum 80k
rweight2 t2 tsum 40k
rweight3 t3 tsum 20k
rweight4 t4 tsum 10k
rsum tsum 0 {160k/31}

xgain code tsum outp outn gain_divider
