* ---------------------------------------------------------------------------
* handover.sp  Two followers on one node, one handing over to the other
* ---------------------------------------------------------------------------
* dut.spice in the working folder defines rropamp and sets vdd. The edges
* are those of the handover bench: A reads 0.3 VDD and B 0.7 VDD, both on
* NODE with the ADC's load, A on first. At 20 us EN of A falls as EN of B
* rises, and at 50 us they swap back. The handover time of each edge is
* the time until NODE stays within 1 mV of its value 30 us later. The
* operating point with B off does not converge on the transistors, and the
* transient one can leave A's bias loop off, so A's supply current before
* the first edge is compared with its current after it has restarted.
.include dut.spice
.csparam supply={vdd}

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
save v(node) i(vsup)
tran 5n 80u 0 20n

* Each follower holds the node in its turn
meas tran read_a find v(node) at=20u
meas tran read_b find v(node) at=50u
meas tran read_a_again find v(node) at=80u
let follow_a_mv = 1000*(read_a_again - 0.3*supply)
let follow_b_mv = 1000*(read_b - 0.7*supply)
print follow_a_mv follow_b_mv

* Supply current with A on, before the first edge and after its restart
meas tran idd_a avg i(vsup) from=15u to=20u
meas tran idd_a_again avg i(vsup) from=75u to=80u
let on_a_ua       = -1e6*idd_a
let on_a_again_ua = -1e6*idd_a_again
print on_a_ua on_a_again_ua

* Last time NODE is 1 mV from the reading after each edge
let dev_up   = 1000*abs(v(node) - read_b)
let dev_down = 1000*abs(v(node) - read_a_again)
meas tran last_up when dev_up=1 cross=LAST from=20u to=50u
meas tran last_down when dev_down=1 cross=LAST from=50u to=80u
let handover_up_us   = 1e6*(last_up - 20u)
let handover_down_us = 1e6*(last_down - 50u)
print handover_up_us handover_down_us
.endc
.end
