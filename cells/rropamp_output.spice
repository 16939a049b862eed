* ---------------------------------------------------------------------------
* rropamp_output.spice  Class-AB output pair, Miller compensation, current limit
* ---------------------------------------------------------------------------
.subckt rropamp_output VDD VSS VBP VBN GATEP GATEN OUT PD PDN

* output pair
XMPO   OUT    GATEP  VDD    VDD  sg13_hv_pmos  w=216u  l=0.8u  ng=12  $ IQ 200 uA at gm/ID 8, Vsg leaves XMPC2 saturated at ff_hot
XMNO   OUT    GATEN  VSS    VSS  sg13_hv_nmos  w=30u   l=0.5u  ng=8   $ IQ 200 uA at gm/ID 8, Vgs leaves XMNC2 saturated at ff_hot

* miller halves
XCCP   OUT    ZEROP         cap_cmim  w=41u  l=41u                    $ 2.5 pF, half of Cc, UGF 12 MHz at ss_hot
XRZP   ZEROP  GATEP  VSS    rppd      w=1u   l=12u                     $ 3.1 kOhm, zero near p2 for 68 deg at ff_hot
XCCN   OUT    ZERON         cap_cmim  w=41u  l=41u                    $ 2.5 pF, half of Cc, UGF 12 MHz at ss_hot
XRZN   ZERON  GATEN  VSS    rppd      w=1u   l=12u                     $ 3.1 kOhm, zero near p2 for 68 deg at ff_hot

* power-down switches
* Off, another buffer may swing OUT rail to rail in 200 ns: 45 uA through a
* 2.5 pF Miller half, which must move neither gate by 100 mV.
XSGP   GATEP  PDN    VDD    VDD  sg13_hv_pmos  w=6u    l=0.4u  ng=2   $ 1.2 kOhm at ss_hot, holds XMPO off
XSGN   GATEN  PD     VSS    VSS  sg13_hv_nmos  w=3u    l=0.45u        $ 0.7 kOhm at ss_hot, holds XMNO off

* ===========================================================================
* Current limit
* ===========================================================================
* Each sense device copies its output device's current at a small ratio
* into a threshold taken from a bias line, so the limit follows T/R as the
* summing stage's drive on the gate does. Below the threshold the sense node
* sits at its rail and the limit draws only the sense current. Above it the
* excess returns, doubled, as a current that lifts GATEP (or lowers GATEN).
* The output gate is the loop's one high-impedance node, so it sets the
* dominant pole. Off, the gates and bias lines sit at the rails that turn
* every device of the limit off.
*
* Keep the loop gain at two and the clamp diodes loaded by long MOS keepers.
* With a gain of four, with the diode nodes left to leakage, or with rhigh
* keepers, gmin and source stepping failed at scattered points of the gm
* sweep and of the other benches behind the DC servo, which then read a
* dead amplifier (signoff sim of gm at tt, 2026-12-25 21:36 UTC, deviation
* 99.99 %, and scratch copies of the gm, open-loop and supply benches,
* 20:49 to 23:15 UTC). The threshold devices are 1 um long, half the bias
* lines' unit. At the unit's length their gate charge on VBP and VBN slowed
* every enable and stretched the handover by 6 to 9 % (signoff sim of
* handover at the four corners, 20:27 to 20:39 UTC). Every run here had the
* output stage and the other blocks as schematic, with the input stage
* extracted.
*
* A cascode with its gate on OUT turns each sense device off while OUT is
* within about a volt of that device's rail. There the output device runs
* in triode at full gate drive and passes only the load current, which a
* sense device in saturation would read as several milliamps and so cut the
* swing.

* cascode gates
* The cascodes see OUT through a resistor. Tied straight to OUT, or through
* 10 kOhm, they stopped the open-loop fixture's transient on timestep too
* small in its first nanosecond, where 30 kOhm and more let it run (scratch
* copies of the supply bench at tt, cm_side +1, schematic, 2026-12-25 20:49
* to 20:57 UTC).
XRC    OUT    CASC   VSS    rhigh     w=0.5u  l=48u  b=0              $ 156 kOhm at tt, 100 kOhm at ff_hot

* source limit
XMSP   DRAINP GATEP  VDD    VDD  sg13_hv_pmos  w=3u    l=0.8u         $ 1/72 of XMPO at its L, 44 uA at a 3.2 mA output
XMKP   SENSP  CASC   DRAINP VDD  sg13_hv_pmos  w=4u    l=0.4u         $ cascode, off as OUT nears VDD
XMTP   SENSP  VBN    VSS    VSS  sg13_hv_nmos  w=5u    l=1u    ng=2   $ 2.5 units' W/L, centres the limit in 2 to 5 mA across T/R
XMDP   SENSP  SENSP  VSS    VSS  sg13_hv_nmos  w=2u    l=0.5u  ng=2   $ takes the excess, short L keeps its pole far above the loop
XMMP   CLAMPP SENSP  VSS    VSS  sg13_hv_nmos  w=2u    l=0.5u  ng=2   $ copy of XMDP
XMQP   CLAMPP CLAMPP VDD    VDD  sg13_hv_pmos  w=4u    l=0.4u         $ diode for XMCP
XMCP   GATEP  CLAMPP VDD    VDD  sg13_hv_pmos  w=8u    l=0.4u  ng=2   $ 2x XMQP outruns the summing stage's pull 20 to 35 uA past the threshold
XKP    CLAMPP VSS    VDD    VDD  sg13_hv_pmos  w=0.5u  l=4u           $ keeper, about 100 kOhm, holds XMCP off at rest

* sink limit
XMSN   DRAINN GATEN  VSS    VSS  sg13_hv_nmos  w=0.5u  l=0.5u         $ 1/60 of XMNO at its L, 53 uA at a 3.2 mA output
XMKN   SENSN  CASC   DRAINN VSS  sg13_hv_nmos  w=2u    l=0.45u        $ cascode, off as OUT nears VSS
XMTN   SENSN  VBP    VDD    VDD  sg13_hv_pmos  w=10u   l=1u    ng=2   $ 1.7 units' W/L, centres the limit likewise
XMDN   SENSN  SENSN  VDD    VDD  sg13_hv_pmos  w=4u    l=0.4u  ng=2   $ takes the excess, short L keeps its pole far above the loop
XMMN   CLAMPN SENSN  VDD    VDD  sg13_hv_pmos  w=4u    l=0.4u  ng=2   $ copy of XMDN
XMQN   CLAMPN CLAMPN VSS    VSS  sg13_hv_nmos  w=2u    l=0.5u         $ diode for XMCN
XMCN   GATEN  CLAMPN VSS    VSS  sg13_hv_nmos  w=4u    l=0.5u  ng=2   $ 2x XMQN outruns the summing stage's pull 20 to 35 uA past the threshold
XKN    CLAMPN VDD    VSS    VSS  sg13_hv_nmos  w=0.5u  l=12u          $ keeper, about 100 kOhm, holds XMCN off at rest

.ends rropamp_output
