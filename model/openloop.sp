* ---------------------------------------------------------------------------
* openloop.sp  Open loop of the transistors or of the fitted model
* ---------------------------------------------------------------------------
* dut.spice in the working folder defines rropamp and sets vdd
.include dut.spice
.include ../benches/servo.spice
.csparam supply={vdd}

VSUP    VDD  0    {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN   0    1.08
VMID    MID  0    {vdd/2}
VSRC    SRC  0    DC {vdd/2} AC 1
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  INN  OUT  EN  rropamp
XSERVO  OUT  INN  servo offset=0
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p
IPROBE  0    OUT  DC 0 AC 0
* The servo's 1 GF and 1 GH hold the loop open above 0.1 Hz, so when gmin
* and source stepping fail, ngspice's transient fallback ends with INN still
* near where the ramp left it and an output at a rail that is no operating
* point. The output stage's current limit turns the sense off as OUT nears a
* rail, and from a cold start that drew gmin stepping towards such a state:
* one mismatch sample of the gm sweep read a dead amplifier at 1.125 V. The
* nodeset starts each operating point with OUT at mid-supply, where the
* servo holds it except in the sweep of gain against output level, and
* ngspice releases it before the final iterations.
.nodeset v(OUT)={vdd/2}
* Dynamic gmin stepping divides gmin by 2 at each step in place of 10, as
* in the benches' open-loop fixture, which gives the runs behind it.
.option gminfactor=2

.control
set wr_singlescale

* gm grid, |A| f at 1 MHz at 21 common modes from 0 V to VDD
let index = 0
while index < 21
  let common = supply*index/20
  let offset = supply/2 - common
  alter vsrc dc = $&common
  alter v.xservo.vservo dc = $&offset
  ac lin 1 1meg 1meg
  let grid_hz = abs(v(out))*1e6
  print grid_hz
  destroy all
  let index = index + 1
end

* Response at 0.1 V from the lower rail, at mid-supply and 0.1 V from the upper rail
let sides = vector(3)
let sides[0] = 0.1
let sides[1] = supply/2
let sides[2] = supply - 0.1
let index = 0
while index < 3
  let common = sides[index]
  let offset = supply/2 - common
  alter vsrc dc = $&common
  alter v.xservo.vservo dc = $&offset
  ac dec 50 0.1 1G
  let response_re = real(v(out))
  let response_im = imag(v(out))
  if index = 0
    wrdata response_low.txt response_re response_im
  end
  if index = 1
    wrdata response_mid.txt response_re response_im
  end
  if index = 2
    wrdata response_high.txt response_re response_im
  end
  destroy all
  let index = index + 1
end

* Gain at 1 Hz against output level, common mode at mid-supply
let common = supply/2
alter vsrc dc = $&common
compose gaps values 0.05 0.1 0.2 0.35 0.6 0.9
let levels = vector(12)
let index = 0
while index < 6
  let levels[index] = gaps[index]
  let levels[index + 6] = supply - gaps[index]
  let index = index + 1
end
let index = 0
while index < 12
  let offset = levels[index] - supply/2
  alter v.xservo.vservo dc = $&offset
  op
  let level_v = v(out)
  print level_v
  ac lin 1 1 1
  let level_gain_db = vdb(out)
  print level_gain_db
  destroy all
  let index = index + 1
end

* Output impedance at mid-supply, the input held
alter v.xservo.vservo dc = 0
alter vsrc ac = 0
alter iprobe ac = 1
ac dec 20 1k 100meg
let impedance_re = real(v(out))
let impedance_im = imag(v(out))
wrdata impedance.txt impedance_re impedance_im
destroy all

* Quiescent current from a transient, the output at mid-supply
alter iprobe ac = 0
tran 50n 10u 0 100n
meas tran idd avg i(vsup) from=5u to=10u
meas tran out_v avg v(out) from=5u to=10u
let idd_ua = -1e6*idd
print idd_ua out_v
.endc
.end
