* ---------------------------------------------------------------------------
* openloop.sp  Open-loop gain and unity-gain frequency
* ---------------------------------------------------------------------------
.param vdd=3.3 cm_side=0
.include openloop_fixture.spice

.control
op
let loop_mv     = 1000*v(xdut.xbias.nr)
let nfold_v     = (v(xdut.nfold1) + v(xdut.nfold2) + abs(v(xdut.nfold1) - v(xdut.nfold2)))/2
let pfold_gap_v = v(vdd) - (v(xdut.pfold1) + v(xdut.pfold2) - abs(v(xdut.pfold1) - v(xdut.pfold2)))/2
let out_v       = v(out)
print loop_mv nfold_v pfold_gap_v out_v

ac dec 20 0.1 1G
meas ac gain_db find vdb(out) at=1
meas ac ugf_hz when vdb(out)=0
let ugf_mhz = ugf_hz/1e6
print ugf_mhz
.endc
.end
