* ---------------------------------------------------------------------------
* enable_ramp.sp  EN receiver on a slow EN ramp up and back
* ---------------------------------------------------------------------------
.include ../cells/rropamp.spice

.param vdd=3.3

* receiver supply, read for the crowbar current
VSUP    VDD   0     {vdd}

* The PMOS loads sit on a rail of their own, so the charge that PD and PDN
* put on their gates is drawn through VSUP and never flows back into it.
VLOAD   VDDL  0     {vdd}

* EN from core logic, 0 to 1.2 V in 0.5 ms and back in 0.5 ms
VEN     ENS   0     PWL(0 0 0.5m 1.2 1m 0)
RCORE   ENS   EN    1k
XRX     VDD   0     EN    PD    PDN   rropamp_enable

* PD load, the switch gates of bias, class-AB and output
XLSR    VDDL  PD    VDDL  VDDL  sg13_hv_pmos  w=4u    l=0.4u
XLSD    VDDL  PD    VDDL  VDDL  sg13_hv_pmos  w=8u    l=0.4u
XLMPU   VDDL  PD    VDDL  VDDL  sg13_hv_pmos  w=0.5u  l=100u
XLMSO   0     PD    0     0     sg13_hv_nmos  w=1u    l=0.45u
XLSBN   0     PD    0     0     sg13_hv_nmos  w=1u    l=0.45u
XLSBNC  0     PD    0     0     sg13_hv_nmos  w=1u    l=0.45u
XLSNG   0     PD    0     0     sg13_hv_nmos  w=1u    l=0.45u
XLSAN   0     PD    0     0     sg13_hv_nmos  w=1u    l=0.45u
XLSGN   0     PD    0     0     sg13_hv_nmos  w=3u    l=0.45u

* PDN load
XLSBP   VDDL  PDN   VDDL  VDDL  sg13_hv_pmos  w=2u    l=0.4u
XLSBPC  VDDL  PDN   VDDL  VDDL  sg13_hv_pmos  w=2u    l=0.4u
XLSAP   VDDL  PDN   VDDL  VDDL  sg13_hv_pmos  w=1u    l=0.4u
XLSGP   VDDL  PDN   VDDL  VDDL  sg13_hv_pmos  w=6u    l=0.4u

.control
save v(vdd) v(en) v(pd) v(pdn) i(vsup)
tran 0.1u 1m 0 0.2u
let top  = v(vdd)[0]
let half = top/2
set half_v = $&half

* Switch levels, EN at the pin where PD crosses VDD/2
meas tran rise_v find v(en) when v(pd)=$half_v fall=1 to=0.5m
meas tran fall_v find v(en) when v(pd)=$half_v rise=1 from=0.5m
let on_margin_v  = 1.08 - rise_v
let off_margin_v = fall_v - 0.3

* PD edges over the whole ramp
let above   = v(pd) gt half
let count   = length(above)
let later   = above[1,count - 1]
let earlier = above[0,count - 2]
let edges   = mean(abs(later - earlier))*(count - 1)

* A receiver that switches more than once each way has no usable
* hysteresis, so it reads zero.
let hysteresis_mv = 1000*(rise_v - fall_v)*(abs(edges - 2) lt 0.5)

* Outputs at full levels, on at the top of the ramp and off at its end
meas tran pd_on_v find v(pd) at=0.5m
meas tran pdn_on_v find v(pdn) at=0.5m
meas tran pd_off_v find v(pd) at=1m
meas tran pdn_off_v find v(pdn) at=1m
let pd_on_gap_v   = pd_on_v
let pdn_on_gap_v  = top - pdn_on_v
let pd_off_gap_v  = top - pd_off_v
let pdn_off_gap_v = pdn_off_v

* Receiver supply current, its peak over the ramp and its level on
let supply_ua = -1e6*i(vsup)
meas tran crowbar_ua max supply_ua from=0 to=1m
meas tran on_ua find supply_ua at=0.5m

print rise_v fall_v hysteresis_mv on_margin_v off_margin_v edges crowbar_ua on_ua
print pd_on_gap_v pdn_on_gap_v pd_off_gap_v pdn_off_gap_v
.endc
.end
