=================
rropamp datasheet
=================

.. include:: figures.rst

Rail-to-rail input and output operational amplifier, IHP SG13G2, sg13_hv 3.3 V MOS.

1. Description
==============

rropamp buffers slow monitor voltages, such as received optical power and laser bias, into a sampling ADC. Both inputs and the output reach each rail. Complementary NMOS and PMOS input pairs share one 60 uA tail current, and a current switch steers it from the PMOS pair to the NMOS pair as the common mode rises past a reference at 0.470 VDD. Two correction windows, one 32 mV below and one 32 mV above that reference, take part of the tail current away where both pairs conduct. The total input gm therefore stays within a few percent from rail to rail, and one Miller capacitance compensates the amplifier at every common mode. A folded-cascode summing stage, a floating class-AB control and a common-source output pair follow. A beta-multiplier with its own start-up biases every block.

An EN input, driven directly by 1.2 V core logic, turns the amplifier off. Off, it draws a few nA and its output is high-impedance, so two or more rropamp followers can share one ADC input and the one being read drives it (section 1.3).

Every figure in this datasheet comes from ngspice on the kit's models. Every block is drawn. Figures of the sign-off run (section 2.1) were simulated with all six blocks extracted from their layouts (devices and wiring capacitance); older figures name the blocks that their run extracted. No part has been fabricated.

1.1 Block diagram
-----------------

The amplifier is built from the six blocks below, each one subcircuit in ``cells/``.

===================  ==================================================================  =========
Block                Function                                                            View
===================  ==================================================================  =========
rropamp_enable       Schmitt EN receiver, PD and PDN at VDD levels                        drawn
rropamp_bias         beta-multiplier, start-up, cascode replicas, reference divider      drawn
rropamp_input        NMOS and PMOS pairs, current switch, NMOS tail mirror, correction   drawn
rropamp_summing      two cascoded mirrors that add the pair currents                     drawn
rropamp_classab      floating current source and floating class-AB control               drawn
rropamp_output       output pair, split Miller capacitance, current limit of 2 to 5 mA    drawn
===================  ==================================================================  =========

Each block is drawn by its own script from the kit's PCells (section 3, last figures). Every row ends in dummies, and each layout build computes the centroid of each matched group from the placed devices and stops when one lies more than 0.05 um from its pair's centre. Each block is clean in the kit's DRC, matches its schematic in LVS and has one row of its own on a bench in which it alone is extracted, in a sign-off configuration of its own. The areas and those rows are given in the table below, from ``signoff run`` of each block's configuration in the CI run of commit b95cbe0 (2026-12-26, 09:50 to 09:55 UTC), each of which ended SIGNOFF PASS with its planted drawing error caught by LVS. Each worst figure is the worst of the four corners and, where the row has them, the three common modes.

===============  =========  ==================================  ==================  ===============
Block            Area, um2  Row with the block alone extracted  Worst (where)       Limit
===============  =========  ==================================  ==================  ===============
rropamp_input    12,816     input gm deviation, 0 V to VDD      4.06 % (ss_hot)     at most 20 %
rropamp_summing  2,721      follower phase margin               71.6 deg (ff_hot)   at least 55 deg
rropamp_classab  1,160      follower phase margin               71.8 deg (ff_hot)   at least 55 deg
rropamp_output   3,842      follower phase margin               72.4 deg (ff_hot)   at least 55 deg
rropamp_bias     8,344      open-loop UGF                       11.8 MHz (ss_hot)   at least 10 MHz
rropamp_enable   7,254      EN hysteresis, receiver alone       136.2 mV (ss_cold)  at least 50 mV
===============  =========  ==================================  ==================  ===============

.. include:: matched_nets.rst

1.2 Ports
---------

The ports of the top cell are listed below.

=====  =========  ==========================================
Port   Direction  Function
=====  =========  ==========================================
VDD    supply     positive supply
VSS    supply     ground
INP    input      non-inverting input
INN    input      inverting input
OUT    output     output, high-impedance while off
EN     input      enable, on at 1.08 V to VDD, off at 0.3 V or less
=====  =========  ==========================================

EN has a weak pull-down, so a floating EN turns the amplifier off.

1.3 Application
---------------

The receive-power and bias-monitor voltages reach the monitor ADC through rropamp followers that share one ADC input, as shown below. Exactly one EN is high at a time. The follower being read drives the node, and every other follower is off with its output high-impedance.

At most three rropamp followers share one node: the phase margin of the one that drives is specified with two disabled followers on its output (row phase_margin_shared). Switch the node break-before-make: the EN of the follower being left falls before the EN of the next one rises. The node is then undriven for a moment, and the ADC samples it once the handover time has passed (section 2.3). If software raises the next EN first, or an output is shorted to a rail, each output's current limit holds the supply current to a few milliamps (section 2.4).

.. image:: rropamp_application.png

1.4 Operating conditions
------------------------

Every figure holds under the conditions below unless a table names others.

=================  =======================================  ==============================================
Condition          Range                                    Sign-off corners
=================  =======================================  ==============================================
Supply VDD         3.0 V to 3.6 V                           tt 3.3 V, ss 3.0 V, ff 3.6 V
Temperature        -40 C to 95 C                            tt 27 C, ss_cold -40 C, ss_hot and ff_hot 95 C
Input common mode  0 V to VDD                               0.1 V or 0.15 V from each rail, VDD/2
EN, on             1.08 V to VDD                            1.08 V in every bench
EN, off            0 V to 0.3 V                             0.3 V or 0 V in the power-down benches
Load               10 kOhm to VDD/2 in parallel with 10 pF
Source             1 kOhm
=================  =======================================  ==============================================

The slow corners use worst-case and the fast corner best-case resistors and capacitors. The supply and temperature crossings outside these corners are in ``doc/crossings.rst``.

2. Electrical characteristics
=============================

2.1 Sign-off parameters
-----------------------

The tables of this section are generated by ``doc/tables.py`` from the CI run of commit b95cbe0 on a clean clone: ``signoff run signoff/rropamp.toml`` (rows written at 2026-12-26 10:15 UTC), which ended SIGNOFF PASS with every row met and every planted fault caught, and ``signoff run`` of each block's configuration (09:50 to 09:55 UTC), each of which ended SIGNOFF PASS. The column headed From says whether a figure comes from the transistors with every block extracted, from a block's own configuration with that block alone extracted, from the model, or from both. The drawn input stage's row input_gm_flat reads 3.44 % at tt and 4.06 % at worst (ss_hot):

.. include:: datasheet_tables.rst

2.2 Further characteristics
---------------------------

The figures below are those that a user of an op-amp looks for beyond the sign-off rows. ``make characterise`` runs the step, input range, rejection and swing benches at the four corners. The table was generated from runs of the design before the Schmitt receiver and the output current limit, as its header says. ``make characterise`` ran again on the present design on 2026-12-26, but the table was not rewritten from it, because its generator also needs a new ``make overlap``, which was not run again; the rows that the sign-off judges, swing among them, are in section 2.1.

.. include:: characteristics.rst

The output never turns back as the input is driven 0.3 V beyond either rail, so there is no phase reversal.

The drive of the 1 MHz CMRR row, INP through 1 kOhm and INN directly, is unbalanced: with both inputs driven alike, CMRR at 1 MHz is markedly lower.

The drawn input stage was repaired after a review: its rows were rewritten with dummies at every end and every matched centroid on its pair's centre, the mirror was folded into two rows, and the drain, tail and input tracks were reordered so that each matched pair of nets sees the same neighbours. The rejection before and after the repair, at common mode VDD/2 with INP driven through 1 kOhm and INN driven directly, is compared in the table below. The figures before come from ``signoff sim signoff/rropamp.toml rejection --corner tt,ss_cold,ss_hot,ff_hot`` of 2026-12-25 04:45 UTC on the earlier drawing (21,903 um2, PFOLD1/PFOLD2 wiring 44.15/57.98 fF), and the figures after from the same command of 2026-12-25 06:40 UTC on the repaired drawing. Both have the input stage extracted.

=======================  ======  ======  =======  =======  ======  ======  ======  ======
Figure (dB)              tt              ss_cold           ss_hot          ff_hot
-----------------------  --------------  ----------------  --------------  --------------
\                        before  after   before   after    before  after   before  after
=======================  ======  ======  =======  =======  ======  ======  ======  ======
CMRR, 100 Hz             86.9    86.9    94.1     94.0     79.5    79.5    69.2    69.2
CMRR, 1 MHz              59.3    59.8    56.5     56.7     54.0    54.2    61.3    61.9
PSRR from VDD, 100 Hz    93.6    93.6    100.3    100.3    86.7    86.7    76.1    76.1
PSRR from VDD, 1 MHz     28.8    28.9    27.6     27.6     26.7    26.7    30.4    30.4
=======================  ======  ======  =======  =======  ======  ======  ======  ======

The repair moves CMRR at 1 MHz by 0.2 to 0.6 dB, although the imbalance of the PFOLD1/PFOLD2 wiring fell from 24 % to under 1 %. Without mismatch, the rejection simulated with this drive is therefore not set by the wiring of the input stage.

Follower THD+N (all energy but DC and the fundamental, over ten settled periods) at 2.6 Vpp and 10 kHz is -93.4 dBc on the transistors at tt (``make thd`` of 2026-12-25 07:17 UTC, input stage extracted), and the model gives -99.6 dBc at the same corner (``doc/thd.rst``).

2.3 Power-down mode
-------------------

The EN receiver is a Schmitt trigger. Three narrow sg13_hv NMOS in series on EN pull against a 0.5/100 um PMOS load, and while the amplifier is off a long NMOS on PD feeds the node under the top device, so EN must rise further to turn the amplifier on than it must fall to turn it off. Two inverters follow and give PD and PDN at VDD levels. Every device that draws from VDD on an edge is long, so the receiver draws a few microamps however slowly EN moves, and a noisy or slowly rising EN switches it once each way (rows en_hysteresis and en_crowbar, table below). The series stack leaks 7.0 nA at EN = 0.3 V at ff_hot, about six times less than one device, where the NMOS threshold has fallen to about 0.45 V (scratch DC run of 2026-12-25 20:14 UTC, schematic). Off, PD pulls VBP and VBPC to VDD and VBN and VBNC to VSS, opens the reference divider and the beta-multiplier's resistor path, holds NG at VSS and holds the start-up branch off, so that every enable starts the bias through its injector as at power-up. PD also pulls GATEP to VDD and GATEN to VSS through switches of at most 1.21 kOhm (ss_hot, scratch DC run), so that another buffer swinging the shared node cannot turn the output pair on through the Miller halves, and it pulls the class-AB control's BIASP and BIASN to their rails (``doc/failures.rst``, note 20). The drawn input stage is unchanged, because every current of it comes from VBP.

.. include:: power_down.rst

2.4 Shared node and output current limit
----------------------------------------

Each output device has a sense device beside it at 1/72 (PMOS) or 1/60 (NMOS) of its width, behind a cascode whose gate follows OUT. The sense current meets a threshold current taken from the bias lines, and past it the excess, doubled, pulls GATEP towards VDD or GATEN towards VSS. The limit sits at 2 to 5 mA each way at every corner, far above the 0.3 mA that the 10 kOhm load and slewing 10 pF at 10 V/us take, so it never acts in normal use. The cascode turns the sense off within about a volt of its rail, where the output device runs in triode and passes only the load current, so the limit does not cut the swing. With the output shorted to a rail, or with two followers driving one node (the next EN raised before the last one falls), the supply current stays at a few milliamps (rows output_short and contention, table of section 2.3).

3. Typical curves
=================

The curves are PNG files made by ``make curves`` of 2026-12-26 02:54 to 03:05 UTC (``doc/curves.py``) from the gm curve, open-loop, step, DC-error, PMOS-pair follower and handover benches, simulated with the input stage extracted and EN at 1.08 V, and by ``make plot`` from the built GDS.

The total input gm against common mode at the four corners is shown below, normalised to each curve's mean.

.. image:: rropamp_gm_curve.png

The open-loop gain and phase at tt, with the common mode and the output at mid-supply, are shown below.

.. image:: rropamp_bode.png

The follower's response to a 0.5 V to 2.8 V step and to a 1 V step at tt is shown below.

.. image:: rropamp_step.png

The follower's DC error (output less input) over an input from 0 V to VDD at tt and ss_cold is shown below, beside that of a follower on a single PMOS pair. That follower is not part of the IP (``benches/pmos_follower.sp``). It has the same bias, summing stage, class-AB control, output stage and load, and a PMOS pair and tail of the drawn sizes at the same 60 uA, with no NMOS pair and no steering. The error is systematic, and the offset adds to it.

.. image:: rropamp_dc_error.png

rropamp holds its error within 0.1 mV from 0.04 V to VDD - 0.01 V at tt. The PMOS-pair follower holds 1 mV only up to VDD - 0.42 V at tt and VDD - 0.55 V at ss_cold (the last point of the 10 mV sweep within 1 mV), where its tail source leaves saturation and its gain collapses. At 0.15 V below VDD its error is -126 mV at tt and -303 mV at ss_cold, so monitor readings near full scale would be compressed (``make curves``, rropamp with the input stage extracted).

The node shared by two followers (inputs at 0.3 VDD and 0.7 VDD) is shown below at tt as EN of one falls and EN of the other rises at 20 us, and back at 50 us (``make curves``). The picture was simulated with the input stage extracted and the other five blocks as schematics, and its node settles faster than that of the drawn amplifier. With every block extracted, the node settles within 1 mV 2.05 us after the first edge and 2.08 us after the second at tt (section 2.3), so a reading must wait for the handover time.

.. image:: rropamp_handover.png

The drawn input stage is shown below, with the NWell and its PMOS rows at the top and the NMOS rows inside the substrate ring at the bottom, and after it the summing stage, the class-AB control, the output stage (the two Miller halves over its rows), the bias and the EN receiver.

.. image:: rropamp_input_layout.png

.. image:: rropamp_summing_layout.png

.. image:: rropamp_classab_layout.png

.. image:: rropamp_output_layout.png

.. image:: rropamp_bias_layout.png

.. image:: rropamp_enable_layout.png

4. Changes from the published 0.5 um design
===========================================

The input stage follows Baker, *Rail-to-Rail Operation in Low-Power Reconfigurable Analog Circuitry*, chapter 4, which was simulated in a 0.5 um process at 3.3 V and not fabricated. The table below gives what changed and why. The published text gives no device sizes, currents or capacitor values (sections 4.3 and 4.4), so those rows compare with what it states. The figures of rropamp come from the sign-off run of section 2.1 and the runs of section 2.2.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Item
     - Published design (chapter 4)
     - rropamp
     - Reason
   * - Process and supply
     - 0.5 um, 3.3 V (table 4.2)
     - SG13G2 sg13_hv, 3.0 V to 3.6 V, -40 C to 95 C
     - the host transceiver's monitor supply and temperature range
   * - Supply headroom
     - Both pairs overlap above VGSp + VGSn + 2 VDSsat (equation 4.1). No value is given.
     - The pairs overlap, with gm within 20 %, down to |overlap_supply| (|overlap_run|, input stage extracted), far below the lowest supply of 3.0 V.
     - The spare headroom goes to cascoded sinks, budgeted at ff_hot where Vdsat is largest.
   * - Input pairs
     - equal k for both pairs (equation 4.2)
     - PMOS 320/1 um at gm/ID 17, NMOS 200/1 um at gm/ID 24, 60 uA tail
     - A PMOS at gm/ID 20 would need 750 um, so the NMOS tail mirror (11/16) equalises gm at the rails instead.
   * - Current switch
     - one switch on a bias voltage (section 4.3.2)
     - 160/1 um PMOS switch at VREF = 0.470 VDD from a resistor divider
     - VREF tracks the supply, so the transition stays centred.
   * - gm correction
     - two networks of nine devices on the Sub node, the second biased slightly higher (section 4.3.3)
     - two replica windows at VREF -/+ 0.0096 VDD (32 mV), 10 uA each, which sink tail current only where both pairs conduct
     - Window spacing and mirror ratio were chosen from 25 mV gm sweeps at tt (``doc/failures.rst``, note 2).
   * - gm flatness
     - 6.3 % simulated (figure 4.14)
     - 4.2 % worst at the corners and 3.9 % worst of 30 mismatch samples, both with the input stage extracted
     - Corners, mismatch and extraction are judged, not only the typical case.
   * - Compensation
     - Miller capacitance with a lead resistor, 61 deg at 5 MHz into 30 pF and 1 MOhm (table 4.2)
     - two Miller halves of 2.5 pF, each with a 3.1 kOhm nulling resistor, 11.6 MHz and 69.6 deg at worst into 10 pF and 10 kOhm
     - The zero sits on the output pole, which keeps 69.6 deg at ff_hot while the UGF stays above 10 MHz at ss_hot.
   * - Output stage
     - class-AB push-pull common source (section 4.3.4)
     - floating class-AB control, output pair at 200 uA and gm/ID 8, current limit of 2 to 5 mA each way
     - The output reaches within 12.2 mV of each rail into 10 kOhm, and followers that share one node survive contention and a short (section 2.4).
   * - Bias
     - not shown
     - beta-multiplier with start-up and cascode replicas, 38 uA at tt
     - The amplifier must start from zero on a slow supply ramp at -40 C.
   * - Supply current
     - 0.68 mW (table 4.1)
     - 436 uA at tt (1.44 mW)
     - The 10 kOhm load and the 10 MHz UGF ask for more output and input current.

5. Behavioural model
====================

``model/rropamp.va`` is a Verilog-A model of the amplifier with the same ports, EN included, compiled with OpenVAF by ``make model``. The model bench (``model/extract.py``) runs plain ngspice decks in ``model/`` on the transistors at each sign-off corner, fits the model's parameters from them, and runs the same decks on the model. It fits on the gm grid, the gain at 1 Hz, the open-loop response below half the UGF, the step slew and the follower swing, and it judges the model's UGF at three common modes and its follower THD+N, which it never fits.

5.1 Equations
-------------

With the common mode x = (V(INP) + V(INN))/(2 VDD), held within 0 and 1, and Cc = 1 pF, the model reads as follows::

    GBW(x)   = sum over k of gbw_k max(0, 1 - |20 x - k|)                  k = 0 ... 20
    gm       = 2 pi GBW(x) Cc (1 + tanh((VDD - vdd_overlap)/10 mV))/2
    Is       = Cc slew_rise for a rising drive, Cc slew_fall for a falling one
    r1       = 10^(gain_db/20) / (2 pi gbw10 Cc)
    a(v1)    = (1 - |v1/h|^n)^(1 + 1/n)                                   h = VDD/2 - gap, n = knee, on the side of v1
    Cc dv1/dt = Is tanh(gm (V(INP) - V(INN))/Is) - v1 / (r1 a(v1))
    v2 (1 + s/(qp2 w2) + s^2/w2^2) = v1 (1 + s/wz)                        w2 = 2 pi fp2, wz = 2 pi fz
    drive    = VDD/2 + v2 (1 + rout/load_r) + rout load_c dv2/dt
    level    = en_rise - (en_rise - en_fall) L
    1 ns dL/dt = (1 + tanh((V(EN) - level)/en_width))/2 - L
    tau dA/dt = L - A                                                    tau = en_delay/ln 2 rising, off_delay/ln 2 falling
    on       = (1 + tanh((A - 0.5)/0.02))/2
    i        = (drive - V(OUT))/rout
    I(OUT)   = on i/(1 + |i/limit|^4)^(1/4), sourced from VDD, sunk into VSS, and g_off to each rail while off
                                                                         limit = limit_source for i > 0, limit_sink below
    I(VDD)   = on idd + (1 - on) idd_off + sourced current

gm is scaled by on as well, and while off the first stage is held at mid-supply. The latch L moves EN's switch level from en_rise to en_fall once the model is on, as the receiver's feedback moves it, so a slow EN switches the model once each way. The output current is bounded smoothly in each direction, and limit_source and limit_sink are fitted so that the model's current with OUT held at a rail meets the transistors'. The first stage is an integrator whose load falls with the output level, so the DC gain falls as a(v1) toward each rail while the gain-bandwidth holds, as it does in a Miller amplifier. The gm curve is a piecewise-linear interpolation on 21 points, because OpenVAF has no table model and no arrays. The output drive is set so that the fitted load sees v2 exactly, so the pair and zero carry the whole fitted response. Below vdd_overlap, the lowest supply at which the pairs overlap (|overlap_supply|, |overlap_run|), the model has no gain, so a card fitted at any corner serves the supply range from 3.0 V to 3.6 V.

5.2 Parameters
--------------

.. include:: model_parameters.rst

5.3 Agreement
-------------

The model's UGF is within 1.4 % of the transistors' at mid-supply and within 5.2 % at 0.1 V from either rail, at every corner (rows model_ugf_agreement and model_ugf_sides of the sign-off run named in section 2.1). Its follower THD+N at 2.6 Vpp and 10 kHz is -99.6 dBc at tt, 6.2 dB below the transistors' -93.4 dBc (``make thd`` of 2026-12-26 01:51 to 01:59 UTC, ``doc/thd.rst``). The gaps and the slew rates agree with the transistors' to under 0.1 % because they are fitted from the same decks on which they are printed. In a scratch run at tt on the earlier drawing, with the Miller halves cut to a quarter, the refitted model followed the transistors within 1.3 %, so the model row does not catch that slip, and the transistors' phase margin row is the one that must.

The model's enable delay and supply current off are fitted on the enable deck. Its half time then agrees to within 0.04 % and its supply current off to within 0.05 % at every corner, which checks the fit and predicts nothing. Its enable time to 1 mV differs from the transistors' (0.65 to 0.83 us) by 2.3 % to 6.2 %. These figures come from the model bench of the sign-off run named in section 2.1. The handover of two model followers, which is not fitted, was 12 % to 26 % shorter than that of two transistor followers (0.63 against 0.77 us at tt, 0.64 against 0.87 us at ss_cold) in the model bench of ``signoff run signoff/rropamp.toml`` of 2026-12-26 02:46 UTC, which still ran the handover deck, with the input stage extracted and the other blocks as schematics; the model_handover bench, which no row runs, compares it now. The model has no wrong-way move of the node after an edge, which the transistors show (section 3).

Each corner's card is also judged where it was not fitted, into 30 pF in place of 10 pF, by the row model_load. Once the card is fitted, the model bench runs the open loop and one 20 mV follower step into 30 pF on the transistors and on the card (``model/load.sp``). The figure is the worse of the UGF error and the largest difference between the two step responses, in % of the step: 2.51 % to 3.05 % at the four corners (3.05 % at ss_cold), against at most 10 %. At tt the UGF into 30 pF is 12.50 MHz on the model against 12.59 MHz on the transistors, and the overshoot of the step 12.9 % against 14.2 %, while the settling time to 0.2 mV, which jumps by half a ringing period, reads 55.5 against 81 ns. The model's output current limits meet the transistors' with OUT held at a rail to within 0.5 %, and its EN switch levels, fitted on the receiver alone, meet the transistor follower's on a slow EN ramp to within 1.3 mV at tt (rising 0.8006 against 0.8010 V, falling 0.6553 against 0.6541 V) (model bench of the same run).

Two model faults are planted. One writes the gm grid onto the card divided by 2 pi, as if its ``|A| f`` readings were angular frequencies; it breaks the fit's own identity and so tests the fitting code, and model_ugf_agreement catches it. The other drops the output's load term, ``rout load_c dv2/dt``, from the model's equations, a slip that a refit cannot absorb, and model_load catches it. The last table of section 2.1 quotes each fault's row as its run printed it.

The model has no noise, no offset, no input capacitance, no change of idle current with load, no EN current and no wrong-way kick on enable. It is not fitted for common modes beyond the rails.
