* ---------------------------------------------------------------------------
* offset.sp  Untrimmed input offset with the output at mid-supply
* ---------------------------------------------------------------------------
.param vdd=3.3 cm_side=0
.include openloop_fixture.spice

.control
op
let loop_mv = 1000*v(xdut.xbias.nr)
let out_v   = v(out)
let vos_mv  = 1000*(v(inn) - v(inp))
print loop_mv out_v vos_mv
.endc
.end
