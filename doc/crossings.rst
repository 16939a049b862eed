.. Written by benches/crossings.py (make crossings) on 2026-12-24 23:40 UTC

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

The figures below come from the run of 2026-12-24 23:40 UTC on commit 56c314f. It took 6 min with 3 simulations at a time. The input stage was simulated from its extracted layout in every run.

3. Results
==========

Each figure in the table below is the worst value of the row at the crossing. Where a row is measured at several common modes, the condition column names the worst one.

====================  ===========  =========  ==========  ==========  ==============  ===========
Row                   Crossing     Figure     Condition   Limit       Result          Input stage
====================  ===========  =========  ==========  ==========  ==============  ===========
startup               ss_3v6_cold  0.003      -           max 20 mV   pass            extracted
startup               ss_3v6_hot   0.042      -           max 20 mV   pass            extracted
startup               ff_3v0_cold  0.002      -           max 20 mV   pass            extracted
startup               ff_3v0_hot   0.04       -           max 20 mV   pass            extracted
startup               sf_3v0_cold  0.003      -           max 20 mV   pass            extracted
startup               sf_3v0_hot   0.045      -           max 20 mV   pass            extracted
startup               fs_3v0_cold  0.002      -           max 20 mV   pass            extracted
startup               fs_3v0_hot   0.038      -           max 20 mV   pass            extracted
gm_flat               ss_3v6_cold  4.557      -           max 20 %    pass            extracted
gm_flat               ss_3v6_hot   4.183      -           max 20 %    pass            extracted
gm_flat               ff_3v0_cold  3.611      -           max 20 %    pass            extracted
gm_flat               ff_3v0_hot   3.907      -           max 20 %    pass            extracted
gm_flat               sf_3v0_cold  4.549      -           max 20 %    pass            extracted
gm_flat               sf_3v0_hot   4.53       -           max 20 %    pass            extracted
gm_flat               fs_3v0_cold  3.613      -           max 20 %    pass            extracted
gm_flat               fs_3v0_hot   3.303      -           max 20 %    pass            extracted
dc_gain               ss_3v6_cold  101        cm_side=-1  min 75 dB   pass            extracted
dc_gain               ss_3v6_hot   88.77      cm_side=-1  min 75 dB   pass            extracted
dc_gain               ff_3v0_cold  99.6       cm_side=-1  min 75 dB   pass            extracted
dc_gain               ff_3v0_hot   85.92      cm_side=-1  min 75 dB   pass            extracted
dc_gain               sf_3v0_cold  100.8      cm_side=-1  min 75 dB   pass            extracted
dc_gain               sf_3v0_hot   88.08      cm_side=1   min 75 dB   pass            extracted
dc_gain               fs_3v0_cold  100.1      cm_side=-1  min 75 dB   pass            extracted
dc_gain               fs_3v0_hot   86.8       cm_side=-1  min 75 dB   pass            extracted
unity_gain_frequency  ss_3v6_cold  20.36      cm_side=1   min 10 MHz  pass            extracted
unity_gain_frequency  ss_3v6_hot   17.36      cm_side=1   min 10 MHz  pass            extracted
unity_gain_frequency  ff_3v0_cold  14.49      cm_side=1   min 10 MHz  pass            extracted
unity_gain_frequency  ff_3v0_hot   12.28      cm_side=1   min 10 MHz  pass            extracted
unity_gain_frequency  sf_3v0_cold  16.65      cm_side=1   min 10 MHz  pass            extracted
unity_gain_frequency  sf_3v0_hot   14.17      cm_side=1   min 10 MHz  pass            extracted
unity_gain_frequency  fs_3v0_cold  16.6       cm_side=1   min 10 MHz  pass            extracted
unity_gain_frequency  fs_3v0_hot   14.23      cm_side=1   min 10 MHz  pass            extracted
phase_margin          ss_3v6_cold  66.77      cm_side=0   min 55 deg  pass            extracted
phase_margin          ss_3v6_hot   69.51      cm_side=0   min 55 deg  pass            extracted
phase_margin          ff_3v0_cold  79.86      cm_side=0   min 55 deg  pass            extracted
phase_margin          ff_3v0_hot   81.83      cm_side=0   min 55 deg  pass            extracted
phase_margin          sf_3v0_cold  73.57      cm_side=0   min 55 deg  pass            extracted
phase_margin          sf_3v0_hot   76.1       cm_side=0   min 55 deg  pass            extracted
phase_margin          fs_3v0_cold  73.77      cm_side=0   min 55 deg  pass            extracted
phase_margin          fs_3v0_hot   76.41      cm_side=0   min 55 deg  pass            extracted
gm_flat_stretch       ss_3v6_cold  4.557      -           max 10 %    pass (stretch)  extracted
gm_flat_stretch       ss_3v6_hot   4.183      -           max 10 %    pass (stretch)  extracted
gm_flat_stretch       ff_3v0_cold  3.611      -           max 10 %    pass (stretch)  extracted
gm_flat_stretch       ff_3v0_hot   3.907      -           max 10 %    pass (stretch)  extracted
gm_flat_stretch       sf_3v0_cold  4.549      -           max 10 %    pass (stretch)  extracted
gm_flat_stretch       sf_3v0_hot   4.53       -           max 10 %    pass (stretch)  extracted
gm_flat_stretch       fs_3v0_cold  3.613      -           max 10 %    pass (stretch)  extracted
gm_flat_stretch       fs_3v0_hot   3.303      -           max 10 %    pass (stretch)  extracted
startup_loop          ss_3v6_cold  4.733e-06  -           max 5 %     pass            extracted
startup_loop          ss_3v6_hot   5.205e-06  -           max 5 %     pass            extracted
startup_loop          ff_3v0_cold  4.713e-06  -           max 5 %     pass            extracted
startup_loop          ff_3v0_hot   4.753e-05  -           max 5 %     pass            extracted
startup_loop          sf_3v0_cold  1.087e-06  -           max 5 %     pass            extracted
startup_loop          sf_3v0_hot   1.449e-05  -           max 5 %     pass            extracted
startup_loop          fs_3v0_cold  9.557e-07  -           max 5 %     pass            extracted
startup_loop          fs_3v0_hot   1.96e-05   -           max 5 %     pass            extracted
startup_branch        ss_3v6_cold  3.913e-27  -           max 1 %     pass            extracted
startup_branch        ss_3v6_hot   6.979e-15  -           max 1 %     pass            extracted
startup_branch        ff_3v0_cold  2.971e-23  -           max 1 %     pass            extracted
startup_branch        ff_3v0_hot   2.294e-12  -           max 1 %     pass            extracted
startup_branch        sf_3v0_cold  3.822e-26  -           max 1 %     pass            extracted
startup_branch        sf_3v0_hot   3.525e-14  -           max 1 %     pass            extracted
startup_branch        fs_3v0_cold  1.832e-24  -           max 1 %     pass            extracted
startup_branch        fs_3v0_hot   3.971e-13  -           max 1 %     pass            extracted
====================  ===========  =========  ==========  ==========  ==============  ===========

4. Misses
=========

Every row was met at every crossing.
