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
     - The tail device keeps its own fingers at the row ends, dummies have gate, source and drain on their rail on their own diffusion, the odd mirror finger sits at the centre, and the two windows interleave about one centre.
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
     - The model bench at every corner: the UGF error is under 0.09 %. ``make thd`` at tt gives -97.3 dBc on the transistors and -102.1 dBc on the model (``doc/thd.rst``). A knee placed outside the Miller integrator first gave -78.6 dBc (``doc/failures.rst``, note 11).
   * - R12
     - A model fault that the model's parameters follow is not caught, and a signed error passes a lone maximum by being negative.
     - medium
     - The planted slip breaks the model's structure (nulling resistors ten times too long), because the model has poles and no zero, and the error is printed unsigned.
     - The [[fault]] entry ``tests/faults/nulling_resistors_long.patch`` fails model_ugf_agreement with 62 % to 72 % at the four corners. A Miller half halved was not tried as a fault, for the reason given in the failing case.

The review also judged the extracted wiring at about one degree of phase margin at ff_hot. The extracted run reads 69.9 deg there against 70.0 deg on the schematic with estimated wire loads.
