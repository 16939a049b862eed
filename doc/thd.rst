.. Written by model/thd.py (make thd) from the runs named below, on commit 43573f4

=======================
rropamp follower THD+N
=======================

The follower of the datasheet (2.6 Vpp sine through 1 kOhm, into 10 kOhm to VDD/2 and 10 pF) is simulated at tt, 3.3 V, 27 C, once on the transistors with the input stage extracted and once on the Verilog-A model fitted at the same corner. THD+N is the energy of all but the fundamental and DC over ten periods, after one period of settling, against the fundamental.

1. At 10 kHz
============

The transistors ran in ``signoff sim signoff/rropamp.toml thd --corner tt`` of 2026-12-26 01:59 UTC, and the model in ``signoff sim signoff/rropamp.toml model --corner tt`` of 2026-12-26 01:51 UTC.

===========  ===========
Netlist      THD+N (dBc)
===========  ===========
Transistors        -93.4
Model              -99.6
Difference          -6.2
===========  ===========

2. Model against frequency
==========================

The model fitted in that run was simulated at each frequency below by this script on 2026-12-26 01:59 UTC.

================  ===========
Frequency (kHz)   THD+N (dBc)
================  ===========
               1       -105.8
               3       -104.8
              10        -99.6
              30        -91.0
             100        -80.3
             300        -66.8
================  ===========
