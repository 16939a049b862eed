* ---------------------------------------------------------------------------
* standin_rropamp.spice  Linear stand-in of the amplifier for bench tests
* ---------------------------------------------------------------------------
* A transconductance into an integrator (gm/(2 pi cint) = 10 MHz), one more
* pole, and an ideal output. gm may slope with the common mode and the input
* may carry an offset, so that each bench figure has a known answer. EN is
* not used here. The devices and nodes that the benches probe are stand-ins
* of the same names.
.param gm0=628.3185u slope=0 cint=10p rint=1G rpole=1k cpole=15.91549p
.param osa=0 osb=0 iloop=10u istart=0.1u

.subckt rropamp VDD VSS INP INN OUT EN

* Amplifier
RMID1   VDD   MID   1Meg
RMID2   MID   VSS   1Meg
BGM     MID   X     I = {gm0}*(1 + {slope}*v(INP))*(v(INP) - v(INN) + {osa} + {osb}*v(INP))
RINT    X     MID   {rint}
CINT    X     MID   {cint}
EPOLE   P     MID   X    MID  1
RPOLE   P     Q     {rpole}
CPOLE   Q     MID   {cpole}
EOUT    OUT   VSS   Q    VSS  1

* Fold nodes
VNF1    NFOLD1 VSS  0.30
VNF2    NFOLD2 VSS  0.31
VPF1    VDD   PFOLD1 0.32
VPF2    VDD   PFOLD2 0.33

* Probed devices, their currents scaled with the supply
XOUTPUT VDD   VSS   standin_output
XBIAS   VDD   VSS   standin_bias
.ends rropamp

.subckt standin_output VDD VSS
XMPO    PD    PD    VDD  VDD  sg13_hv_pmos w=12u l=2u
BMPO    PD    VSS   I = 200u*v(VDD, VSS)/3.3
XMNO    ND    ND    VSS  VSS  sg13_hv_nmos w=4u  l=2u
BMNO    VDD   ND    I = 190u*v(VDD, VSS)/3.3
.ends standin_output

.subckt standin_bias VDD VSS
XMP1    LD    LD    VDD  VDD  sg13_hv_pmos w=12u l=2u
BMP1    LD    VSS   I = {iloop}*v(VDD, VSS)/3.3
XMSU    SD    SD    VSS  VSS  sg13_hv_nmos w=4u  l=2u
BMSU    VDD   SD    I = {istart}*v(VDD, VSS)/3.3
.ends standin_bias
