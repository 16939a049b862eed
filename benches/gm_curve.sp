* ---------------------------------------------------------------------------
* gm_curve.sp  Input gm curve over common mode, written out
* ---------------------------------------------------------------------------
.param vdd=3.3 cm_side=0 step=0.025
.csparam supply={vdd}
.csparam step={step}
.include openloop_fixture.spice

.control
* gm/(2 pi Cc) is read as |A| f at 1 MHz at every common mode. keepopinfo
* has each ac write its operating point as a plot just before its own, and
* the loop voltage across XR1 is read there.
option keepopinfo
let points  = floor(supply/step + 1.5)
let level   = vector(points)*step
let gm      = vector(points)
let loop    = vector(points)
let index   = 0
while index < points
  let common = level[index]
  if common > supply
    let common = supply
  end
  let offset = supply/2 - common
  alter vsrc dc = $&common
  alter v.xservo.vservo dc = $&offset
  ac lin 1 1meg 1meg
  let gm[index] = abs(v(out))
  setplot previous
  let loop[index] = 1000*v(xdut.xbias.nr)
  let index = index + 1
  * Each ac plot holds every vector of the extracted netlist, about 25 MB.
  * It is dropped after each point, and the curve stays in the constants.
  destroy all
end

* Curve file
setplot new
let cm_v    = level
let gm_mhz  = gm
let loop_mv = loop
setscale cm_v
set wr_singlescale
set wr_vecnames
wrdata gm_curve.txt gm_mhz loop_mv

* Summary
let gm_max_mhz    = maximum(gm_mhz)
let gm_min_mhz    = minimum(gm_mhz)
let deviation_pct = 100*(gm_max_mhz - gm_min_mhz)/(gm_max_mhz + gm_min_mhz)
let loop_min_mv   = minimum(loop_mv)
let loop_max_mv   = maximum(loop_mv)
print points gm_max_mhz gm_min_mhz deviation_pct loop_min_mv loop_max_mv
.endc
.end
