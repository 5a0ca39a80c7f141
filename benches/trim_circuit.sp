* Circuit of the trim search: the static circuit with two steps, code 0 and code 1023, searched
* by benches/trim.tcl
.param sparse_codes = 0 end_codes = 1
.include benches/static_circuit.sp
