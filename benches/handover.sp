* ---------------------------------------------------------------------------
* handover.sp  Two followers on one ADC input, one handing over to the other
* ---------------------------------------------------------------------------
* Follower A reads 0.3 VDD and follower B 0.7 VDD, both outputs on NODE with
* the ADC's load. A is on first. At 20 us EN of A falls as EN of B rises;
* at 50 us they swap back. The handover time is the time from an edge
* until NODE stays within 1 mV of its value 30 us later, the worse of the
* two edges.
.include ../cells/rropamp.spice

.param vdd=3.3

VSUP    VDD   0     {vdd}
* EN between 0 V and 1.08 V, the lowest on level, edges of 1 ns
VENA    ENA   0     PWL(0 1.08 20u 1.08 20.001u 0 50u 0 50.001u 1.08)
VENB    ENB   0     PWL(0 0 20u 0 20.001u 1.08 50u 1.08 50.001u 0)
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
save v(node) v(srca) v(srcb) v(xa.xbias.nr) v(xb.xbias.nr)
tran 5n 80u 0 20n

* A's reading before the first edge, B's at the end of its turn, each
* against its own input
meas tran read_a find v(node) at=20u
meas tran read_b find v(node) at=50u
meas tran read_a_again find v(node) at=80u
meas tran input_a find v(srca) at=80u
meas tran input_b find v(srcb) at=80u
let track_a_mv       = 1000*abs(read_a - input_a)
let track_b_mv       = 1000*abs(read_b - input_b)
let track_a_again_mv = 1000*abs(read_a_again - input_a)

* Last time NODE is 1 mV from the reading after each edge. The deviation
* is forced above 1 mV up to the edge, so a node that never moves crosses
* just after it.
let dev_up   = 1000*abs(v(node) - read_b) + 2*(time le 20u)
let dev_down = 1000*abs(v(node) - read_a_again) + 2*(time le 50u)
meas tran last_up when dev_up=1 cross=LAST from=15u to=50u
meas tran last_down when dev_down=1 cross=LAST from=45u to=80u

* An edge whose reading is not within 10 mV of the input of the follower
* that should hold the node reads the whole 30 us window
let ok_up   = (track_a_mv lt 10)*(track_b_mv lt 10)
let ok_down = (track_b_mv lt 10)*(track_a_again_mv lt 10)
let up_us   = ok_up*1e6*(last_up - 20u) + (1 - ok_up)*30
let down_us = ok_down*1e6*(last_down - 50u) + (1 - ok_down)*30
let time_us = (up_us + down_us + abs(up_us - down_us))/2

* Each bias loop runs in its turn: A before the first edge, B before the second
meas tran loop_a find v(xa.xbias.nr) at=20u
meas tran loop_b find v(xb.xbias.nr) at=50u
let loop_a_mv = 1000*loop_a
let loop_b_mv = 1000*loop_b
print track_a_mv track_b_mv track_a_again_mv up_us down_us time_us loop_a_mv loop_b_mv
wrdata handover.txt v(node)
.endc
.end
