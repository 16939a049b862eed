.. Written by benches/crossings.py (make crossings) on 2026-12-25 09:30 UTC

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

Each block is judged by the bench named in its cell entry of the sign-off configuration, as listed below. The block rropamp_enable is also judged by its own bench enable_levels, which reads the row en_current. Each bench is run once at each crossing, and every row of the specification that reads its figures is judged there against its limits.

===============  =============
Block            Bench
===============  =============
rropamp_enable   pd_current
rropamp_bias     startup
rropamp_input    gm
rropamp_summing  openloop
rropamp_classab  openloop
rropamp_output   stability
rropamp_enable   enable_levels
===============  =============

The start-up rows are specified at -40 C. At the hot crossings they are run at 95 C and held to the same limits, which asks more than the specification does.

Every bench of the amplifier drives EN at 1.08 V, the lowest on level, and pd_current holds it at 0.3 V, the highest off level. The crossings therefore also judge the EN levels where the corners do not. With slow devices at 3.6 V and -40 C the receiver's load draws more than at 3.0 V against the same pull at 1.08 V, and with fast devices at 3.0 V it draws less against the same leakage at 0.3 V.

2. Run
======

The figures below come from the run of 2026-12-25 09:30 UTC on commit e0a9ecc. It took 14 min with 2 simulations at a time. The input stage was simulated from its extracted layout in every run that contains it. The runs of enable_levels contain no input stage.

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
gm_flat               ss_3v6_cold  4.589      -           max 20 %    pass            extracted
gm_flat               ss_3v6_hot   4.22       -           max 20 %    pass            extracted
gm_flat               ff_3v0_cold  3.652      -           max 20 %    pass            extracted
gm_flat               ff_3v0_hot   3.994      -           max 20 %    pass            extracted
gm_flat               sf_3v0_cold  4.586      -           max 20 %    pass            extracted
gm_flat               sf_3v0_hot   4.614      -           max 20 %    pass            extracted
gm_flat               fs_3v0_cold  3.635      -           max 20 %    pass            extracted
gm_flat               fs_3v0_hot   3.304      -           max 20 %    pass            extracted
dc_gain               ss_3v6_cold  101        cm_side=-1  min 75 dB   pass            extracted
dc_gain               ss_3v6_hot   88.78      cm_side=-1  min 75 dB   pass            extracted
dc_gain               ff_3v0_cold  99.59      cm_side=-1  min 75 dB   pass            extracted
dc_gain               ff_3v0_hot   85.92      cm_side=-1  min 75 dB   pass            extracted
dc_gain               sf_3v0_cold  100.8      cm_side=-1  min 75 dB   pass            extracted
dc_gain               sf_3v0_hot   88.07      cm_side=1   min 75 dB   pass            extracted
dc_gain               fs_3v0_cold  100.1      cm_side=-1  min 75 dB   pass            extracted
dc_gain               fs_3v0_hot   86.81      cm_side=-1  min 75 dB   pass            extracted
unity_gain_frequency  ss_3v6_cold  20.3       cm_side=1   min 10 MHz  pass            extracted
unity_gain_frequency  ss_3v6_hot   17.31      cm_side=1   min 10 MHz  pass            extracted
unity_gain_frequency  ff_3v0_cold  14.44      cm_side=1   min 10 MHz  pass            extracted
unity_gain_frequency  ff_3v0_hot   12.25      cm_side=1   min 10 MHz  pass            extracted
unity_gain_frequency  sf_3v0_cold  16.6       cm_side=1   min 10 MHz  pass            extracted
unity_gain_frequency  sf_3v0_hot   14.13      cm_side=1   min 10 MHz  pass            extracted
unity_gain_frequency  fs_3v0_cold  16.55      cm_side=1   min 10 MHz  pass            extracted
unity_gain_frequency  fs_3v0_hot   14.18      cm_side=1   min 10 MHz  pass            extracted
phase_margin          ss_3v6_cold  66.72      cm_side=0   min 55 deg  pass            extracted
phase_margin          ss_3v6_hot   69.36      cm_side=0   min 55 deg  pass            extracted
phase_margin          ff_3v0_cold  79.81      cm_side=0   min 55 deg  pass            extracted
phase_margin          ff_3v0_hot   81.73      cm_side=0   min 55 deg  pass            extracted
phase_margin          sf_3v0_cold  73.51      cm_side=0   min 55 deg  pass            extracted
phase_margin          sf_3v0_hot   75.98      cm_side=0   min 55 deg  pass            extracted
phase_margin          fs_3v0_cold  73.7       cm_side=0   min 55 deg  pass            extracted
phase_margin          fs_3v0_hot   76.28      cm_side=0   min 55 deg  pass            extracted
gm_flat_stretch       ss_3v6_cold  4.589      -           max 10 %    pass (stretch)  extracted
gm_flat_stretch       ss_3v6_hot   4.22       -           max 10 %    pass (stretch)  extracted
gm_flat_stretch       ff_3v0_cold  3.652      -           max 10 %    pass (stretch)  extracted
gm_flat_stretch       ff_3v0_hot   3.994      -           max 10 %    pass (stretch)  extracted
gm_flat_stretch       sf_3v0_cold  4.586      -           max 10 %    pass (stretch)  extracted
gm_flat_stretch       sf_3v0_hot   4.614      -           max 10 %    pass (stretch)  extracted
gm_flat_stretch       fs_3v0_cold  3.635      -           max 10 %    pass (stretch)  extracted
gm_flat_stretch       fs_3v0_hot   3.304      -           max 10 %    pass (stretch)  extracted
startup_loop          ss_3v6_cold  7.083e-06  -           max 5 %     pass            extracted
startup_loop          ss_3v6_hot   1.418e-05  -           max 5 %     pass            extracted
startup_loop          ff_3v0_cold  1.524e-05  -           max 5 %     pass            extracted
startup_loop          ff_3v0_hot   3.275e-05  -           max 5 %     pass            extracted
startup_loop          sf_3v0_cold  1.149e-05  -           max 5 %     pass            extracted
startup_loop          sf_3v0_hot   1.129e-05  -           max 5 %     pass            extracted
startup_loop          fs_3v0_cold  6.7e-06    -           max 5 %     pass            extracted
startup_loop          fs_3v0_hot   3.835e-05  -           max 5 %     pass            extracted
startup_branch        ss_3v6_cold  3.931e-27  -           max 1 %     pass            extracted
startup_branch        ss_3v6_hot   7.008e-15  -           max 1 %     pass            extracted
startup_branch        ff_3v0_cold  2.978e-23  -           max 1 %     pass            extracted
startup_branch        ff_3v0_hot   2.298e-12  -           max 1 %     pass            extracted
startup_branch        sf_3v0_cold  3.834e-26  -           max 1 %     pass            extracted
startup_branch        sf_3v0_hot   3.534e-14  -           max 1 %     pass            extracted
startup_branch        fs_3v0_cold  1.839e-24  -           max 1 %     pass            extracted
startup_branch        fs_3v0_hot   3.983e-13  -           max 1 %     pass            extracted
pd_current            ss_3v6_cold  3.099      -           max 100 nA  pass            extracted
pd_current            ss_3v6_hot   5.08       -           max 100 nA  pass            extracted
pd_current            ff_3v0_cold  2.884      -           max 100 nA  pass            extracted
pd_current            ff_3v0_hot   9.268      -           max 100 nA  pass            extracted
pd_current            sf_3v0_cold  2.784      -           max 100 nA  pass            extracted
pd_current            sf_3v0_hot   5.753      -           max 100 nA  pass            extracted
pd_current            fs_3v0_cold  2.798      -           max 100 nA  pass            extracted
pd_current            fs_3v0_hot   5.841      -           max 100 nA  pass            extracted
en_current            ss_3v6_cold  1.098      -           max 2 uA    pass            none
en_current            ss_3v6_hot   0.6628     -           max 2 uA    pass            none
en_current            ff_3v0_cold  0.9305     -           max 2 uA    pass            none
en_current            ff_3v0_hot   0.5594     -           max 2 uA    pass            none
en_current            sf_3v0_cold  0.7679     -           max 2 uA    pass            none
en_current            sf_3v0_hot   0.4726     -           max 2 uA    pass            none
en_current            fs_3v0_cold  0.8713     -           max 2 uA    pass            none
en_current            fs_3v0_hot   0.5279     -           max 2 uA    pass            none
====================  ===========  =========  ==========  ==========  ==============  ===========

The input stage column says whether the run simulated the input stage from its schematic or from its extracted layout. The blocks with no layout in the configuration (rropamp_enable, rropamp_bias, rropamp_summing, rropamp_classab, rropamp_output) were simulated from their schematics.

4. Misses
=========

Every row was met at every crossing.
