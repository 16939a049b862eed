* ---------------------------------------------------------------------------
* enable_levels.sp  EN receiver switch levels and EN current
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

* Each point of a DC sweep starts from the one before, so the receiver
* stays on its branch until the switch level, and the two sweeps show
* the hysteresis.

* Sweep up: rising level, PD at the on level, EN current at EN = VDD
dc VEN 0 $top_v 1m
meas dc rise_v when v(pd)=$half_v fall=1
meas dc pd_at_on_v find v(pd) at=1.08
let en_ua = -1e6*i(ven)
let last  = length(en_ua) - 1
let en_current_ua = en_ua[last]
let en_top_v = v(en)[last]
meas dc en_on_ua find en_ua at=1.08
set up = $curplot

* Sweep down: falling level, PD at the off level
dc VEN $top_v 0 -1m
meas dc fall_v when v(pd)=$half_v rise=1
meas dc pd_at_off_v find v(pd) at=0.3
let pd_off_gap_v = $top_v - pd_at_off_v

* Margins, each from the level on its own side
let rise_v        = {$up}.rise_v
let pd_at_on_v    = {$up}.pd_at_on_v
let en_current_ua = {$up}.en_current_ua
let en_top_v      = {$up}.en_top_v
let en_on_ua      = {$up}.en_on_ua
let on_margin_v   = 1.08 - rise_v
let off_margin_v  = fall_v - 0.3
print rise_v fall_v on_margin_v off_margin_v pd_at_on_v pd_off_gap_v en_top_v en_current_ua en_on_ua
.endc
.end
