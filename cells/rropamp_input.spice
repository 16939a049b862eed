* ---------------------------------------------------------------------------
* rropamp_input.spice  Complementary input pairs with gm steering network
* ---------------------------------------------------------------------------
.subckt rropamp_input VDD VSS INP INN VBP VREF VREFL VREFH PFOLD1 PFOLD2 NFOLD1 NFOLD2

* Tail source
XMT    PTAIL  VBP    VDD    VDD  sg13_hv_pmos w=72u  l=2u ng=6   $ six unit sources, IT = 60 uA

* PMOS pair
XMP1   NFOLD2 INP    PTAIL  VDD  sg13_hv_pmos w=320u l=1u ng=32  $ gm/ID 17 at 30 uA, W*L 320 um2 for offset
XMP2   NFOLD1 INN    PTAIL  VDD  sg13_hv_pmos w=320u l=1u ng=32  $ matches XMP1

* NMOS pair
XMN1   PFOLD2 INP    NTAIL  VSS  sg13_hv_nmos w=200u l=1u ng=20  $ gm/ID 24 at 21 uA, W*L 200 um2 for offset
XMN2   PFOLD1 INN    NTAIL  VSS  sg13_hv_nmos w=200u l=1u ng=20  $ matches XMN1

* Current switch and NMOS tail mirror
XMSW   SWD    VREF   PTAIL  VDD  sg13_hv_pmos w=160u l=1u ng=16  $ half a pair device, transition 70 mV above VREF
XMM1   SWD    SWD    VSS    VSS  sg13_hv_nmos w=64u  l=4u ng=16  $ long L so the NMOS tail holds over the common mode
XMM2   NTAIL  SWD    VSS    VSS  sg13_hv_nmos w=44u  l=4u ng=11  $ k = 11/16 equalises pair gm at the rails

* ---------------------------------------------------------------------------
* gm correction, low window
* ---------------------------------------------------------------------------
* A replica of the steering at VREFL. The stack carries roughly the lesser of
* the replica pair and switch currents, so it sinks tail current only where
* both input pairs conduct.
XLT    LTAIL  VBP    VDD    VDD  sg13_hv_pmos w=12u  l=2u        $ one unit source, 10 uA
XLP1   LPD    INP    LTAIL  VDD  sg13_hv_pmos w=16u  l=1u        $ replica pair, 1/20 of XMP1 for little input load
XLP2   LPD    INN    LTAIL  VDD  sg13_hv_pmos w=16u  l=1u        $ drains joined, so no differential signal
XLS    LSD    VREFL  LTAIL  VDD  sg13_hv_pmos w=8u   l=1u        $ pair-to-switch ratio as in the main steering
XLPD   LPD    LPD    VSS    VSS  sg13_hv_nmos w=4u   l=2u        $ unit diode
XLSD   LSD    LSD    VSS    VSS  sg13_hv_nmos w=4u   l=2u        $ unit diode
XLA    PTAIL  LPD    LMID   VSS  sg13_hv_nmos w=8u   l=2u        $ twice the unit, peak sink 5 uA at tt
XLB    LMID   LSD    VSS    VSS  sg13_hv_nmos w=8u   l=2u        $ twice the unit

* ---------------------------------------------------------------------------
* gm correction, high window
* ---------------------------------------------------------------------------
XHT    HTAIL  VBP    VDD    VDD  sg13_hv_pmos w=12u  l=2u        $ one unit source, 10 uA
XHP1   HPD    INP    HTAIL  VDD  sg13_hv_pmos w=16u  l=1u        $ as XLP1
XHP2   HPD    INN    HTAIL  VDD  sg13_hv_pmos w=16u  l=1u        $ as XLP2
XHS    HSD    VREFH  HTAIL  VDD  sg13_hv_pmos w=8u   l=1u        $ as XLS
XHPD   HPD    HPD    VSS    VSS  sg13_hv_nmos w=4u   l=2u        $ unit diode
XHSD   HSD    HSD    VSS    VSS  sg13_hv_nmos w=4u   l=2u        $ unit diode
XHA    PTAIL  HPD    HMID   VSS  sg13_hv_nmos w=8u   l=2u        $ as XLA
XHB    HMID   HSD    VSS    VSS  sg13_hv_nmos w=8u   l=2u        $ as XLB

.ends rropamp_input
