* ---------------------------------------------------------------------------
* enable_levels.sp  EN receiver switch point and EN current
* ---------------------------------------------------------------------------
.include ../cells/rropamp.spice

.param vdd=3.3

VSUP    VDD  0    {vdd}
VEN     EN   0    0
XRX     VDD  0    EN   PD   PDN  rropamp_enable

.control
op
let top  = v(vdd)
let half = top/2
set top_v = $&top
set half_v = $&half
dc VEN 0 $top_v 1m

* Switch point, and the margins to the on and off levels
meas dc switch_v when v(pd)=$half_v
let on_margin_v  = 1.08 - switch_v
let off_margin_v = switch_v - 0.3

* Outputs at the levels, PD within 0.1 V of its rail at each
meas dc pd_at_on_v find v(pd) at=1.08
meas dc pd_at_off_v find v(pd) at=0.3
let pd_off_gap_v = $top_v - pd_at_off_v

* EN current, highest at EN = VDD, the sweep's last point
let en_ua = -1e6*i(ven)
let last  = length(en_ua) - 1
let en_current_ua = en_ua[last]
let en_top_v = v(en)[last]
meas dc en_on_ua find en_ua at=1.08
print switch_v on_margin_v off_margin_v pd_at_on_v pd_off_gap_v en_top_v en_current_ua en_on_ua
.endc
.end
