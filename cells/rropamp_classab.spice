* ---------------------------------------------------------------------------
* rropamp_classab.spice  Floating class-AB control and floating source
* ---------------------------------------------------------------------------
.subckt rropamp_classab VDD VSS VBP VBN GATEP GATEN MIRP MIRN PD PDN

* pmos translinear stack
XMDP1  STACKP  STACKP  VDD     VDD  sg13_hv_pmos  w=10.8u  l=0.8u  $ XMPO density at 10 uA, IQ = 20x stack current
XMDP2  BIASP   BIASP   STACKP  VDD  sg13_hv_pmos  w=6u     l=2u    $ gm/ID 4 keeps XMFP2 in strong inversion below MIRP
XMSN   BIASP   VBN     VSS     VSS  sg13_hv_nmos  w=4u     l=2u    $ unit sink, 10 uA

* nmos translinear stack
XMDN1  STACKN  STACKN  VSS     VSS  sg13_hv_nmos  w=1.5u   l=0.5u  $ XMNO density at 10 uA, IQ = 20x stack current
XMDN2  BIASN   BIASN   STACKN  VSS  sg13_hv_nmos  w=2u     l=2u    $ gm/ID 4.5 keeps XMFN2 in strong inversion above MIRN
XMSP   BIASN   VBP     VDD     VDD  sg13_hv_pmos  w=12u    l=2u    $ unit source, 10 uA

* floating class-AB pair
XMFP   GATEN   BIASP   GATEP   VDD  sg13_hv_pmos  w=9.6u   l=2u    $ 1.6x XMDP2, trimmed for IQ 200 uA
XMFN   GATEP   BIASN   GATEN   VSS  sg13_hv_nmos  w=3.2u   l=2u    $ 1.6x XMDN2, trimmed for IQ 200 uA

* floating current source
XMFP2  MIRN    BIASP   MIRP    VDD  sg13_hv_pmos  w=11u    l=2u    $ 15 uA at gm/ID 4.3, gm a fifth of the top mirror gm
XMFN2  MIRP    BIASN   MIRN    VSS  sg13_hv_nmos  w=2.8u   l=2u    $ 15 uA, gm matched to XMFP2 so mirror steering cancels in IB

* power-down switches
* Off, the stacks lose their current and BIASP and BIASN would float about
* a threshold inside the rails, leaving the floating pair a few uA between
* the held output gates. These pulls turn all four floating devices off.
XSAP   BIASP   PDN     VDD     VDD  sg13_hv_pmos  w=1u     l=0.4u  $ BIASP to VDD
XSAN   BIASN   PD      VSS     VSS  sg13_hv_nmos  w=1u     l=0.45u $ BIASN to VSS

.ends rropamp_classab
