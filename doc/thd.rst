.. Written by model/thd.py (make thd) from the runs named below, on commit 5a4534c, with uncommitted changes

=====================
rropamp follower THD
=====================

The follower of the datasheet (2.6 Vpp sine through 1 kOhm, into 10 kOhm to VDD/2 and 10 pF) is simulated at tt, 3.3 V, 27 C, once on the transistors with the input stage extracted and once on the Verilog-A model fitted at the same corner. THD is taken over two periods after three periods of settling, from the second to the ninth harmonic.

1. At 10 kHz
============

The transistors ran in ``signoff sim signoff/rropamp.toml thd --corner tt`` of 2026-12-25 00:33 UTC, and the model in ``signoff sim signoff/rropamp.toml model --corner tt`` of 2026-12-25 00:32 UTC.

===========  =========
Netlist      THD (dBc)
===========  =========
Transistors      -97.3
Model           -102.1
Difference        -4.8
===========  =========

2. Model against frequency
==========================

The model fitted in that run was simulated at each frequency below by this script on 2026-12-25 00:33 UTC.

================  =========
Frequency (kHz)   THD (dBc)
================  =========
               1     -109.8
               3     -108.3
              10     -102.1
              30      -93.1
             100      -82.2
             300      -67.1
================  =========
