=============================
rropamp design review results
=============================

1. Findings on the plan
=======================

The plan was reviewed before design work by working concrete cases through it at the worst corner. The table below keeps each finding with its failing case, the fix that went into the design (or the reason for none) and the run that covers it. A second reading of the plan added case S1. Every figure in the last column of this section comes from simulations of the schematic, before the input stage was drawn: the sign-off run of 2026-12-24, ``make noise-shares`` at tt, or the scratch runs that the text names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_hot with only the NMOS pair on, the summing mirrors at gm/ID 6 against an input gm of 359 uS add 14 to 16 nV/rtHz, so the total reaches 21 to 24 nV/rtHz.
     - high
     - Tail current 60 uA, each summing device carries at most IB + IT/2, summing devices in strong inversion with long L.
     - Row input_noise at every corner and common mode. ``make noise-shares`` splits the noise by device; at tt the summing stage is 56 % of the input noise power (9.1 of 12.2 nV/rtHz).
   * - R2
     - The pairs run in moderate inversion, so at half current each pair's gm/ID rises and the total gm shows a hump where both conduct.
     - medium
     - Two correction windows after Baker, *Rail-to-Rail Operation in Low-Power Reconfigurable Analog Circuitry*, section 4.3.2, each a replica of the steering whose min-current stack sinks tail current only where both pairs conduct.
     - Row gm_flat, gm bench in 25 mV steps at every corner. Without the windows the deviation is 8.9 % at tt; with them 3.5 % (``doc/failures.rst``, section 2).
   * - R3
     - A DC servo with a 3 Hz corner keeps the loop closed at tens of hertz and reads a 95 dB amplifier 20 dB low.
     - high
     - Servo of 1 GH and 1 GF (corner near 1e-10 Hz), gain read at 1 Hz.
     - ``tests/cases/servo_linear.sp`` runs the bench's own servo around a 100 dB stand-in and must read it within 0.1 dB at 0.1 Hz and 1 Hz (``make test``).
   * - R4
     - Fixed sinks under a top mirror make the output branch carry the difference of the pair currents, so the output quiescent current moves by 20 % with the steering.
     - medium
     - Summing stage of two cascoded mirrors with a floating current source in the mirror branch, so the output branch carries IB whichever pair conducts.
     - Openloop bench prints the MPO and MNO currents at each common mode and corner; they move by under 3 % (187 to 191 uA at tt).
   * - R5
     - A start-up branch that stays on, or a bias left part-way, still leaves the follower error far inside the start-up limit, and an input below 1.08 V never reaches the NMOS pair.
     - medium
     - Follower error taken at 0.3 VDD and 0.7 VDD; start-up injector current printed as a share of the loop current.
     - Row startup at -40 C at every process corner, and the project rows startup_branch and startup_loop.
   * - R6
     - Currents follow T/R, so at ff_hot the sinks' Vdsat rises and the PMOS pair at 0 V common mode needs NFOLD under 0.38 V.
     - low
     - Cascode gates from replicas that track the sink's Vdsat; fold nodes budgeted at ff_hot.
     - gm and openloop benches print NFOLD and VDD - PFOLD; at ff_hot they are 0.34 V and 0.33 V.
   * - R7
     - With the INP devices on the mirror side the amplifier inverts and every follower bench latches at a rail.
     - low
     - INP devices drain on side 2, the output-branch side.
     - Row track_typical.
   * - S1
     - At ss, 3.0 V, -40 C a bias loop left at a small fraction of its current still holds the follower, so the start-up row passes while the part cannot track the 100 kHz sine.
     - medium
     - Two rows of the project on the start-up bench: bias loop current after the ramp within 5 % of the operating point at the same corner, and start-up injector current under 1 % of the loop current.
     - Rows startup_loop and startup_branch. A scratch run with the bias resistor made 46 times longer held the bias at 24 % of its current: the start-up error stayed at 0.03 mV while the track error rose to 73 mV and the UGF fell to 3.5 MHz, so the case held for the plan.

2. Findings on the drawn input stage
====================================

A second review, of the layout plan and the model, added R8 to R12. The runs named below are ``signoff run signoff/rropamp.toml`` and ``signoff run signoff/rropamp_input.toml`` of 2026-12-24 23:22 UTC for R8 to R10, and ``signoff run signoff/rropamp.toml`` of 2026-12-25 00:13 UTC for R11 and R12, all with the input stage extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - The arrays as planned could not pass LVS. The tail device's 12 um by 2 um fingers cannot be units of the PMOS array, a dummy with only its gate on the rail extracts as an extra device, the mirror's diode has 11 fingers, and two windows side by side are not common-centroid.
     - medium
     - The tail device keeps its own fingers at the row ends, dummies have gate, source and drain on their rail on their own diffusion, the odd mirror finger sits at the centre, and the two windows interleave about one centre. The odd mirror finger at the centre of one row gave way to two half fingers when the mirror was folded (R25 in section 3).
     - LVS of ``signoff/rropamp_input.toml`` matches. The planted fault ``tests/faults/pair_gate_on_other_input.patch`` makes it fail.
   * - R9
     - Every bench probed the tail device's drain current, which does not survive extraction, so every run would end in an ngspice error.
     - high
     - Every bench prints the bias loop current from the bias block, which stays schematic, and the start-up rows read it there.
     - All 175 simulations of the amplifier's run read the extracted input stage and print the loop current. On the schematic no figure moved when the probe was changed.
   * - R10
     - The input stage with only its summing stage has no operating point, because the floating source that carries the summing current is in the class-AB block and GATEP and GATEN need the output loop.
     - medium
     - The bench input_gm is the gm deck of the whole amplifier with only the input stage extracted.
     - Row input_gm_flat at every corner, 3.4 % at tt and 4.2 % at ss_hot (limit 20 %).
   * - R11
     - OpenVAF has no table model and no arrays, and a fixed tanh knee at the swing limits sets the model's distortion whatever the amplifier does.
     - medium
     - gm as 21 scalar parameters on a grid normalised to VDD, and output limits fitted to the transistors' gain against output level, applied to the first stage's load so that they lower the DC gain and leave the gain-bandwidth alone.
     - The model bench at every corner: the UGF error was under 0.09 %, because the pair was fitted at the UGF on which it was judged (R18 in section 3). ``make thd`` at tt gives -97.3 dBc on the transistors and -102.1 dBc on the model (``doc/thd.rst``). A knee placed outside the Miller integrator first gave -78.6 dBc (``doc/failures.rst``, note 11).
   * - R12
     - A model fault that the model's parameters follow is not caught, and a signed error passes a lone maximum by being negative.
     - medium
     - The planted slip breaks the model's structure (nulling resistors ten times too long), because the model has poles and no zero, and the error is printed unsigned.
     - The [[fault]] entry ``tests/faults/nulling_resistors_long.patch`` fails model_ugf_agreement with 62 % to 72 % at the four corners. A Miller half halved was not tried as a fault, for the reason given in the failing case. The mechanism given in the fix was wrong: the slip was caught by three 0 dB crossings of a high-Q fit (R19 in section 3), and the fault and the fit have since been replaced.

The review also judged the extracted wiring at about one degree of phase margin at ff_hot. The extracted run reads 69.9 deg there against 70.0 deg on the schematic with estimated wire loads.

3. Findings on the drawn input stage and the model as built
============================================================

A review of what had landed read the layout script, the built GDS with its extracted netlist, and the model with its fitting bench, and added R13 to R22. A review of the repair plan added R25 and R26. The figures after each fix come from ``signoff run signoff/rropamp_input.toml`` of 2026-12-25 06:40 UTC, ``make caps`` and ``signoff sim signoff/rropamp.toml rejection`` at the four corners of the same hour, and ``signoff run signoff/rropamp.toml`` of 2026-12-25 06:53 UTC (which ended SIGNOFF PASS), all with the repaired input stage extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The PMOS row lists were written from the centre outwards, so two row ends carried a live switch unit with no dummy beyond it, and the switch and tail centroids lay 3.4 um and 2.5 um off the pair's centre. LVS accepts any order.
     - high
     - Every row is written literally left to right, with a dummy at both ends. The build computes each matched group's width-weighted centroid from the placed instances, prints its offset, and stops beyond 0.05 um or on a row end that is not a dummy tied to its rail.
     - ``make layout`` prints 12 offsets, all 0.000 um. ``tests/test_rropamp_input.py`` swaps units in copies of the row table (switch against pair, INP against INN, the mirror's half finger) and sees the check stop, and removes an end dummy and sees the placement stop.
   * - R14
     - The drain nets coupled unequally to the tail nets: PFOLD1/PFOLD2 wiring 44.15/57.98 fF, of which 10.9/22.1 fF to NTAIL.
     - medium
     - In each channel the tail and switch tracks run nearest the row, then a rail track, then the drains. The tails are bused on both sides, and the drain and input tracks are mirror images that end past their last unit.
     - ``make caps``: PFOLD1/PFOLD2 51.56/51.73 fF (ratio 0.997), NFOLD1/NFOLD2 76.30/76.35 fF (0.999), PFOLD to NTAIL 6.86/6.87 fF. CMRR at 1 MHz, with INP driven through 1 kOhm and INN directly, moved from 59.3 to 59.8 dB at tt and by 0.2 to 0.6 dB at the other corners (datasheet, section 2.2).
   * - R15
     - INP coupled 10.1 fF to VREF and 1.0 fF to VBP, INN 1.6 fF and 9.8 fF.
     - medium
     - INP and INN are flanked only by rail tracks in the channels and by rail buses on Metal3.
     - ``make caps``: INP/INN 205.25/205.65 fF (0.998), each 0.81 fF to VREF and 1.94 fF to VBP. Row input_noise on the extracted stage.
   * - R16
     - 21,903 um² with 14 % active area, because the 145 um mirror row set the width of both rings.
     - low
     - Mirror folded into two rows, each ring sized from its own rows.
     - 12,816 um² (figure rropamp_input.area_um2 of the drawn stage's sign-off), against a target of 15,000 um².
   * - R17
     - The layout script was a placer and channel router with a row class and a stack language, and INP, INN and the drains had single cuts.
     - medium
     - Rows, channel tracks, tap lines and bus positions are typed out for this cell. Every device-to-track Via1 and track-to-bus Via2 is doubled. Only the rail ties to the rings keep single vias.
     - Reading ``layout/rropamp_input.py``. LVS a match and DRC zero errors in the drawn stage's sign-off; the planted fault ``tests/faults/pair_gate_on_other_input.patch``, rewritten for the literal rows, fails LVS.
   * - R25
     - XMM2 has 11 fingers, so 6 + 5 in two rows would put its centroid at least 0.23 um off.
     - medium
     - XMM2's odd finger is drawn as two 2 um halves, one in each mirror row, placed mirror-wise. LVS adds the widths, and the centroid check weighs units by width.
     - The layout build prints XMM1 and XMM2 at 0.000 um from their centre, and LVS matches.
   * - R18
     - The non-dominant pair was solved from the transistors' UGF and phase and then judged at that UGF, so with the Miller halves cut to a quarter the row still read 0.055 %.
     - high
     - The model is fitted on the gm grid, the gain at 1 Hz, the open-loop response from 1/16 to 1/2 of the UGF (a pole pair and a zero), the step slew and the follower swing. Its UGF is judged as the first 0 dB crossing at mid-supply, and at 0.1 V from each rail in the project row model_ugf_sides. A pair that cannot be fitted stops the bench.
     - Rows model_ugf_agreement (0.69 % at tt, 1.34 % at worst, ss_cold) and model_ugf_sides (5.02 % at worst, tt) at the four corners. ``tests/test_extract.py`` fails a model whose UGF is off by more than the limit and judges a response with three crossings at its first. In a scratch run of the model bench at tt on the earlier drawing, with the Miller halves cut to a quarter in the transistors, the refitted model followed them (35.44 against 35.89 MHz, 1.26 %), so the model row does not catch that slip, and the phase margin row is the one that must. In the same scratch runs the tt card with its gm grid raised four times, judged against the intact transistors, failed at 181 %.
   * - R19
     - The planted model fault (nulling resistors ten times too long) was caught by three 0 dB crossings of a high-Q fit, not by the mechanism that the documents gave.
     - medium
     - The fault ``tests/faults/model_grid_in_radians.patch`` writes the gm grid onto the card divided by 2 pi, as if its ``|A| f`` readings were angular frequencies.
     - The fault entry on model_ugf_agreement, whose row the datasheet's generated tables quote as the fault's run printed it (R37, section 5).
   * - R20
     - The THD figure took harmonics 2 to 9 over two periods, so a model follower ringing 0.15 V at 50 MHz read -71 dBc.
     - medium
     - THD+N, all energy but DC and the fundamental, over ten periods after one period of settling, with DC and the fundamental fitted by least squares.
     - Row thd_model. ``tests/test_extract.py`` reads a follower ringing 0.15 V at 50 MHz as -18.8 dBc, which fails. The bench prints the model against the transistors at tt (-99.6 against -93.4 dBc in ``make thd`` of 2026-12-25 07:17 UTC).
   * - R21
     - The model stopped 37/40 mV from the rails against 9/8 mV, drew a fixed 409 uA, and still followed at VDD = 1.0 V.
     - medium
     - Output gaps fitted to the follower's gap at each rail, sourced current drawn from VDD and sunk current into VSS, no gain below 1.725 V, the lowest supply at which the pairs overlap.
     - The model bench prints swing and supply currents for both netlists: gaps agree to 0.01 mV at every corner (fitted on that deck), and supply in less ground out equals the 165 uA load at each rail. The model's idle current does not fall when it sinks, so its total rail currents read 160 to 290 uA above the transistors' at tt. ``tests/test_extract.py`` shows no gain at 1.6 V and full gain at 3.0 V.
   * - R22
     - Slew and output resistance were typed-in constants, symmetric, with rout 10 Ohm.
     - medium
     - Rise and fall slew from the step bench at each corner, rout from the median open-loop output impedance over the pair's fitting band, the fitted load named on the card.
     - The model bench prints both slews for both netlists (for example 4.251/4.800 V/us on the transistors and 4.251/4.801 on the model at ss_cold, fitted on that deck). rout is 336 to 425 Ohm. The card holds for the fitted load only, because no other load was simulated.
   * - R26
     - A cut-off at the fitted supply would remove gain between 3.0 V and 3.3 V at tt.
     - low
     - The cut-off is the overlap supply, 1.725 V, whatever the corner.
     - ``tests/test_extract.py`` (no gain at 1.6 V, full gain at 3.0 V). The tt card at 3.0 V was not run against the transistors at that supply.

4. Findings on the power-down plan
==================================

A review of the plan for the power-down mode added R23 and R24; R25 and R26 concern the repairs and are in section 3. No simulation was run for the review. The figures below come from ``signoff run signoff/rropamp.toml`` of 2026-12-25 10:41 UTC (report written at 11:24 UTC), which ended SIGNOFF OPEN with every row met and one fault entry open (listed in ``signoff/pending``), with the input stage extracted and the other blocks from their schematics, unless a scratch run is named. Scratch runs simulated every block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The start-up pull-up XMPU has its gate at VSS, so off it still carries 0.3 to 0.7 uA, and the off current fails at every corner.
     - high
     - XMPU's gate on PD, and XMSO, an NMOS on PD, holds SU at VSS. XMPU is a path of the off-current budget. XSNG holds NG at VSS as well, so that every enable starts through the injector (``doc/failures.rst``, note 24).
     - Row pd_current at the four corners, where the start-up branch reads 1.7e-5 nA at ff_hot. In scratch runs of the pd_current bench with XMPU's gate back at VSS the total was 459 nA at tt and 499 nA at ff_hot, and with XMSO removed as well 4.3 and 4.8 uA, as the review predicted. The planted fault ``tests/faults/divider_left_connected.patch`` leaves the divider connected when off and is caught by pd_current (4188 nA at ff_hot, and 1536 to 4188 nA at the four corners). The start-up fault is caught on enable by enable_time (40 us, the whole window, at every corner), and not on the supply ramp.
   * - R24
     - The off level was anchored at the corner of least leakage. At ff_hot one sg13_hv NMOS at EN = 0.3 V leaks enough to overpower a load sized at ss_cold.
     - medium
     - Two narrow NMOS (0.5/0.45 um) in series on EN, and a 0.5/100 um PMOS load. In scratch DC runs the pair pulls 7.0 uA at EN = 1.08 V at ss_cold against a load of 0.42 uA (17 times), and leaks 2.75 nA at EN = 0.3 V at ff_hot, 6.8 times less than one device, against a load of 0.48 uA (170 times).
     - Rows pd_current at ff_hot with EN at 0.3 V (the receiver path reads 2.98 nA) and enable_time at ss_cold with EN at 1.08 V. The level bench puts the switch point at 0.798 V at ss_cold and 0.584 V at ff_hot, 0.28 V inside each level. At the crossings the margins are 0.26 V at ss, 3.6 V, -40 C (on) and ff, 3.0 V, 95 C (off), from ``make crossings`` of 2026-12-25 09:30 UTC.

The review also worked the cases below and found them sound. The table gives what the runs showed, and names the case that was not run.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Case worked in the review
     - Run
   * - Enable time about 5 us at ss_cold, the reference divider taking about 1.8 us and the bias about 1 us.
     - The enable time is 0.47 us at worst (row enable_time). Without mismatch the follower's output does not depend on which pair the settling reference selects. In scratch runs with 4 mV of offset on one NMOS pair device, the follower at 0.3 VDD settled in 1.2 us at tt and 1.8 us at ss_cold, when the reference passed its input.
   * - Off switches of 2.2 kOhm or less hold the output gates against 18 V/us.
     - The switches are 6/0.4 um PMOS and 3/0.45 um NMOS, which read 1.21 and 0.67 kOhm at ss_hot in scratch DC runs with 10 mV across (a 4/0.4 um PMOS read 1.8 kOhm, so it was widened). The dynamic case is run only as the handover bench, where the follower turned off holds while the other swings the node 1.2 V.
   * - The class-AB pair passes nA when off.
     - Not so at first. With only the listed switches, BIASP and BIASN floated inside the rails and the floating pair passed 4.57 uA between the held gates at tt. Pulls on BIASP and BIASN fixed it (``doc/failures.rst``, note 20).
   * - No other path from VDD to VSS.
     - The pd_current bench reads every path from its devices. The remainder, which holds the input stage, the other devices and the junctions, is 5.94 nA at ff_hot.
   * - Phase margin with a disabled twin a few degrees below 69.9 deg.
     - 67.2 deg at worst, at ff_hot (row phase_margin_shared).
   * - A handover kick of about 8 mV.
     - Not so. At tt the node first moves 0.23 V the wrong way for about 0.3 us, because the output NMOS of the follower being enabled turns on about 100 ns before its PMOS, and it settles to 1 mV in 0.65 us at worst (row handover). Releasing the output gates only after the bias has settled would remove the kick. It was not tried, because the handover time is met.
   * - Restart after a short EN pulse, and with EN high during a slow supply ramp.
     - EN stays at 1.08 V through the 1 ms ramp of the start-up bench, and every start-up row is met. A short EN pulse was not run.

5. Findings on the shared node, the power-down mode as built and the drawing plan
==================================================================================

A review of the plan to draw the other blocks added R27, and a review of the landed power-down mode and of the shared node added R32 to R37 (R28 to R31 and R38 concern the drawing of the other blocks and are in section 6). The figures below come from ``signoff run signoff/rropamp.toml`` of 2026-12-26 03:37 UTC, with the input stage extracted and the other blocks from their schematics, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - Every bench probed device currents (the bias loop through XMP1, the injector XMSU, the output pair), so a drawn bias, class-AB or output block, whose transistors are renamed, would void every row at every corner.
     - high
     - Every row's bench reads nets. The bias loop is read as the voltage across its resistor, V(NR), against the same corner's operating point, and the injector as V(NG) - V(SU). The off current is split by path, and the output pair's currents are read, in two datasheet benches (pd_paths and output_pair) that run outside the sign-off on the schematic. The start-up rows were retargeted at these figures (startup_branch is now the injector's source less its gate, at least 0.3 V).
     - ``tests/test_row_benches.py`` lists each bench that a row runs, with its included files and the decks of a command's script, and fails on any ``@`` probe. startup_branch reads 0.623 V at worst (ff_hot, -40 C) against at least 0.3 V, and the start-up fault is still caught (R34).
   * - R32
     - Nothing limited the output current: with two followers on one node both on, the supply drew 15.5 to 17.6 mA and the node jumped about 1 V when one let go; a short of OUT to a rail drew as much.
     - high
     - A current limit in each direction: a sense device beside MPO (1/72) and MNO (1/60) behind a cascode whose gate follows OUT through 156 kOhm, a threshold current from VBN or VBP, and a clamp that pulls GATEP to VDD or GATEN to VSS with a loop gain of two (``doc/failures.rst``, notes 30 to 33). The datasheet states break-before-make for a shared node and at most three buffers on one node.
     - Rows output_short, 3.91 mA at worst (ff_hot; 2.61 to 3.91 mA sourced or sunk over the four corners) against at most 5 mA, and contention, 4.95 mA at worst (ff_hot; 3.41 mA at ss_cold) against at most 10 mA, with the node jumping 1.21 to 1.45 V when one follower lets go. On the design before the limit, scratch runs of the same two benches (2026-12-25, about 23:40 UTC) read 20.3 mA (tt) and 22.2 mA (ff_hot) into a short and 16.1 and 18.3 mA in contention.
   * - R33
     - The EN receiver switched at one level and conducted through on a slow EN: 5 to 8 mV between its rising and falling levels, and the supply 160 to 313 uA above its on current on a 100 us EN ramp.
     - medium
     - A Schmitt receiver: a three-high NMOS stack on EN against a 0.5/100 um PMOS load, with a long NMOS on PD feeding the node under the top device while off, and long devices on every path from VDD that conducts on an edge (``doc/failures.rst``, notes 27 and 28).
     - Rows en_hysteresis, 116.9 mV at worst (ss_cold) against at least 50 mV, and en_crowbar, 8.13 uA at worst (ff_hot) against at most 20 uA, on the receiver alone with EN ramped 0 to 1.2 V and back over 1 ms. With the receiver before the Schmitt trigger put back into a scratch copy, the same bench (2026-12-26, 05:55 UTC, schematic, tt and ff_hot) read 1.59 and 1.91 mV of hysteresis and 358 and 465 uA of crowbar current, so both rows miss on it. The switch levels are 0.867 V rising and 0.750 V falling at ss_cold and 0.722 V and 0.546 V at ff_hot on the ramp, which leaves 0.21 V to the 1.08 V on level and 0.25 V to the 0.3 V off level. en_current reads 0.83 uA at worst (ff_hot).
   * - R34
     - The start-up fault was not caught, because the bench never powered up in the real order: PD releases at a supply near 0.58 V, and the charge that VBP and ND take through XMP1 is copied by XMP2 into NG, after which the loop's own gain starts it.
     - medium
     - The start-up bench also ramps the supply with EN at 0 V and raises EN at 1.1 ms, and each start-up row takes the worse of the two orders.
     - The fault entry on startup_loop, which the fault's run printed as "99.99994 % (at most 5) at ss_cold temp=-40; 4 values from 100 to 100, 4 outside", so the loop of the EN-after-ramp case stays off at all four corners. Its entry left ``signoff/pending``.
   * - R35
     - The model rows were met close to where the model is fitted: a copy with both Miller halves cut to a quarter failed phase_margin at tt while both model rows passed, and into 30 pF the tt card settled 32 % faster than the transistors.
     - high
     - One card a corner, still fitted at 10 pF and the corner's supply, and judged into 30 pF by the row model_load (``model/load.py``, on the model bench since the six blocks were drawn, section 6): the worse of the open-loop UGF error and the largest difference of the two responses to one 20 mV step, in % of the step. The model gained the output current limit and the EN switch levels, each fitted on its bench. A second planted model fault drops the output's load term from the equations, which no refit can absorb.
     - Row model_load, 3.05 % at worst (ss_cold) against at most 10 %, and its fault, which the fault's run printed as "20.8349 % (at most 10) at ff_hot; 4 values from 14.288 to 20.835, 4 outside".
   * - R36
     - Shared-node stability was shown with one disabled twin, while several buffers share a node.
     - medium
     - The datasheet states at most three buffers on one node, and phase_margin_shared runs with two disabled twins on the output.
     - Row phase_margin_shared, 64.6 deg at worst (ff_hot) against at least 55 deg, 67.2 deg with one twin in the run of 2026-12-25 10:41 UTC.
   * - R37
     - The planted model fault's figures in the datasheet (transistor gbw 14.38 MHz, UGF 16.23 MHz) were not what the decks print, and ``doc/thd.rst`` was written from an uncommitted tree.
     - low
     - The datasheet's generated tables quote each planted fault's row as the fault's run printed it (``doc/tables.py``), and the datasheet's prose on the model fault cites that table. ``make thd`` was run again on the committed tree.
     - ``doc/datasheet_tables.rst`` from the run above, and ``doc/thd.rst`` (``make thd`` of 2026-12-26 01:51 to 01:59 UTC on commit 43573f4: -93.4 dBc on the transistors, -99.6 dBc on the model at tt).

6. Findings on the drawing of the other blocks
==============================================

The review of the drawing plan (R28 to R31) and the second review of the drawn input stage (R38) are answered by the five blocks drawn since, each by a script of its own on shared kit primitives, and by the input stage's script moved onto the same primitives. The block figures below come from ``signoff run`` of each block's configuration in the CI run of commit b95cbe0 (2026-12-26, 09:50 to 09:55 UTC), unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - The macro would get no DRC, LVS or LEF check, because the amplifier's configuration is of kind models.
     - high
     - Not built yet: the macro and its configuration of kind analog come after the five blocks.
     - ``signoff/pending`` (rropamp_macro).
   * - R29
     - A circuit fault planted only in the SPICE of a drawn block never reaches the simulation, which reads the block's GDS.
     - high
     - The start-up fault (XMSU's gate to VSS) and the divider fault (XSD's gate to VSS) are planted in the bias's schematic and its layout script, the sense fault of the output stage (XMSP's drain left open) in the output stage's schematic and script, and each of their entries builds the layout again (``build = "make layout"``). Each block's configuration has a drawing error that its LVS must catch.
     - The fault entries on startup_loop, enable_time and pd_current, and the new one on output_short, which the CI run printed as "22.14357 mA (at most 5) at ff_hot; 4 values from 11.676 to 22.144, 4 outside", with every block extracted. In the same run the start-up fault printed "99.99991 % (at most 5) at ss_cold temp=-40; 4 values from 100 to 100, 4 outside" and the divider fault "4055.424 nA (at most 100) at ff_hot; 4 values from 1505.1 to 4055.4, 4 outside". The LVS faults of the summing stage, class-AB control, output stage, bias and EN receiver, each caught.
   * - R30
     - The bias's area budget of 5,000 um2 was smaller than its devices.
     - medium
     - A budget of 9,000 um2.
     - The bias measures 8,344 um2 (DRC clean, LVS match).
   * - R31
     - The drawn rppd segments of XR1 add their contact resistance (+2.9 % on eight) and move every current, while LVS passes and a start-up row is blind to it; an enable row at -40 C never sees the off level.
     - medium
     - XR1 is drawn and simulated as eight segments of 7.875 um between dummy segments, 8,445 Ohm at tt against 8,447 Ohm before. The bias configuration's row is the open-loop UGF with the bias alone extracted. The EN receiver's configuration judges en_hysteresis on the receiver alone, EN ramped up and back, which crosses both levels.
     - Row bias_unity_gain_frequency, 11.81 MHz at worst (ss_hot, cm +1) against at least 10 MHz. The loop current at tt, V(NR) over XR1 in the open-loop bench, is 9.990 uA with the bias extracted against 9.962 uA before (``doc/failures.rst``, note 42). Row en_hysteresis of the receiver's configuration, 136.2 mV at worst (ss_cold) against at least 50 mV.
   * - R38
     - The input stage's script still carried a small router: 589 lines, a via search that needed gate-pad merging, a metal-1 check that repeats the kit's DRC, a second centroid computation for the tests, PCell probing and track heights typed one by one.
     - low
     - The script is 237 lines on the kit primitives: every unit takes its net's track nearest its row, the channels are typed as net orders with one pitch, the tests draw the rows and check the centroids of the placed instances, the PCell rule is held against the PCells in ``tests/test_kit.py``, and the rings come from the kit's ring. No gate pad needed merging in the drawing before the change.
     - An XOR of the old and new GDS on every layer is empty but for the tap rings' contacts, which the kit's ring places on its own pitch. The area is 12,815.7 um2 as before, every centroid offset prints 0.000 um, and ``make caps`` gives INP/INN 205.25/205.65 fF, PFOLD1/PFOLD2 51.56/51.73 fF and NFOLD1/NFOLD2 76.30/76.35 fF, as before. DRC and LVS of the input stage's configuration pass.

Two figures of the plan were not met. The EN receiver measures 7,254 um2 against a budget of 300 um2, set before the Schmitt receiver, whose long devices alone hold 205 um2 of gate and whose 200 um pull-down sets the cell's width (``doc/failures.rst``, notes 37 and 47). The class-AB control's translinear pairs stand side by side on one centre line, as the plan's table asks, and not on one centroid, since halves of XMFP and XMFN raised the supply current by 5.2 uA (note 39).

