* gain stage of the stand-in trim circuit
* full scale rises with tsum, which runs from 0 to vddd/2 over trim codes 0 to 31; vcode runs
* from 0 (code 0) to 1 (code 1023), as in the static circuit with end_codes = 1
.subckt gain_divider code tsum outp outn
bgain drive 0 v = 2 * 1023 * min(v(code), 1) * 0.48e-3 * (0.93 + 0.4 * v(tsum) / {vddd})
rtop drive outp 10k
rbottom outp 0 10k
rref outn 0 10k
iref 0 outn 10u
.ends
