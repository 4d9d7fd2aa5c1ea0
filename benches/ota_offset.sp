ota_offset: raw input offset of both OTAs, operating point only
.include $ROOT/benches/ota_fixture.sp

.control
set num_threads=1
op
let off1 = 1e3*(v(x1p) - v(x1n))
let off2 = 1e3*(v(x2p) - v(x2n))
echo "offset_int1_mv = $&off1"
echo "offset_int2_mv = $&off2"
.endc
.end
