* ---------------------------------------------------------------------------
* bode.sp  Open-loop gain and phase at mid-supply
* ---------------------------------------------------------------------------
.param vdd=3.3 cm_side=0
.include openloop_fixture.spice

.control
ac dec 20 1 1G
meas ac gain_db find vdb(out) at=1
meas ac ugf_hz when vdb(out)=0
let ugf_mhz = ugf_hz/1e6
print gain_db ugf_mhz

* Bode file
let magnitude_db = vdb(out)
let phase_deg    = 180/pi*cph(v(out))
set wr_singlescale
set wr_vecnames
wrdata bode.txt magnitude_db phase_deg
.endc
.end
