* ---------------------------------------------------------------------------
* supply.sp  Quiescent supply current, output at mid-supply
* ---------------------------------------------------------------------------
.param vdd=3.3 cm_side=0
.include openloop_fixture.spice

.control
save i(vsup) v(out) v(xdut.xbias.nr)
tran 50n 20u 0 100n
meas tran idd avg i(vsup) from=10u to=20u
let idd_ua = -1e6*idd
print idd_ua
meas tran out_v avg v(out) from=10u to=20u
let loop_now = 1000*v(xdut.xbias.nr)
meas tran loop_mv avg loop_now from=10u to=20u
.endc
.end
