* ---------------------------------------------------------------------------
* offset.sp  Untrimmed input offset with the output at mid-supply
* ---------------------------------------------------------------------------
.param vdd=3.3 cm_side=0
.include openloop_fixture.spice

.control
op
let loop_ua = 1e6*abs(@n.xdut.xbias.xmp1.nsg13_hv_pmos[ids])
let out_v   = v(out)
let vos_mv  = 1000*(v(inn) - v(inp))
print loop_ua out_v vos_mv
.endc
.end
