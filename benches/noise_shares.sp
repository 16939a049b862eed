* ---------------------------------------------------------------------------
* noise_shares.sp  Input noise at 1 MHz split by device
* ---------------------------------------------------------------------------
.param vdd=3.3 cm_side=0
.include openloop_fixture.spice

.control
op
let loop_ua = 1e6*abs(@n.xdut.xbias.xmp1.nsg13_hv_pmos[ids])
print loop_ua

* One point a summary, so every generator is listed
noise v(out) vsrc lin 1 1meg 1meg 1
setplot noise1
print all > noise_devices.txt
.endc
.end
