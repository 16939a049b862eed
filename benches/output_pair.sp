* ---------------------------------------------------------------------------
* output_pair.sp  Quiescent currents of the output pair
* ---------------------------------------------------------------------------
* Datasheet bench: no row runs it, and it probes device currents, so it
* runs on the schematic (signoff sim with --schematic), at cm_side -1, 0
* and 1. The amplifier is held open loop with its output at mid-supply,
* as in the openloop bench.
.param vdd=3.3 cm_side=0
.include openloop_fixture.spice

.control
op
let loop_mv = 1000*v(xdut.xbias.nr)
let mpo_ua  = 1e6*abs(@n.xdut.xoutput.xmpo.nsg13_hv_pmos[ids])
let mno_ua  = 1e6*abs(@n.xdut.xoutput.xmno.nsg13_hv_nmos[ids])
let out_v   = v(out)
print loop_mv mpo_ua mno_ua out_v
.endc
.end
