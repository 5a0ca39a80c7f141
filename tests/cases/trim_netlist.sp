* gain stage of the stand-in trim circuit
* full scale rises with tsum, which runs from 0 to vddd/2 over trim codes 0 to 31
.subckt gain_divider code tsum outp outn
bgain drive 0 v = 2 * v(code) * 0.48e-3 * (0.93 + 0.4 * v(tsum) / {vddd})
rtop drive outp 10k
rbottom outp 0 10k
rref outn 0 10k
iref 0 outn 10u
.ends
