* Static fixture: every code from 0 to 1023
.param sparse_codes = 0 end_codes = 0
.include benches/static_circuit.sp
