* Circuit of the trim search: the static fixture, searched by benches/trim.tcl
.include benches/static_fixture.sp
