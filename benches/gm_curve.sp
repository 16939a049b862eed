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
let held    = vector(2)
let index   = 0
* An operating point with OUT away from the servo's mid-supply is none (the
* transient fallback's end), and is taken again as in gm.sp.
while index < points
  let common = level[index]
  if common > supply
    let common = supply
  end
  let offset = supply/2 - common
  alter vsrc dc = $&common
  alter v.xservo.vservo dc = $&offset
  let tries   = 0
  let held[0] = 1
  while held[0] > 0.05
    if tries = 1
      option gminfactor=5
    end
    if tries = 2
      option gminfactor=1.5
    end
    if tries = 3
      break
    end
    ac lin 1 1meg 1meg
    let gm[index] = abs(v(out))
    setplot previous
    let loop[index] = 1000*v(xdut.xbias.nr)
    let held[0] = abs(v(out) - supply/2)
    * Each ac plot holds every vector of the extracted netlist, about 25 MB.
    * It is dropped after each point, and the curve stays in the constants.
    destroy all
    let tries = tries + 1
  end
  option gminfactor=2
  let index = index + 1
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
