# rropamp

rropamp is a rail-to-rail input and output operational amplifier, hard IP on IHP SG13G2 built from the sg13_hv 3.3 V MOS. It buffers the receive-power and bias-monitor voltages of an optical-link transceiver into the chip's monitor ADC. An EN input from 1.2 V core logic turns it off with its output high-impedance, so several followers can share one ADC input. Complementary NMOS and PMOS input pairs share one tail current, and a current switch steers that current from the PMOS pair to the NMOS pair as the common mode rises. A correction network of two more switches takes part of the tail current away where both pairs conduct, so the total input gm stays flat from rail to rail and one Miller capacitance compensates the amplifier at every common mode.

## 1. Block diagram

The figure below shows the amplifier's five blocks and the nets between them. A sixth block, `rropamp_enable`, a Schmitt receiver, takes EN and drives PD and PDN, which switch the bias, the class-AB control and the output off (not drawn in the figure). The output stage limits its current to 2 to 5 mA each way, so two followers driving one node, or an output shorted to a rail, draw a few milliamps. Each block is one hand-written subcircuit in `cells/`, and `cells/rropamp.spice` only instantiates them.

```
              VBP VREF VREFL VREFH                 VBPC VBNC
 +-------------+------------------+   +--------------+---------------+
 | rropamp_bias                   |   |                              |
 | beta multiplier, start-up,     |   |      VBP VBN                 |
 | cascode replicas, VREF divider |   |        |                     |
 +--------------------------------+   |  +-----+---------------+     |
              |                       |  | rropamp_classab     |     |
 INP ---+-----v-----------+  PFOLD1/2 |  | floating source IB  |     |
        | rropamp_input   |---------->+  | floating class AB   |     |
 INN ---+ NMOS + PMOS     |  NFOLD1/2 |  +--+-----------+------+     |
        | pairs, switch,  |---------->+     | MIRP MIRN | GATEP GATEN|
        | gm correction   |     +-----v-----+-----------+---+        |
        +-----------------+     | rropamp_summing             |<-----+
                                | two cascoded mirrors        |
                                +-------------+---------------+
                                              | GATEP GATEN
                                +-------------v---------------+
                                | rropamp_output              |---> OUT
                                | MPO/MNO, split Miller + Rz, |
                                | current limit               |
                                +-----------------------------+
```

Every block is drawn by a short script of its own in `layout/`, on a small module of the kit's primitives, `layout/kit.py` (a PCell call, a MOS unit with its gate bar and its strips taken to given tracks, via pairs, a tap ring, a port label and the centroid check). Each script lists every row left to right as its units appear, ends every row in a dummy with gate, source and drain on its rail, types out each channel's net order with its tracks one pitch apart, and labels every port, and every net that a bench reads inside the block, on metal in the top cell. The build computes the width-weighted centroid of every matched group from the placed instances, prints its offset from its pair's centre, and stops when one lies more than 0.05 um away or a row does not end in a dummy. The schematics in `cells/` stay the LVS source and carry no estimated wire loads, since every block is simulated from its extraction. The blocks are listed in the table below with their areas and the length of their scripts.

| Block | Drawing | Area | Budget | Script |
|-------|---------|------|--------|--------|
| rropamp_input | PMOS pair common-centroid in two rows (ABBA above BAAB) with the steering switch and tail split about the centre, NMOS pair likewise, tail mirror folded into two rows, correction windows interleaved about one centre | 12,816 um2 | 15,000 um2 | 237 lines |
| rropamp_summing | XMPS1/XMPS2 and XMNS1/XMNS2 common-centroid (ABBA), the cascodes split about the same centre, fold nodes of both sides on mirror-image tracks | 2,721 um2 | 3,000 um2 | 189 lines |
| rropamp_classab | each translinear pair side by side on one centre line (XMFP beside XMDP2, XMFN beside XMDN2, the floating source beside them), the stack replicas at the edge that faces the output pair | 1,160 um2 | 1,500 um2 | 233 lines |
| rropamp_output | XMPO in 12 fingers and XMNO in 8, each with its sense device beside it, the limit's mirrors common-centroid, the Miller halves over the rows with their nulling resistors mirror-wise, OUT and the supplies on plates sized for the limited current | 3,842 um2 | 6,000 um2 | 313 lines |
| rropamp_bias | XMN1 at the centre of XMN2's eight units (3 x 3), the mirror sources interleaved, XR1 in eight rppd segments between dummy segments, the divider in 104 rhigh units of 4 um, the three MIMs beside | 8,344 um2 | 9,000 um2 | 449 lines |
| rropamp_enable | the 200 um pull-down in a row of its own, the 100 um load with the inverters' PMOS in another, each long device one gate | 7,254 um2 | 300 um2 | 160 lines |

The EN receiver is far over the plan's budget, which predates the Schmitt receiver, whose long devices hold 205 um2 of gate alone and set a row 207 um long (`doc/failures.rst`, notes 37 and 47). The output stage's metal carries the limited current at the kit's current-density rule with a margin of at least 1.1 (note 44). `make caps` prints the wiring capacitance of each matched pair of nets of the input stage from its extracted netlist. The pictures are made by `make plot` from the built GDS, the input stage first.

![Layout of the input stage](doc/rropamp_input_layout.png)

![Layout of the summing stage](doc/rropamp_summing_layout.png) ![Layout of the class-AB control](doc/rropamp_classab_layout.png)

![Layout of the output stage](doc/rropamp_output_layout.png) ![Layout of the bias](doc/rropamp_bias_layout.png) ![Layout of the EN receiver](doc/rropamp_enable_layout.png)

The ports of the top cell are given in the table below.

| Port | Direction | Function |
|------|-----------|----------|
| VDD  | supply    | 3.0 V to 3.6 V |
| VSS  | supply    | ground |
| INP  | input     | non-inverting input, 0 V to VDD |
| INN  | input     | inverting input, 0 V to VDD |
| OUT  | output    | drives 10 kOhm to VDD/2 in parallel with 10 pF, high-impedance while off |
| EN   | input     | on at 1.08 V to VDD, off at 0.3 V or less, Schmitt input with a weak pull-down |

## 2. Results

Every figure below comes from `signoff run signoff/rropamp.toml` in the CI run of commit b95cbe0 on a clean clone (report of 2026-12-26 10:15 UTC for the rows), with all six blocks extracted from their layouts (Magic, devices and wiring capacitance) and with EN at 1.08 V, the lowest on level, in every bench of the amplifier. The run ended SIGNOFF PASS: every row was met and every planted fault was caught, and `signoff/pending` holds only the macro. The typical column is tt, 3.3 V, 27 C (the start-up rows run at -40 C); the worst column is the worst of the four corners tt, ss_cold, ss_hot and ff_hot and of the three common modes where the row has them. The last column gives the worst figure of the run of 2026-12-26 03:37 UTC, with the input stage extracted and the other five blocks from their schematics with estimated wire loads. The table holds one line per row of the specification's limits.

| Row | Figure | Limit | Typical | Worst (where) | Worst, before | Met |
|-----|--------|-------|---------|---------------|---------------|-----|
| track_typical | follower error, 2.6 Vpp 100 kHz | at most 30 mV | 10.49 mV | 10.49 mV (tt) | 10.35 mV | yes |
| track | follower error, 2.6 Vpp 100 kHz | at most 30 mV | 10.49 mV | 13.36 mV (ss_hot) | 13.29 mV | yes |
| startup | follower error 200 us after the supply ramp or after EN | at most 20 mV | 0.003 mV | 0.0060 mV (ff_hot) | 0.0046 mV | yes |
| gm_flat | gm deviation, 0 V to VDD | at most 20 % | 3.40 % | 3.96 % (ss_hot) | 4.24 % | yes |
| dc_gain | open-loop gain | at least 75 dB | 95.8 dB | 83.1 dB (ff_hot, cm -1) | 83.9 dB | yes |
| unity_gain_frequency | open-loop UGF | at least 10 MHz | 15.6 MHz | 11.69 MHz (ss_hot, cm +1) | 11.62 MHz | yes |
| phase_margin | follower phase margin | at least 55 deg | 77.9 deg | 71.19 deg (ff_hot, cm 0) | 69.65 deg | yes |
| swing_low | follower output, input at 0 V | at most 0.15 V | 0.009 V | 0.013 V (ss_hot) | 0.012 V | yes |
| swing_high | VDD less follower output, input at VDD | at most 0.15 V | 0.008 V | 0.011 V (ss_hot) | 0.011 V | yes |
| input_noise | input noise at 1 MHz, 1 kOhm source included | at most 20 nV/rtHz | 12.5 nV/rtHz | 15.0 nV/rtHz (ss_hot, cm 0) | 15.1 nV/rtHz | yes |
| offset_sigma | untrimmed offset, 30 fixed-seed samples | at most 3 mV | 1.03 mV | 1.03 mV (tt, cm +1) | 1.06 mV | yes |
| supply_current | quiescent supply current | at most 1000 uA | 455 uA | typical only | 436 uA | yes |
| model_ugf_agreement | model against transistors, UGF at mid-supply | at most 10 % | 0.54 % | 2.35 % (ss_cold) | 1.39 % | yes |
| gm_flat_stretch | gm deviation (stretch) | at most 10 % | 3.40 % | 3.96 % (ss_hot) | 4.24 % | yes |
| thd_model | follower THD+N on the model (stretch) | at most -60 dBc | -99.0 dBc | -87.0 dBc (ss_hot) | -87.3 dBc | yes |

Drawing the other five blocks moved the binding rows by little. The phase margin rose by 1.5 deg to 71.2 deg and the UGF at ss_hot by 0.07 MHz, gm flatness improved from 4.24 % to 3.96 %, the gain at ff_hot fell by 0.8 dB, and the typical supply current rose by 19 uA to 455 uA; track, swing and noise moved in the second or third digit. The model's UGF error at 0.1 V from a rail grew from 5.1 % to 8.0 % (ss_cold) and into 30 pF from 3.1 % to 4.2 %, both within 10 %. The enable and handover times doubled or tripled (enable_time 0.83 to 1.67 us, handover 1.01 to 3.09 us, both at ss_hot). With the EN receiver drawn in 50 um segments, a cell 56 um wide, the same rows read 1.24 and 1.43 us (`make signoff` on a clone of ef31331, 2026-12-26 08:27 UTC), so the drawing of the 207 um wide receiver accounts for much of the rise. Both stay far inside their 10 us limits.

Each block is signed off on its own by `signoff run signoff/CELL.toml`, and all six ended SIGNOFF PASS in the CI run of commit b95cbe0 (2026-12-26, 09:50 to 09:55 UTC): DRC reports zero errors and LVS a match, the planted drawing error fails LVS, and the block's row is met at the four corners with that block alone extracted. The input stage's row input_gm_flat reads 3.44 % at tt and 4.06 % at worst (ss_hot), against at most 20 %; the summing stage's, class-AB control's and output stage's follower phase margins 71.6, 71.8 and 72.4 deg at worst (ff_hot, mid-supply), against at least 55 deg; the bias's open-loop UGF 11.8 MHz at worst (ss_hot, cm +1), against at least 10 MHz; the EN receiver's hysteresis 136.2 mV at worst (ss_cold), against at least 50 mV. Every layout build prints the centroid offset of every matched group, all 0.000 um (the class-AB control prints how far each translinear pair's devices stand apart, 3.28 um, on one centre line). `make caps` gives INP/INN 205.25/205.65 fF, PFOLD1/PFOLD2 51.56/51.73 fF and NFOLD1/NFOLD2 76.30/76.35 fF, as before the input stage's script moved onto the shared primitives.

The project adds rows of its own, listed below with the same run's figures.

| Row | Figure | Limit | Worst (where) | Worst, before |
|-----|--------|-------|---------------|---------------|
| startup_loop | voltage across the bias resistor 200 us after the ramp or after EN, from the operating point, two power-up orders | at most 5 % | 1.0e-5 % (ff_hot) | 1.2e-5 % |
| startup_branch | start-up injector's gate below its source, V(NG) - V(SU), at the same instants | at least 0.3 V | 0.619 V (ff_hot) | 0.623 V |
| gm_flat_mismatch | gm deviation under 30 fixed-seed mismatch samples at tt | at most 20 % each | 4.09 % (sample 14) | 3.93 % |
| model_ugf_sides | model against transistors, UGF at 0.1 V from each rail | at most 10 % | 8.01 % (ss_cold) | 5.12 % |
| model_load | model against transistors into 30 pF, UGF and 20 mV step | at most 10 % | 4.15 % (ss_cold) | 3.05 % |
| pd_current | VDD current with EN at 0.3 V, 55 us off | at most 100 nA | 15.3 nA (ff_hot) | 14.6 nA |
| pd_leakage | OUT current off, OUT at 0.1 V and at VDD - 0.1 V | at most 20 nA | 1.9 nA (ff_hot) | 3.5 nA |
| enable_time | follower settled to 1 mV after EN steps to 1.08 V | at most 10 us | 1.67 us (ss_hot) | 0.83 us |
| handover | two followers on one node, settled to 1 mV after the handover | at most 10 us | 3.09 us (ss_hot) | 1.01 us |
| en_current | EN current at EN = VDD | at most 2 uA | 0.83 uA (ff_hot) | 0.83 uA |
| en_hysteresis | EN receiver alone, rising less falling switch level, EN ramped over 1 ms | at least 50 mV | 136.2 mV (ss_cold) | 116.9 mV |
| en_crowbar | EN receiver alone, peak supply current on the same ramp | at most 20 uA | 7.36 uA (ff_hot) | 8.13 uA |
| output_short | current into OUT held at either rail | at most 5 mA | 3.79 mA (ff_hot) | 3.91 mA |
| contention | supply current, two followers driving one node | at most 10 mA | 4.58 mA (ff_hot) | 4.95 mA |
| phase_margin_shared | follower phase margin with two disabled rropamp followers on its output | at least 55 deg | 65.8 deg (ff_hot, cm 0) | 64.6 deg |

A bias loop left at a fraction of its current still holds a slow follower within the start-up error, hence the first two rows. Both read nets: the voltage across the loop resistor against the same corner's operating point, and the start-up injector's gate-source voltage, which must stay well below its threshold once the loop runs. Each is the worse of two power-up orders, EN on through the supply ramp and EN raised after it. gm_flat_mismatch shows what mismatch of the small replica devices of the correction windows does to the gm curve. model_ugf_sides and model_load judge the Verilog-A model where it is not fitted. The next rows judge the power-down mode and the shared ADC node: the off current and leakage, the enable and handover times, the EN receiver's pull-down, hysteresis and crowbar current, the output current into a short and with two followers driving one node, and the phase margin of a follower with two disabled followers on its output. At most three followers share one node, switched break-before-make (`doc/datasheet.rst`, section 1.3). The split of the off current by path and the output pair's currents come from two datasheet benches that probe devices, `pd_paths` and `output_pair`, run on the schematic by `make characterise`; no bench that a row runs probes a device (`tests/test_row_benches.py`). The operating points of the handover, contention and shared-stability benches converge only by ngspice's transient fallback at some corners, and each of those benches prints the voltage across the bias resistor of every follower that should run, which shows that the amplifier it judges was running. One point of the gm sweep at ff_hot falls back too, and ends with the output at a rail, which is no operating point; the gm benches take such a point again with other gmin steps (`doc/failures.rst`, note 33).

The model is fitted on the transistors' gm grid, the gain at 1 Hz, the open-loop response below half the UGF, the step slew, the follower swing, the enable delay, the off current, the EN switch levels and the output current limits, all at 10 pF and the corner's supply. It is judged on its UGF at three common modes, on its follower THD+N and, into 30 pF, on its UGF and its step response (model_load), which are never fitted.

Six planted fault entries of the amplifier were run, and the sign-off quotes the row that caught each as the fault's run printed it (`doc/datasheet_tables.rst`). Every circuit fault in a drawn block is planted in both its schematic and its layout script, and its copy builds the layout again. A reference divider left connected when off fails pd_current (4055 nA at ff_hot). A gm grid written onto the model card divided by 2 pi fails model_ugf_agreement (85.6 % to 86.3 % at the four corners). The model's output drive without its load term fails model_load (13.9 % to 19.9 %). The start-up injector's gate wired to VSS fails startup_loop at all four corners (99.99991 % at ss_cold), because with EN raised only after the supply ramp the bias loop never starts; a second entry catches the same patch on enable_time, where the followers never turn on and the bench reads its whole 40 us window. The source limit's sense device with its drain left open fails output_short (11.7 to 22.1 mA sourced into a short). Each block's configuration plants one drawing error that its LVS catches: a PMOS pair unit whose gate lands on the other input, a summing cascode's drain on the mirror node, a class-AB floating device's gate on the stack node, a clamp gate on the sense track of the output stage, a beta-multiplier unit's source on VSS, and the EN receiver's feedback gate on the wrong track.

The full datasheet, with the power-down mode and the shared node at the four corners, the user figures, the curves, the table of changes from the published 0.5 um design and the model, is `doc/datasheet.rst`. Every row not met, every fault not caught and every part not built is listed in `signoff/pending`, which CI prints: it holds the macro. The design changes and their reasons are in `doc/failures.rst`, the results of the design reviews in `doc/design_review.rst`, and each block's bench at the supply and temperature crossings outside the sign-off corners in `doc/crossings.rst`.

## 3. Tools

The project needs GNU make, Python 3.11 or newer, the KLayout Python module (`klayout`, which `$PYTHON_EXE` has and `.ci/run` installs where it is missing) for the layout scripts, their rule check and their plots, ngspice 45 with OSDI, OpenVAF for the model, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command installed on the machine. `make curves` also needs matplotlib, which the tests of its plot script use as well and `.ci/run` installs where it is missing. `signoff` judges every row of the specification on the transistors at every corner. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed stands in `signoff/pending`.

## 4. Use

Two commands set everything up on a fresh machine. The first runs the main job, the follower tracking the 2.6 Vpp 100 kHz sine at typical, and prints its figures. The second runs the project's own tests and then `signoff run` on each configuration in `signoff/`.

```
make sim
make check
```

Other targets are listed below.

| Target | Action |
|--------|--------|
| `make tables` | regenerates the gm/ID tables in `sizing/tables/` from ngspice |
| `make test` | the project's own tests only |
| `make layout` | draws every block into `build/gds/CELL.gds`, each by its own script |
| `make rules` | the project's own check of two kit rules (LU.b and wide-metal space) on each built GDS |
| `make plot` | redraws `doc/CELL_layout.png` of every block from its built GDS |
| `make caps` | extracts the drawn input stage and prints the wiring capacitance of INP/INN, PFOLD1/PFOLD2 and NFOLD1/NFOLD2 and the ratio of each pair |
| `make model` | compiles the Verilog-A model `model/rropamp.va` with OpenVAF |
| `make thd` | follower THD of the transistors and the model at tt, and the model against frequency (`doc/thd.rst`) |
| `make characterise` | the datasheet's step, input range, rejection and swing benches at the four corners, and the off-current path and output pair benches on the schematic |
| `make overlap` | the lowest supply at which the input gm stays within its flatness limit, at tt |
| `make curves` | the datasheet's curves, from the gm curve, open-loop, step, DC-error, PMOS-pair follower and handover benches, and the application figure |
| `make datasheet` | the datasheet's generated tables, from the last sign-off, characterise and overlap runs in `build/`, the power-down tables included |
| `make crossings` | each block's shortest bench, and the EN receiver's level bench, at the supply, temperature and process crossings, outside CI (`doc/crossings.rst`) |
| `make noise-shares` | input-noise share of each block and device at 1 MHz, typical corner, three common modes |
| `make clean` | removes `build/` |

`make check` runs the tests (each module in a process of its own, side by side, by `tests/run.py`), draws every block, runs `make rules`, compiles the model, then `signoff run` on each configuration in `signoff/` side by side, each into its log in `build/signoff/`, and prints every log once all have ended. `signoff/rropamp.toml` judges every row of the amplifier with all six blocks extracted from their layouts. Each block has a configuration of its own, `signoff/CELL.toml`, which runs the kit's DRC, Magic and netgen LVS and a capacitance extraction of that block, one row on a bench in which that block alone is extracted and the others are schematic, and a planted drawing error that its LVS must catch. The amplifier's configuration runs with all cores, the block configurations with two each beside it. CI runs `.ci/run`, which installs what is missing and calls `make sim` and then `make check` on its clean checkout. It fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` and passes on `SIGNOFF OPEN` or `SIGNOFF PASS`.

## 5. Layout of the repository

| Folder | Contents |
|--------|----------|
| `cells/` | one subcircuit per block and the top level |
| `model/` | the Verilog-A model, the plain ngspice decks and the bench that fit it to the transistors and judge it, and the THD comparison |
| `layout/` | one layout script per block, the kit primitives that they share, the own rule check, the plot and capacitance scripts |
| `benches/` | one ngspice deck per figure group of the limits and of the power-down rows, the DC servo, the open-loop fixture, and a PMOS-pair follower for comparison, which is not part of the IP |
| `sizing/` | `gmid.py` and the gm/ID tables it writes |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds decks written for them, `tests/faults/` the planted faults that sign-off must catch |
| `doc/` | datasheet with its generated tables and curves, design review, design failures, crossing and THD results, and the scripts that write the tables and curves |
