* ---------------------------------------------------------------------------
* noise_shares.sp  Input noise at 1 MHz split by device
* ---------------------------------------------------------------------------
* Datasheet bench: no row runs it. make noise-shares lists the share of
* every device for the datasheet.
.param vdd=3.3 cm_side=0
.include openloop_fixture.spice

.control
op
let loop_mv = 1000*v(xdut.xbias.nr)
print loop_mv

* One point a summary, so every generator is listed
noise v(out) vsrc lin 1 1meg 1meg 1
setplot noise1
print all > noise_devices.txt
.endc
.end
