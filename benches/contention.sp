* ---------------------------------------------------------------------------
* contention.sp  Two followers driving one ADC input at once
* ---------------------------------------------------------------------------
* Follower A reads 0.3 VDD and holds NODE with the ADC's load. B, reading
* 0.7 VDD, is enabled at 10 us, before A is disabled at 15 us, as software
* that enables one buffer before it disables the other would do.
.include ../cells/rropamp.spice

.param vdd=3.3

VSUP    VDD   0     {vdd}
* EN between 0 V and 1.08 V, the lowest on level, edges of 1 ns
VENA    ENA   0     PWL(0 1.08 15u 1.08 15.001u 0)
VENB    ENB   0     PWL(0 0 10u 0 10.001u 1.08)
VMID    MID   0     {vdd/2}
VSRCA   SRCA  0     {0.3*vdd}
VSRCB   SRCB  0     {0.7*vdd}

RSRCA   SRCA  INPA  1k
XA      VDD   0     INPA  NODE  NODE  ENA  rropamp
RSRCB   SRCB  INPB  1k
XB      VDD   0     INPB  NODE  NODE  ENB  rropamp
RLOAD   NODE  MID   10k
CLOAD   NODE  0     10p

.control
save i(vsup) v(node) v(srca) v(srcb) v(xa.xbias.nr) v(xb.xbias.nr)
tran 2n 25u 0 5n

* Supply current while both drive. The largest value is taken, since the
* current peaks soon after B wakes, before the node and the limits settle.
meas tran idd_max_a min i(vsup) from=10u to=15u
meas tran idd_end_a avg i(vsup) from=14u to=15u
meas tran node_fight_v avg v(node) from=14u to=15u
let idd_ma     = -1e3*idd_max_a
let idd_end_ma = -1e3*idd_end_a

* Each follower holds the node on its own, A before B wakes and B at the end
meas tran read_a_v find v(node) at=10u
meas tran read_b_v find v(node) at=25u
meas tran input_a_v find v(srca) at=25u
meas tran input_b_v find v(srcb) at=25u
let track_a_mv = 1e3*abs(read_a_v - input_a_v)
let track_b_mv = 1e3*abs(read_b_v - input_b_v)

* Jump of the node after A lets go: the largest move from where the fight
* left it, and how far the node passes B's reading on the way
meas tran node_release_v find v(node) at=15u
let node_move = abs(v(node) - node_release_v)
meas tran jump_v max node_move from=15u to=25u
let rising = 2*(read_b_v gt node_release_v) - 1
let beyond = rising*(v(node) - read_b_v)
meas tran overshoot_v max beyond from=15u to=25u
let jump_mv      = 1e3*jump_v
let overshoot_mv = 1e3*overshoot_v

* Both bias loops run: the drop across each loop resistor
meas tran bias_a_v find v(xa.xbias.nr) at=14u
meas tran bias_b_v find v(xb.xbias.nr) at=14u
let bias_a_mv = 1e3*bias_a_v
let bias_b_mv = 1e3*bias_b_v

* A node that neither follower holds alone shows a follower that never
* turned on or off, and no figure is printed.
let alone = (track_a_mv lt 10)*(track_b_mv lt 10)
print track_a_mv track_b_mv bias_a_mv bias_b_mv
if alone
  print idd_ma idd_end_ma node_fight_v jump_mv overshoot_mv
else
  echo Error: a follower did not hold the node on its own before or after the overlap
end
.endc
.end
