* fs_supply: full-scale change with the supply, trim code fixed

.include benches/static_fixture.sp
.csparam vdd_level={vdd}

.control
* vectors made before the first analysis live in the constant plot, where every op can reach them
let supplies = vector(3)
let spans = vector(3)
let lows = vector(3)
let supplies[0] = vdd_level
let supplies[1] = 1.08
let supplies[2] = 1.32

let k = 0
while k < 3
  alter vsupa dc = supplies[k]
  alter vsupd dc = supplies[k]
  alter vcode dc = 0
  op
  let lows[k] = v(outp) - v(outn)
  alter vcode dc = 1023
  op
  let spans[k] = v(outp) - v(outn) - lows[k]
  let k = k + 1
end

let change_low = 100 * (spans[1] / spans[0] - 1)
let change_high = 100 * (spans[2] / spans[0] - 1)
let worst = change_low
if abs(change_high) > abs(change_low)
  let worst = change_high
end
echo "fs_change_low_pct = $&change_low"
echo "fs_change_high_pct = $&change_high"
echo "fs_supply_pct = $&worst"
.endc

.end
