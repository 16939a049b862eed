# rropamp

rropamp is a rail-to-rail input and output operational amplifier, hard IP on IHP SG13G2 built from the sg13_hv 3.3 V MOS. It buffers the receive-power and bias-monitor voltages of an optical-link transceiver into the chip's monitor ADC. Complementary NMOS and PMOS input pairs share one tail current, and a current switch steers that current from the PMOS pair to the NMOS pair as the common mode rises. A correction network of two more switches takes part of the tail current away where both pairs conduct, so the total input gm stays flat from rail to rail and one Miller capacitance compensates the amplifier at every common mode.

## 1. Block diagram

The figure below shows the five blocks and the nets between them. Each block is one hand-written subcircuit in `cells/`, and `cells/rropamp.spice` only instantiates them.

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
                                | MPO/MNO, split Miller + Rz  |
                                +-----------------------------+
```

The ports of the top cell are given in the table below.

| Port | Direction | Function |
|------|-----------|----------|
| VDD  | supply    | 3.0 V to 3.6 V |
| VSS  | supply    | ground |
| INP  | input     | non-inverting input, 0 V to VDD |
| INN  | input     | inverting input, 0 V to VDD |
| OUT  | output    | drives 10 kOhm to VDD/2 in parallel with 10 pF |

## 2. Results

Every figure below comes from `signoff run signoff/rropamp.toml` of 2026-12-24, simulated on the schematic (every block as transistors with estimated wire loads, no layout extracted yet). The typical column is tt, 3.3 V, 27 C (the start-up row runs at -40 C); the worst column is the worst of the four corners tt, ss_cold, ss_hot and ff_hot and of the three common modes where the row has them. The table holds one line per row of the specification's limits.

| Row | Figure | Limit | Typical | Worst (where) | Met |
|-----|--------|-------|---------|---------------|-----|
| track_typical | follower error, 2.6 Vpp 100 kHz | at most 30 mV | 10.4 mV | 10.4 mV (tt) | yes |
| track | follower error, 2.6 Vpp 100 kHz | at most 30 mV | 10.4 mV | 13.3 mV (ss_hot) | yes |
| startup | follower error 200 us after a 1 ms ramp | at most 20 mV | 0.002 mV | 0.005 mV (ss_cold) | yes |
| gm_flat | gm deviation, 0 V to VDD | at most 20 % | 3.5 % | 4.2 % (ss_hot) | yes |
| dc_gain | open-loop gain | at least 75 dB | 96.2 dB | 83.9 dB (ff_hot, cm -1) | yes |
| unity_gain_frequency | open-loop UGF | at least 10 MHz | 15.8 MHz | 11.7 MHz (ss_hot, cm +1) | yes |
| phase_margin | follower phase margin | at least 55 deg | 76.0 deg | 70.0 deg (ff_hot, cm 0) | yes |
| swing_low | follower output, input at 0 V | at most 0.15 V | 0.009 V | 0.012 V (ss_hot) | yes |
| swing_high | VDD less follower output, input at VDD | at most 0.15 V | 0.008 V | 0.011 V (ss_hot) | yes |
| input_noise | input noise at 1 MHz, 1 kOhm source included | at most 20 nV/rtHz | 12.6 nV/rtHz | 15.1 nV/rtHz (ss_hot, cm 0) | yes |
| offset_sigma | untrimmed offset, 30 fixed-seed samples | at most 3 mV | 0.94 mV | 0.94 mV (tt, cm +1) | yes |
| supply_current | quiescent supply current | at most 1000 uA | 430 uA | typical only | yes |
| model_ugf_agreement | model against transistors, UGF | at most 10 % | not built | not built | pending |
| gm_flat_stretch | gm deviation (stretch) | at most 10 % | 3.5 % | 4.2 % (ss_hot) | yes |
| thd_model | follower THD on the model (stretch) | at most -60 dBc | not built | not built | pending |

The project adds two start-up rows of its own, because a bias loop left at a fraction of its current still holds a slow follower within the start-up error. The tail current after the ramp lies within 1e-5 % of the operating point at every corner (limit 5 %), and the start-up injector carries under 1e-22 % of the loop current (limit 1 %).

What is not built yet, and every row not met, is listed in `signoff/pending`, which CI prints. The gm correction, the design changes from the plan's budgets and their reasons are in `doc/failures.rst`, and the result of the plan's design review is in `doc/design_review.rst`.

## 3. Tools

The project needs GNU make, Python 3.11 or newer (standard library only), ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command installed on the machine. `signoff` judges every row of the specification on the transistors at every corner. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed stands in `signoff/pending`.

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
| `make noise-shares` | input-noise share of each block and device at 1 MHz, typical corner, three common modes |
| `make clean` | removes `build/` |

CI runs `.ci/run`, which installs what is missing and calls `make check`. It fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` and passes on `SIGNOFF OPEN` or `SIGNOFF PASS`.

## 5. Layout of the repository

| Folder | Contents |
|--------|----------|
| `cells/` | one subcircuit per block and the top level |
| `benches/` | one ngspice deck per figure group of the limits, the DC servo and the open-loop fixture |
| `sizing/` | `gmid.py` and the gm/ID tables it writes |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds decks written for them |
| `doc/` | design review and design failures |
