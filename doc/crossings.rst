.. Written by benches/crossings.py (make crossings) on 2026-12-24 22:56 UTC

========================================
rropamp Supply and Temperature Crossings
========================================

The sign-off corners of rropamp pair slow devices with the 3.0 V supply and worst-case passives, and fast devices with the 3.6 V supply and best-case passives. The specification allows any supply from 3.0 V to 3.6 V at any temperature from -40 C to 95 C. The slow and fast devices are therefore also simulated at the other supply with the other passives, and the skewed devices at 3.0 V, each at both ends of the temperature range.

1. Crossings
============

The eight crossings are listed below. Passives are typical where none are named.

===========  =======  =======  ===============  ==========================
Crossing     Devices  VDD (V)  Temperature (C)  Resistors, capacitors, HBT
===========  =======  =======  ===============  ==========================
ss_3v6_cold  ss       3.6      -40              bcs
ss_3v6_hot   ss       3.6      95               bcs
ff_3v0_cold  ff       3        -40              wcs
ff_3v0_hot   ff       3        95               wcs
sf_3v0_cold  sf       3        -40              typ
sf_3v0_hot   sf       3        95               typ
fs_3v0_cold  fs       3        -40              typ
fs_3v0_hot   fs       3        95               typ
===========  =======  =======  ===============  ==========================

Each block is judged by the bench named in its cell entry of the sign-off configuration, as listed below. The bench is run once at each crossing, and every row of the specification that reads its figures is judged there against its limits.

===============  =========
Block            Bench
===============  =========
rropamp_bias     startup
rropamp_input    gm
rropamp_summing  openloop
rropamp_classab  openloop
rropamp_output   stability
===============  =========

The start-up rows are specified at -40 C. At the hot crossings they are run at 95 C and held to the same limits, which asks more than the specification does.

2. Run
======

The figures below come from the run of 2026-12-24 22:56 UTC on commit bad82d6, with uncommitted changes to cells/rropamp_input.spice. It took 4 min with 3 simulations at a time. The input stage was simulated from its schematic in every run.

3. Results
==========

Each figure in the table below is the worst value of the row at the crossing. Where a row is measured at several common modes, the condition column names the worst one.

====================  ===========  =========  ==========  ==========  ==============  ===========
Row                   Crossing     Figure     Condition   Limit       Result          Input stage
====================  ===========  =========  ==========  ==========  ==============  ===========
startup               ss_3v6_cold  0.003      -           max 20 mV   pass            schematic
startup               ss_3v6_hot   0.042      -           max 20 mV   pass            schematic
startup               ff_3v0_cold  0.002      -           max 20 mV   pass            schematic
startup               ff_3v0_hot   0.04       -           max 20 mV   pass            schematic
startup               sf_3v0_cold  0.003      -           max 20 mV   pass            schematic
startup               sf_3v0_hot   0.045      -           max 20 mV   pass            schematic
startup               fs_3v0_cold  0.002      -           max 20 mV   pass            schematic
startup               fs_3v0_hot   0.038      -           max 20 mV   pass            schematic
gm_flat               ss_3v6_cold  4.537      -           max 20 %    pass            schematic
gm_flat               ss_3v6_hot   4.21       -           max 20 %    pass            schematic
gm_flat               ff_3v0_cold  3.632      -           max 20 %    pass            schematic
gm_flat               ff_3v0_hot   3.957      -           max 20 %    pass            schematic
gm_flat               sf_3v0_cold  4.554      -           max 20 %    pass            schematic
gm_flat               sf_3v0_hot   4.577      -           max 20 %    pass            schematic
gm_flat               fs_3v0_cold  3.591      -           max 20 %    pass            schematic
gm_flat               fs_3v0_hot   3.349      -           max 20 %    pass            schematic
dc_gain               ss_3v6_cold  101        cm_side=-1  min 75 dB   pass            schematic
dc_gain               ss_3v6_hot   88.77      cm_side=-1  min 75 dB   pass            schematic
dc_gain               ff_3v0_cold  99.6       cm_side=-1  min 75 dB   pass            schematic
dc_gain               ff_3v0_hot   85.92      cm_side=-1  min 75 dB   pass            schematic
dc_gain               sf_3v0_cold  100.8      cm_side=-1  min 75 dB   pass            schematic
dc_gain               sf_3v0_hot   88.08      cm_side=1   min 75 dB   pass            schematic
dc_gain               fs_3v0_cold  100.1      cm_side=-1  min 75 dB   pass            schematic
dc_gain               fs_3v0_hot   86.8       cm_side=-1  min 75 dB   pass            schematic
unity_gain_frequency  ss_3v6_cold  20.45      cm_side=1   min 10 MHz  pass            schematic
unity_gain_frequency  ss_3v6_hot   17.42      cm_side=1   min 10 MHz  pass            schematic
unity_gain_frequency  ff_3v0_cold  14.55      cm_side=1   min 10 MHz  pass            schematic
unity_gain_frequency  ff_3v0_hot   12.32      cm_side=1   min 10 MHz  pass            schematic
unity_gain_frequency  sf_3v0_cold  16.71      cm_side=1   min 10 MHz  pass            schematic
unity_gain_frequency  sf_3v0_hot   14.22      cm_side=1   min 10 MHz  pass            schematic
unity_gain_frequency  fs_3v0_cold  16.67      cm_side=1   min 10 MHz  pass            schematic
unity_gain_frequency  fs_3v0_hot   14.28      cm_side=1   min 10 MHz  pass            schematic
phase_margin          ss_3v6_cold  67.96      cm_side=0   min 55 deg  pass            schematic
phase_margin          ss_3v6_hot   70.37      cm_side=0   min 55 deg  pass            schematic
phase_margin          ff_3v0_cold  80.72      cm_side=0   min 55 deg  pass            schematic
phase_margin          ff_3v0_hot   82.42      cm_side=0   min 55 deg  pass            schematic
phase_margin          sf_3v0_cold  74.51      cm_side=0   min 55 deg  pass            schematic
phase_margin          sf_3v0_hot   76.75      cm_side=0   min 55 deg  pass            schematic
phase_margin          fs_3v0_cold  74.78      cm_side=0   min 55 deg  pass            schematic
phase_margin          fs_3v0_hot   77.13      cm_side=0   min 55 deg  pass            schematic
gm_flat_stretch       ss_3v6_cold  4.537      -           max 10 %    pass (stretch)  schematic
gm_flat_stretch       ss_3v6_hot   4.21       -           max 10 %    pass (stretch)  schematic
gm_flat_stretch       ff_3v0_cold  3.632      -           max 10 %    pass (stretch)  schematic
gm_flat_stretch       ff_3v0_hot   3.957      -           max 10 %    pass (stretch)  schematic
gm_flat_stretch       sf_3v0_cold  4.554      -           max 10 %    pass (stretch)  schematic
gm_flat_stretch       sf_3v0_hot   4.577      -           max 10 %    pass (stretch)  schematic
gm_flat_stretch       fs_3v0_cold  3.591      -           max 10 %    pass (stretch)  schematic
gm_flat_stretch       fs_3v0_hot   3.349      -           max 10 %    pass (stretch)  schematic
startup_loop          ss_3v6_cold  9.78e-07   -           max 5 %     pass            schematic
startup_loop          ss_3v6_hot   6.431e-06  -           max 5 %     pass            schematic
startup_loop          ff_3v0_cold  4.046e-06  -           max 5 %     pass            schematic
startup_loop          ff_3v0_hot   7.581e-06  -           max 5 %     pass            schematic
startup_loop          sf_3v0_cold  1.6e-06    -           max 5 %     pass            schematic
startup_loop          sf_3v0_hot   3.178e-05  -           max 5 %     pass            schematic
startup_loop          fs_3v0_cold  4.291e-07  -           max 5 %     pass            schematic
startup_loop          fs_3v0_hot   2.711e-05  -           max 5 %     pass            schematic
startup_branch        ss_3v6_cold  3.913e-27  -           max 1 %     pass            schematic
startup_branch        ss_3v6_hot   6.979e-15  -           max 1 %     pass            schematic
startup_branch        ff_3v0_cold  2.971e-23  -           max 1 %     pass            schematic
startup_branch        ff_3v0_hot   2.294e-12  -           max 1 %     pass            schematic
startup_branch        sf_3v0_cold  3.822e-26  -           max 1 %     pass            schematic
startup_branch        sf_3v0_hot   3.525e-14  -           max 1 %     pass            schematic
startup_branch        fs_3v0_cold  1.832e-24  -           max 1 %     pass            schematic
startup_branch        fs_3v0_hot   3.971e-13  -           max 1 %     pass            schematic
====================  ===========  =========  ==========  ==========  ==============  ===========

4. Misses
=========

Every row was met at every crossing.
