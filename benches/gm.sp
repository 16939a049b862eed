* ---------------------------------------------------------------------------
* gm.sp  Input gm over a common mode of 0 V to VDD
* ---------------------------------------------------------------------------
.param vdd=3.3 cm_side=0 step=0.025
.csparam supply={vdd}
.csparam step={step}
.include openloop_fixture.spice

.control
* gm/(2 pi Cc) is read as |A| f at 1 MHz, at every step of common mode.
* The ac analysis finds its own operating point, so no op runs in the loop.
* keepopinfo has the ac write that point as a plot of its own just before
* the ac plot, and the loop voltage across XR1 is read there. Each plot is
* destroyed once read, or the extracted run grows to gigabytes.
option keepopinfo
let points   = floor(supply/step + 1.5)
let level    = vector(points)*step
let gm_mhz   = vector(points)
let loop_now = vector(points)
let held     = vector(2)
let retried  = 0
let index    = 0
* The servo holds OUT at mid-supply, so an operating point with OUT away
* from it is none: ngspice's transient fallback, taken when gmin and source
* stepping fail, ends where the servo's 1 GF left INN. Such a point is
* taken again with gmin stepped by 5 and then by 1.5 in place of 2. A
* point still off after that keeps its figure, which reads as a dead
* amplifier and fails the row.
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
    let gm_mhz[index] = abs(v(out))
    setplot previous
    let loop_now[index] = 1000*v(xdut.xbias.nr)
    let held[0] = abs(v(out) - supply/2)
    destroy all
    let tries = tries + 1
  end
  option gminfactor=2
  let retried = retried + tries - 1
  let index = index + 1
end

let gm_max_mhz    = maximum(gm_mhz)
let gm_min_mhz    = minimum(gm_mhz)
let deviation_pct = 100*(gm_max_mhz - gm_min_mhz)/(gm_max_mhz + gm_min_mhz)
let loop_min_mv   = minimum(loop_now)
let loop_max_mv   = maximum(loop_now)
let retried_points = retried
print gm_max_mhz gm_min_mhz deviation_pct loop_min_mv loop_max_mv retried_points
.endc
.end
