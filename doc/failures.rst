=======================
rropamp design failures
=======================

Each note gives what failed, its cause and the fix. Figures name the run that made them. Notes 1 to 7 are on the schematic, before the input stage was drawn. Notes 8 and 9 concern the drawn input stage, and notes 10 to 12 the Verilog-A model. Notes 20 to 24 concern the power-down mode, and notes 25 to 34 the shared node: the start-up order, the benches that read nets, the Schmitt receiver and the output current limit. Its scratch runs simulated every block from its schematic, and its ``signoff sim`` runs had the input stage extracted. Notes 37 to 48 concern the drawing of the other five blocks.

1. PMOS pair at gm/ID 20
========================

The plan sized both pairs for gm/ID 20 at 30 uA. The gm/ID tables (``sizing/tables``, L = 1 um) give 0.040 uA/um for the PMOS at gm/ID 20, so each PMOS device would need 750 um of width and 750 um2 of gate, near 4 pF of input capacitance per input. The PMOS pair was sized at W = 320 um, L = 1 um instead (gm/ID 17, gm 510 uS at 30 uA). The NMOS tail mirror was then trimmed so that the NMOS pair gives the same gm near VDD (section 2). The Miller capacitance follows from the lower gm (section 3).

2. gm hump and rail mismatch
============================

Without correction, the gm bench reads a hump where both pairs conduct. In scratch runs of the gm bench with both correction stacks disconnected (drains of XLA and XHA moved to VSS), the deviation was 8.9 % at tt, 8.8 % at ss_cold, 8.7 % at ss_hot and 9.3 % at ff_hot.

The first correction had its windows at VREF - 0.12 V and VREF + 0.12 V and a mirror ratio of 8/11. With ideal fold-node voltages it reached 4 %, but on the whole amplifier the gm bench read 6.9 % at tt and 7.7 % at ss_cold (sign-off run of 2026-12-24, before the change). Two causes were found from the 25 mV sweep. The NMOS plateau sat 6.7 % above the PMOS plateau, because the real fold nodes sit closer to the rails than the ideal ones. The windows were too far apart, so the low window cut gm before the hump began (a dip at 1.4 V) and the hump at 1.62 V stayed partly uncorrected. The mirror ratio was changed to 11/16 and the taps to VREF -/+ 0.0096 VDD (32 mV at 3.3 V), chosen from 19 scratch runs of the gm bench at tt. The deviation is now 3.5 % at tt, 3.8 % at ss_cold, 4.2 % at ss_hot and 3.8 % at ff_hot.

3. UGF at ss_hot
================

With two Miller halves of 3.2 pF the UGF was 9.0 MHz at ss_hot with the NMOS pair alone (first sign-off run of 2026-12-24), against the limit of 10 MHz. At 95 C the pairs' gm/ID falls, and the wcs capacitor corner adds 10 %. Each half was reduced to 2.5 pF (41 um by 41 um). That alone cut the phase margin at ff_hot to 60 deg, so the nulling resistors were lengthened from 2.1 to 3.1 kOhm, which moves the zero onto the output pole. UGF is now at least 11.7 MHz and phase margin at least 70 deg at every corner.

4. Summing stage and output budgets
===================================

The summing devices run at gm/ID 6.6 to 6.9 at their 60 uA peak against the plan's 6, and the output pair at gm/ID 8 instead of 10, with gm_out 3.5 mS at ff_hot against 4 mS. At ff_hot the output cascodes must stay saturated under GATEP and GATEN while the fold nodes stay within 0.38 V of the rails, and with the replica cascode bias only 40 to 100 mV of margin is left. The DC gain at ff_hot is therefore 83.9 dB against the plan's 95 dB target (the limit is 75 dB). The input noise still meets its limit with margin (15.1 nV/rtHz worst, at ss_hot).

5. Bias block current
=====================

The plan gave the bias block 20 uA. The beta multiplier, the VBN diode, the two cascode replicas at a quarter of IREF and the reference divider draw 38 uA at tt and 52 uA at ff_hot. The amplifier draws 392 to 430 uA at tt in all, inside the 1 mA limit.

The start-up detector (XMPU into XMSD) carries 0.3 to 0.7 uA at all times, 3 to 7 % of the loop current, in scratch runs of the bias block alone at the four corners. It does not flow into the loop. The injector XMSU, which the row startup_branch judges, carries under 1e-22 % of the loop current after the ramp.

6. Operating points that fell back to a transient
=================================================

In the first sign-off run the gm bench read a deviation of 100 % at ss_cold. At 30 of the 121 common modes the operating point failed gmin and source stepping, and ngspice's transient fallback cannot settle the 1 GH and 1 GF servo, so the output stood at a rail and gm read zero. Without help, the start-up bench's operating point also landed in the bias loop's zero-current state at three corners, which its tail-current figure caught (4e14 % from the operating point). Every simulation now runs with ``rshunt=1e12`` (1 TOhm from each node to ground, four decades above the highest node resistance), and every operating point converges by gmin stepping.

7. Transients that stalled
==========================

The start-up and swing benches stopped with 'timestep too small' at tt and ss_cold, on the supply ramp and on the rail-to-rail input steps. Every simulation now uses Gear integration with reltol 1e-4.

8. First rule checks of the drawn input stage
=============================================

The first DRC runs of ``signoff run signoff/rropamp_input.toml`` on the drawn input stage found three kinds of error, all in the script's own shapes rather than the kit's PCells.

- NW.e1: the NWell reached 0.60 um beyond the ntap ring, but under thick gate oxide the rule asks 0.62 um. The enclosure is now 0.70 um, and the thick-oxide ring was widened to cover it.
- Contacts of the vertical ring strips landed on the horizontal tap strips that cross them, where the two contact rows merged into one long contact shape. The vertical strips now leave out their contacts over each crossing strip.
- Where two rows take their gates from one shared gate track, their gate stubs could land less than 0.8 um apart, so the two vias broke the Via1 space (V1.b) and the two Metal1 pads the Metal1 space (M1.b). Stubs that close now share one via with a Metal1 bridge between them.

After these fixes DRC reports zero errors and LVS a match; the own check of LU.b and the wide-metal space (``make rules``) passes, with the farthest N+ point 14.1 um from a substrate tie against 20 um.

9. gm bench too slow on the extracted input stage
=================================================

The gm bench ran an operating point and then an AC analysis at each of the 121 common modes, so ngspice solved every operating point twice. On the schematic a corner took 66 s; with the input stage extracted (some 180 finger devices in place of 24) it took about 5 minutes, and the gm_flat_mismatch row's 30 samples would have made the whole CI run far longer than 30 minutes on 8 cores. The AC analysis finds its own operating point, so the deck now runs only the AC analysis in the loop and takes the fold-node headroom from two operating points after it. On the schematic at tt every printed figure is the same as before to ten digits (gm deviation 3.4720706704 %), and a corner takes 38 s on the schematic.

10. Model UGF 14 % low with one non-dominant pole
=================================================

The first model had one real non-dominant pole, placed from the open-loop phase at the UGF. In ``signoff sim signoff/rropamp.toml model --corner tt`` on the extracted input stage it gave a UGF of 14.0 MHz against the transistors' 16.3 MHz, an error of 13.8 % against the limit of 10 %. The transistors' ``|A| f`` rises from 14.4 MHz at 1 MHz to 18.3 MHz near 32 MHz before it falls, because the non-dominant poles form a lightly damped pair. No real pole can raise ``|A| f``, so the model's UGF stayed below the 1 MHz reading. The model now has a pole pair, with its natural frequency and Q fitted to the phase at the UGF and to the rise of ``|A| f`` from 1 MHz to the UGF. The error is now under 0.1 % at the four corners in the same bench. The pair still cannot give phase lead, so a Miller zero pulled down near 2 MHz is not followed (the planted fault on the nulling resistors).

11. Model THD 19 dB above the transistors
=========================================

The first model applied its output limits after the first stage, as a soft clip of the internal voltage. The fitted knee lowers the gain to half at 1.3 V from mid-supply, and because the clip sat outside the Miller integrator, it lowered the loop gain at 10 kHz as well. ``make thd`` at tt gave -78.6 dBc on the model against -97.3 dBc on the transistors. In a Miller amplifier the output stage sits inside the integrator, so its falling gain lowers only the DC gain and leaves the gain-bandwidth alone. The output limits now act on the first stage's load (r1 divided by the fitted relative gain), which gives the same DC gain against output level and saturates the output as the load conductance grows near a rail. The model then reads -102.1 dBc at tt, 4.8 dB below the transistors (``doc/thd.rst``).

12. gm sweeps that grew to gigabytes
====================================

With the input stage extracted, each ac plot of the gm sweep holds every node of the netlist, about 25 MB. ngspice keeps every plot of a run in memory, so one run of the gm curve deck grew to 3.8 GB, and eight such runs at once would not fit in the machine's 23 GB. The gm deck and the model bench now destroy each plot once its figure is read. The gm figures at tt are the same as before to the last printed digit (3.4271 %).

13. VDD shorted to VBP in the rewritten layout
==============================================

The first extraction of the rewritten layout script failed LVS with VDD and VBP shorted. The two PMOS pair rows had been typed with six ABBA groups (24 pair units) in place of four, so each row was 105 um long against a ring placed for 90.5 um. The tail units at the row ends lay across the ntap ring, whose contacts landed on their gate poly. The centroid check passed, because 24 units in ABBA order are as well centred as 16. With four groups the rows are 90.48 um long and LVS matches. A second slip was found while the short was traced. The P1/P2 gate channel holds two tracks each of VDD, VREF and VBP, and reading the channel by net kept only the lower one of each. Each unit now takes the track of its net nearest its own row.

14. Matched nets equal but heavy
================================

In the first clean build of the new floor plan every Metal2 track ran the whole width of the cell and every Metal3 bus its whole height. ``make caps`` gave ratios within 0.3 %, but 250.3 fF on INP, 102.8 fF on PFOLD1 and 116.7 fF on NFOLD1, with 37.7 fF between PFOLD1 and PFOLD2. The drain and input tracks now end past their last unit as mirror images, and each bus spans only its own tracks and the rails beside INP and INN. The totals are 205.25/205.65, 51.56/51.73 and 76.30/76.35 fF.

15. Start-up fault no longer caught on the repaired extraction
==============================================================

With the repaired input stage extracted, the start-up bench with the planted start-up fault stopped at 0.76 ms at ff_hot with 'timestep too small' at the follower's input, so startup_loop had no value and the fault was not caught. The deck finished with every capacitance scaled by 0.99 but not by 1.01, so the run sat at the edge of convergence and a change of the drawing would only have hidden it. The transient's largest step is now 0.5 us in place of 1 us. The faulted run then finishes at every corner and fails startup_loop (99.98 % at ss_cold), and the clean run meets every start-up row (``signoff sim signoff/rropamp.toml startup`` at the four corners, 2 minutes).

16. Pole pair fitted behind the output resistance
=================================================

With the fitted output resistance (about 360 Ohm) driving the 10 pF load inside the model, the pair fit needed phase lead, and came out with a negative Q. Below half the UGF the transistors lag less than that RC alone, because the nulling zero cancels the output pole. The model now drives the fitted load with exactly the fitted response, and the pair gained a zero. In fits of the tt response over windows from 1/4 to 1/2 of the UGF and spans of 4 to 16, the predicted UGF stayed within 0.6 %, where a pair alone read 8 to 21 % high and a pole with a zero 3 to 9 % low.

17. Model follower short of the rails by the resistive drop
===========================================================

165 uA of load current through 360 Ohm put the model follower about 59 mV from a rail. An inductive shunt at 10 kHz left a 16 us tail, and the model still stopped 25 and 34 mV from the rails. The drive of note 16 removed the drop into the fitted load.

18. Output gap fitted alone came out negative
=============================================

At ss_hot (-0.4 mV) and ff_hot (-25 mV) the knee fitted to the gain against output level took the gain away 30 mV from a rail, where the transistor follower still reaches 11 mV. Gap and knee are now fitted together, with the follower's gap at the rail held exactly.

19. Model not loaded by the bench's ngspice
===========================================

signoff sets SPICE_USERINIT_DIR, so the model bench's own ``.spiceinit`` was not read and ngspice stopped with 'Unknown model type rropamp'. The bench now points SPICE_USERINIT_DIR at its own folder.

20. Class-AB pair conducting when off
=====================================

The first cut of the mode held VBP, VBPC, VBN, VBNC, GATEP and GATEN at their off rails and nothing more. A scratch transient at tt with EN at 0.3 V then drew 4.57 uA from VDD, all of it through the GATEP switch into the floating class-AB pair (2.8 uA in XMFP, 1.7 uA in XMFN). With their stacks unfed, BIASP floated 0.83 V below VDD and BIASN 0.71 V above VSS, which left both floating devices on between the held output gates. XSAP now pulls BIASP to VDD and XSAN pulls BIASN to VSS when off, and the same run drew 1.4 nA.

21. Operating point lost at ff_hot with a keeper on PD
======================================================

The first receiver gated its weak pull-down with PD, so that EN drew nothing while on. With it the follower's operating point failed at ff_hot in scratch runs (gmin and source stepping, then the transient operating point with the receiver's X node near -1.3 V), while the receiver alone, and the amplifier with PD and PDN from ideal sources, converged. The pull-down is now a static 0.5/200 um NMOS with its gate at VDD, which draws at most 0.83 uA at EN = VDD (row en_current). In the handover bench the same failure came back with the inverters at L = 1 um and went away at the minimum length. Which element tips the solver was not isolated, so these operating points sit near the edge of convergence at ff_hot, and every power-down bench prints the bias loop current that shows where it started.

22. Enable bench started with both amplifiers off
=================================================

The first enable bench took its operating point with EN at 0 V. At ff_hot both followers off gave NaN at every node, and the run had no value. The bench now takes its operating point on, turns EN off at 2 us and steps it back at 45 us, so the amplifiers have been off for 43 us, about as long as the off-current benches wait before they average (45 us). The enable time is 0.35 to 0.48 us at the four corners (``signoff sim signoff/rropamp.toml enable_time`` of 2026-12-25 08:49 UTC, input stage extracted).


23. Start-up ramp stalled at PD
===============================

With EN held at 1.08 V through the supply ramp, the start-up bench stopped at tt, -40 C with 'timestep too small' at 0.41 ms (VDD at 1.36 V) with the trouble reported at PD (``signoff sim signoff/rropamp.toml startup`` of 2026-12-25 08:53 UTC, input stage extracted). The same deck with the input stage's schematic finished. A copy of the failing run finished with the transient's largest step halved to 0.25 us, and also with the estimated loads of PD and PDN raised from 20 fF to 200 fF. The bench now takes 0.25 us steps, because the failure is the solver's and not the circuit's, and every start-up row is met at the four corners (``signoff sim signoff/rropamp.toml startup`` of 2026-12-25 09:45 UTC, 56 s at four cores).

24. Start-up fault no longer caught
===================================

With the mode in place, the planted start-up fault (the injector's gate on VSS) passed every start-up row at the four corners, so the bias loop started on the supply ramp without the injector. Off, NG also floated at 0.1 to 0.4 V on leakage (scratch off-state runs at the four corners), so on enable XMN2 restarted the loop without the injector too, and the enable bench with the fault read 0.53 to 0.77 us. XSNG now holds NG at VSS while off, so every enable starts from zero through the injector, as at power-up. With the fault the followers then never turn on, and the enable and handover benches read their whole windows (40 and 30 us) in place of failing to measure. What starts the loop on the ramp was not isolated, so the fault stays unmet on startup_loop in ``signoff/pending`` and is caught on enable_time by a second entry.

25. Start-up fault caught after the real power-up order
=======================================================

The start-up bench now also powers up with EN at 0 V through the 1 ms ramp and raises EN at 1.1 ms, and its rows take the worse of the two orders. With the planted fault, the loop of that case stays off at tt, ss_cold and ss_hot (startup_loop 99.9997 %, 99.99994 % and 99.99994 %; at ss_cold the voltage across XR1 is 40 nV against 67.9 mV on), so the entry on startup_loop is caught and has left ``signoff/pending``. At ff_hot, -40 C, the loop of that case starts by itself within 200 us of EN (2.7e-5 %). Figures from ``signoff sim`` of the start-up bench on a patched copy, 2026-12-25 19:16 to 19:27 UTC, bias schematic, input stage extracted. On the ramp with EN on, scratch runs at ss_cold (19:16 to 19:33 UTC) show that the loop is not started by a single charge kick at PD's release. PD releases at a supply of 0.575 V with NG at 3.2 mV. NG then rises with the supply, to 0.07 V at 1.2 V by a path that was not isolated, and from about 1.4 V the current that charges VBP and ND through the diode XMP1 (about 0.6 nA) is copied by XMP2 into NG, which stands at 0.37 V at the end of the ramp. The loop then starts by its own gain, 134 us after the ramp. On a 10 ms ramp it starts during the ramp, at 2.5 V.

26. gm bench doubled by its loop reading
========================================

Once the bias loop was read as the voltage across XR1 in place of XMP1's current, the gm sweep needed a DC node voltage at each common mode, which an ac plot does not hold. An operating point before each ac raised the gm bench at tt from 2 min 42 s to 4 min 51 s (2026-12-25 19:58 UTC), and the 30 mismatch samples of gm_flat_mismatch would repeat that. The bench now sets ``option keepopinfo``, so each ac writes its own operating point as a plot, and reads V(NR) there. It takes 2 min 13 s (20:06 UTC) with the gm curve unchanged to every printed digit.

27. Schmitt receiver without a strong hold on PDN
=================================================

The first Schmitt receiver pulled PDN up only through long PMOS devices, to keep its current small on a slow EN. The operating point of the start-up bench at tt, -40 C then failed in gmin stepping, source stepping and the transient fallback (``signoff sim signoff/rropamp.toml startup --corner tt`` of 2026-12-25 19:19 UTC). In scratch runs the earlier receiver with only its PDN PMOS lengthened failed the same way (2/1.6 um failed, 2/0.8 um passed), so the cause is the strength of PDN's pull-up while the solver steps. XMH, a 2/0.4 um PMOS on PD, now holds PDN at VDD between edges. PDN comes from X in one stage and PD in two, so PDN is up before PD falls on enable and PD is up before PDN falls on disable, and XMH never fights an edge. The start-up bench was met again at 19:52 and 20:20 UTC.

28. Schmitt feedback that acted too late
========================================

With the feedback current fed into X, PD crossed mid-supply before the receiver flipped on disable, and a 40 mV ripple at 1 MHz on a slow EN made PD switch four times at ss_cold (scratch run of 2026-12-25 20:06 UTC). The input stack is now three devices high and the feedback device XMF feeds the node under its top device, so it takes hold once PD has risen by one NMOS threshold, well before PD reaches mid-supply. The same ripple then gave exactly two PD edges at tt, ss_cold, ss_hot, ff_hot and the crossings ss, 3.6 V, -40 C and ff, 3.0 V, 95 C (scratch runs of 20:17 UTC). An interim version in which PDN fell about 0.2 us before PD rose left the bias node ND at VDD while off and raised the off current by 1.8 nA at ss_cold (19:14 UTC). The present edge order removed it.

29. Operating points of the benches with a follower off
=======================================================

The receiver's bistability puts a step in the solver's stepping path. With the Schmitt receiver, the handover and shared-stability benches take their operating points through ngspice's transient fallback at all four corners (handover did so before as well; the shared-stability bench converged directly at tt and ff_hot with the earlier receiver). This was not changed. Each of those benches prints the voltage across XR1 of every follower that should run, which shows whether the bias it judges is on.

30. Current limit that broke the gm sweep's operating points
============================================================

The first current limit fed the clamp with a loop gain of four, and its clamp diode nodes were held only by leakage (later by rhigh keepers). The gm sweep at tt then read a dead amplifier at scattered common modes (``signoff sim signoff/rropamp.toml gm --corner tt`` of 2026-12-25 21:36 UTC, deviation 99.99 %), and scratch copies of the gm, open-loop and supply benches failed gmin and source stepping at single points (20:49 to 23:15 UTC). With a loop gain of two and each clamp diode loaded by a long MOS keeper (XKP, XKN), every point of those benches converged at the four corners.

31. Threshold devices that slowed enable
========================================

Drawn at the bias lines' 2 um unit length, the threshold devices XMTP and XMTN hung their gate charge on VBP and VBN, and every enable and handover stretched by 6 to 9 % (``signoff sim signoff/rropamp.toml handover`` at the four corners, 2026-12-25 20:27 to 20:39 UTC). At 1 um the handover moved by about 1 % from the design without a limit.

32. Cascode gates on OUT
========================

A sense device in saturation reads the output device's current while that device is in triode near its rail, where it passes only the load current, so the first limit read several milliamps there and cut the swing. Cascodes with their gates on OUT turn the sense off within about a volt of the rail. Tied straight to OUT, or through 10 kOhm, those gates stopped the open-loop fixture's transient on 'timestep too small' in its first nanosecond (scratch supply bench at tt, cm_side +1, 2026-12-25 20:49 to 20:57 UTC). The gates now see OUT through XRC, 156 kOhm of rhigh, with which the fixture runs at every corner and common mode.

33. Servo operating points lost with the current limit
======================================================

In the first full sign-off run with the limit (2026-12-26 00:02 UTC, and the project's CI on the same tree), one mismatch sample of gm_flat_mismatch read 99.99992 % and the model's open-loop deck stopped at ff_hot. In the gm sample, gmin and source stepping failed at a common mode of 1.125 V and ngspice's transient fallback ended with OUT at 3.29 V and INN at 0.74 V, which is no operating point: the servo's 1 GF holds INN where the fallback's ramp leaves it. With the sink limit alone or without the clamp devices, gmin stepping converged there; with the source limit it did not, because as OUT nears VDD its cascode turns the sense off and releases the clamp, a path that draws the stepping towards the rail. At ff_hot every operating point of the model's open-loop deck needed gmin stepping, and its quiescent-current transient then stopped at 0.5 ns with 'timestep too small' at OUT (scratch runs of 2026-12-26 01:10 to 01:30 UTC). The open-loop fixture, the rejection bench and the model's decks now set a nodeset at the output that the servo holds, which ngspice releases before its final iterations. The gm sweep of that sample then converged at all 133 points without the fallback, and the model's transient ran at ff_hot, but in the next sign-off run (2026-12-26 01:46 UTC) one point of the gm sweep at tt (1.025 V) fell back the same way and gm_flat read 99.99991 %. Dynamic gmin stepping by halves in place of tenths converged there and in the failing sample (scratch runs of 02:25 UTC), and those decks now set it. With both, ``signoff sim`` of the gm bench (02:26 to 02:42 UTC) converged directly at tt, ss_cold, ss_hot and 14 mismatch samples, and fell back once at ff_hot, again to an output at the rail (99.99993 %). Which point of the sweep meets such a failure moves with any change of the circuit or the solver settings: in the tt case, removing the keepers, halving the clamp, shorting the cascode resistor or removing the source limit each let the point converge. The gm benches therefore check every operating point against the output that the servo holds and take a point whose output lies more than 50 mV away again, with gmin divided by 5 and then by 1.5 at each step in place of 2; the bench prints how many points it retried. On the ff_hot run the retried point converged and the sweep read 3.82 % (scratch run of 02:47 UTC).


34. Start-up fault run stalled at ff_hot
========================================

In the same CI run, the copy with the planted start-up fault stopped at ff_hot, -40 C with 'timestep too small' at a follower's input at 0.757 ms (VDD 2.5 V), so startup_loop gave no value there and the fault entry could not be judged, although the design's own runs were met. The design's waveforms on that ramp, run with a finer step, are smooth, with no ringing of the current limit (scratch run of 2026-12-26 01:20 UTC). The stall is the solver's: the same faulted deck finished with the largest step at 0.2, 0.15 or 0.1 us and with the trapezoidal method, and the design's deck failed with 1 us. The bench now takes 0.2 us steps. ``signoff sim signoff/rropamp.toml startup`` (2026-12-26 01:43 UTC) met every start-up row at the four corners with the same figures as before, and on a patched copy the same command read startup_loop at 99.99994 % to 100 % at all four corners, ff_hot included, where the loop of the EN-after-ramp case now stays off.

35. Model fault run on the unpatched model
==========================================

In the sign-off run of 2026-12-26 02:46 UTC the planted fault that drops the output's load term from ``model/rropamp.va`` was not caught: model_load read the design's figures (2.71 % at tt). The fault's copy took the compiled model from the copied build folder, and nothing compiled the patched source. The fault entry now has ``build = "make model"``. ``signoff sim signoff/rropamp.toml model_load --corner tt`` on a patched copy with the model compiled read 16.40 % (overshoot 29.9 % against the transistors' 14.2 %), against at most 10 % (03:29 UTC).

36. Sign-off run too long for CI
================================

The same run took 45.5 minutes on six jobs, 26 minutes of rows and 19.5 of planted faults, with other simulations sharing the machine. A fault reruns its row's bench at every corner, and the model and model_load benches were the longest there, at 3.5 to 4.2 minutes a corner. Two pieces of work that no row reads were taken out of them. The model_load bench no longer runs the EN, off-state and current-limit decks and fits, which its figures never reach (model_load read 2.71022 % at tt before and after, ``signoff sim`` of 03:21 UTC). The model bench no longer runs the handover deck, 84 s a corner on the transistors at ss_cold; the comparison of the model's handover with the transistors' moved to the model_handover bench, which no row runs.

37. EN receiver far over its area budget
========================================

The plan gave the EN receiver 300 um2, a figure set before the Schmitt receiver. The Schmitt receiver draws a few microamps on a slow EN only because every device that conducts from VDD on an edge is long: the pull-down is 200 um long, the load 100 um, the feedback device 40 um and four more 10 to 20 um, all 0.5 um wide, which is 205 um2 of gate alone. Each long device is one gate (note 47), so the pull-down alone sets a row 207 um long, and the cell measures 7,254 um2 in three rows, 24 times the budget. The receiver's rows (en_hysteresis, en_crowbar, en_current) rest on those lengths, so the area was left as drawn; en_hysteresis reads 136.2 mV at worst (ss_cold) on the receiver's own configuration with it extracted (``signoff run signoff/rropamp_enable.toml`` of 2026-12-26 09:41 UTC), against 116.9 mV for the schematic with its wire loads before.

38. Short lone gates and their contact
======================================

The MOS unit of the shared primitives put the gate contact 0.30 um in from the end of the gate bar, which on a single gate shorter than 0.45 um leaves 0.02 um of poly round the contact against the 0.07 um of Cnt.d. The kit's DRC found it on the EN receiver's hold device (0.4 um) and on the short switches and cascodes of the class-AB control and the output stage. The unit now widens the bar to enclose the contact of any such gate. Short dummies met a second rule: the two strips of a 0.4 um dummy land 0.78 um apart on the one rail track, and their via pairs break V1.b. End dummies are therefore at least 0.5 um long (1 um in the class-AB control, 2 um in the EN receiver, where the stubs of two rows facing one gate channel must not land on one via).

39. Class-AB pairs kept in single fingers
=========================================

Halves of XMFP and XMFN on both sides of their stack devices XMDP2 and XMDN2 would have put each translinear pair on one centre, but the narrower fingers raised the amplifier's supply current by 5.2 uA at tt and 6.05 uA at ss_cold (4.0 uA from XMFN alone), and the schematic with the halves (ng=2) reproduced it. The quiescent current is set by the width of each device relative to its pair, and a finger half as wide moves it through the narrow-width effect. Each class-AB device keeps the single finger of its schematic, and each pair stands side by side on one centre line, which the build checks from the placed units. A gradient across one pair 3.3 um wide is far below its random mismatch.

40. Servo operating points lost with two blocks drawn
=====================================================

With the summing stage and the class-AB control drawn and the output stage still schematic, the operating point of the servo-held benches failed at mid-supply common mode: the gm sweep read 99.99 % at tt and ss_cold with 56 and 46 points retried, the open-loop bench left its output at a rail at tt and ff_hot, and the supply bench read a railed amplifier without saying so (``signoff sim`` of the gm, open-loop and supply benches, 2026-12-26 before 08:00 UTC). Magic extracts one device per finger, and the schematic alone failed in the same way with only XMPS1 and XMPS2 split into their six fingers; with the fingers of the extracted netlist merged again, the operating points converged at tt, ss_cold and ff_hot (open loop at tt and mid-supply 100.74 dB, 16.08 MHz). Nodesets on the fold, gate and mirror nodes, gminfactor 1.5, 4 or 10, more gmin steps, itl1, reltol, pivtol and abstol did not help. As in note 33, which point fails moves with any change of the circuit: with the output stage and the EN receiver drawn as well, the open-loop bench converged at every corner and common mode, and the gm sweep at the four corners and in the first mismatch samples converged at every point with no point retried (``signoff sim`` of 08:02 to 08:11 UTC). The cause was not removed. The servo's 1 GH and 1 GF leave ngspice's transient fallback no way to settle, so each servo-held operating point depends on gmin stepping converging, and the gm benches' check of the output against the servo's level is what keeps a failed point from passing.

41. Bias mirror units of one width
==================================

At tt, near 8 uA, the kit's sg13_hv PMOS carries 2.4 % more current per um at a width of 3 um than at 12 um, and 0.8 % more at 6 um. The other blocks copy VBP into 12 um fingers, so drawing the bias mirror in 3 um units to interdigitate it with the quarter-unit XMP4 would have moved every bias current. XMP1, XMP2 and XMP3 are drawn as two 6 um units each, interleaved about XMP4, which keeps its 3 um.

42. XR1 on its drawn segments
=============================

Each rppd segment adds its contact resistance at both ends, so eight segments of the schematic's total length would have raised XR1 by about 2.9 % and lowered the bias current by 3 to 5 %, which LVS does not see. XR1 is drawn as eight segments of 7.875 um between two dummy segments, and the schematic lists the same eight segments: 8,445 Ohm at tt against 8,447 Ohm for the single 64.9 um segment before. The loop current at tt, V(NR) over XR1's resistance in the open-loop bench, went from 9.962 uA (84.147 mV, bias schematic) to 9.990 uA (84.369 mV, bias extracted), 0.28 % up.

43. Enable time with the bias drawn
===================================

With the bias extracted, enable_time at ss_hot rose from 1.081 us to 1.274 us, because SU and PD carry the drawn block's wiring capacitance and SU must reach XMPU's drain at the far end of its 100 um gate. With the SU and PD buses moved over the small NMOS rows it reads 1.209 us, and without the block's wiring capacitance 1.037 us, against at most 10 us (``signoff sim`` of the enable bench at the four corners before and after the buses moved, 2026-12-26 before 08:20 UTC, bias and EN receiver extracted).

44. Output strips and the current limit's current
=================================================

A 0.26 um Metal1 strip carries 0.36 mA at the kit's current-density rule, while a strip of the output pair carries its share of the 5 mA that output_short allows. XMNO in its schematic's two fingers would have put the whole sunk current through one drain strip, so it is drawn in eight fingers (the schematic now says ng=8, with its width unchanged), and every strip of XMPO and XMNO is doubled on Metal2 with a via column into Metal3 plates: 2.2 mA per XMPO strip against 0.83 mA (2.6 times) and 1.78 mA per XMNO strip against 1.25 mA (1.4 times). OUT runs on a 5 um Metal4 band and 8.5 um and 5 um Metal3 plates, 2 times its 5 mA; VDD on a 10.87 um Metal3 plate, 2.2 times the 10 mA of contention; VSS on a 5.5 um plate, 1.1 times 10 mA and 2.2 times 5 mA. The rule is that of the kit's process specification, section 2.15: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 mA a via, for 11 years at 105 C.

45. Fault run of the output stage without its layout
====================================================

The first faults-only run of the output stage's planted sense fault, in a copy without ``build/gds``, reported that output_short failed without the fault too, because the run without the fault had no layout to extract. The fault entry builds the layout (``build = "make layout"``), and so does every fault of a drawn block.


46. Two layout builds at once
=============================

``make plot`` in the working tree and ``make layout`` in a clone for a sign-off run, started within seconds of each other, stopped one build with 'No such file or directory: /tmp/rfnmos_code_pre.py' (2026-12-26 08:28 UTC). The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and removes them after the import, so two builds at once remove each other's files. A sign-off run builds the layout in the copy of every planted fault of a drawn block, and the configurations run side by side, so this would fail faults at random. Each layout build now gives the library a temporary folder of its own.

47. Series segments of the EN receiver's long devices
=====================================================

The EN receiver was first drawn with its 200 um pull-down and 100 um load as 50 um segments in series, one to a row (3,764 um2), and the schematic listed the same segments. In the input stage's configuration, where the EN receiver is simulated from that schematic, the gm bench at ff_hot met failed operating points at three common modes (five in a scratch run of the same tree). Each ended in 'Transient op failed, timestep too small' and an ac analysis in trouble at the node between the first two segments, and these ngspice errors voided the run: "1 of 4 runs gave no value: at ff_hot" (``.ci/run`` on a clean clone of 345b279, 2026-12-26 09:15 UTC). With the single devices of the schematic before, the failed points of the scratch run ended in the transient fallback's rail state, which the bench takes again, and the run printed no error (scratch ``signoff sim`` of input_gm at ff_hot, 09:35 to 09:40 UTC, 3.74 % either way). Each long device is now drawn as one gate, and the schematic is that of before, less its wire loads. The failed operating points themselves are the servo's (note 40).


48. Sign-off run too long with six blocks drawn
===============================================

With every block extracted, the amplifier's rows took 1,767 s (``make signoff`` on a clone of ef31331, 2026-12-26 08:27 UTC), against 1,064 s with the input stage alone extracted. The bias adds 1,420 wiring capacitors and its 104 divider units, and every extracted block adds nodes, so each operating point of the gm sweep, which needs about 500 Newton iterations of gmin stepping from a cold start, took about 1.6 s: the gm bench's 34 runs (four corners and 30 mismatch samples, 133 common modes each) spent 6,868 CPU-seconds, the start-up bench 1,706, the model bench 1,113 and the model_load bench 982. Three pieces of work that no row reads were taken out. The model_load bench fitted the model bench's card again before judging it into 30 pF, so the model bench now judges its own card into 30 pF and model_load reads that figure. The gm bench no longer solves the two fold-node operating points, which no row reads and the open-loop bench prints. The model bench compares the follower's EN switch levels on a slow ramp only in the model_handover bench, which no row runs. Five ways to shorten the operating points themselves were tried on twelve points of the gm sweep at tt (scratch runs between 08:55 and 09:15 UTC) and none helped: skipping the first plain Newton attempt saved 8 %, KLU and a reltol of 1e-3 nothing, gminfactor 10 cost 36 % more, and nodesets on eighteen inner nodes left the iteration count unchanged. With these, ``.ci/run`` on a clean clone of b95cbe0 passed in 2,936 s (48 min 56 s) on 8 cores: the amplifier's rows took 1,530 s and its six planted faults 1,296 s, of which the two model faults, each rerunning the whole model bench at four corners, were the last to end. A second ``.ci/run`` on a clean clone of e9f15f1, whose changes from b95cbe0 are in documents and one table generator, printed the same figures and fault texts and passed in 3,025 s (50 min 25 s): rows 1,644 s, faults 1,264 s. The 50 minutes that CI may take are therefore not met with margin; a run varies by about two minutes, and the two model faults set its end.
