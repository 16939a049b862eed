* ---------------------------------------------------------------------------
* noise.sp  Input-referred noise density with a 1 kOhm source
* ---------------------------------------------------------------------------
.param vdd=3.3 cm_side=0
.include openloop_fixture.spice

.control
op
let loop_mv = 1000*v(xdut.xbias.nr)
print loop_mv

* The 1 kOhm source is inside the input-referred figure
noise v(out) vsrc lin 1 1meg 1meg
setplot noise1
let noise_hz   = frequency
let vn_1mhz_nv = 1e9*inoise_spectrum
print noise_hz vn_1mhz_nv
.endc
.end
