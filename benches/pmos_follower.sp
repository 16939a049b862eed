* ---------------------------------------------------------------------------
* pmos_follower.sp  Follower on a PMOS input pair alone, for comparison
* ---------------------------------------------------------------------------
* Not part of the IP. The single PMOS-pair buffer that rropamp replaces is
* rebuilt from rropamp's own bias, summing, class-AB, output and EN cells
* behind a PMOS pair and tail of the drawn sizes, with no NMOS pair and no
* steering. Its curve is drawn beside the dc_error bench's.
.include ../cells/rropamp.spice

* The PMOS drains land on the NMOS fold nodes as in the drawn stage, and the
* PMOS fold nodes take no pair current, so the summing stage runs at every
* input as it does in rropamp near ground, where the NMOS pair is off. A DC
* sweep alone is run, so the stage carries no wire loads.
.subckt pmos_input VDD VSS INP INN VBP NFOLD1 NFOLD2
XMT    PTAIL  VBP    VDD    VDD  sg13_hv_pmos w=72u  l=2u ng=6   $ six unit sources, IT = 60 uA
XMP1   NFOLD2 INP    PTAIL  VDD  sg13_hv_pmos w=320u l=1u ng=32
XMP2   NFOLD1 INN    PTAIL  VDD  sg13_hv_pmos w=320u l=1u ng=32
.ends pmos_input

.subckt pmos_buffer VDD VSS INP INN OUT EN
XENABLE   VDD VSS EN PD PDN                                                 rropamp_enable
XBIAS     VDD VSS VBP VBPC VBN VBNC VREF VREFL VREFH PD PDN                 rropamp_bias
XINPUT    VDD VSS INP INN VBP NFOLD1 NFOLD2                                 pmos_input
XSUMMING  VDD VSS VBPC VBNC PFOLD1 PFOLD2 NFOLD1 NFOLD2 GATEP GATEN MIRP MIRN rropamp_summing
XCLASSAB  VDD VSS VBP VBN GATEP GATEN MIRP MIRN PD PDN                      rropamp_classab
XOUTPUT   VDD VSS VBP VBN GATEP GATEN OUT PD PDN                            rropamp_output
.ends pmos_buffer

.param vdd=3.3 step=0.01
.csparam supply={vdd}
.csparam step={step}

VSUP    VDD  0    {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN   0    1.08
VMID    MID  0    {vdd/2}
VSRC    SRC  0    {vdd/2}
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  OUT  OUT  EN  pmos_buffer
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

.control
save v(src) v(out) v(xdut.xbias.nr)
dc vsrc 0 $&supply $&step

let error_mv = 1000*(v(out) - v(src))
let size     = abs(error_mv)
let loop_mv  = 1000*v(xdut.xbias.nr)
let top      = supply - 0.15
let middle   = supply/2

* Figures at mid-supply, 0.15 V from each rail and worst between them
meas dc error_mid_mv  find error_mv at=$&middle
meas dc error_low_mv  find error_mv at=0.15
meas dc error_high_mv find error_mv at=$&top
meas dc worst_mv      max size from=0.15 to=$&top
meas dc loop_min_mv   min loop_mv
meas dc loop_max_mv   max loop_mv

* Curve file
let input_v = v(src)
setscale input_v
set wr_singlescale
set wr_vecnames
wrdata dc_error.txt error_mv
.endc
.end
