The model bench fits every parameter from simulations of the transistors at the same corner, on plain decks in ``model/`` that run unchanged on the transistors and on the model. Each deck loads the amplifier with 10 kOhm to VDD/2 and 10 pF. The parameters and the figure that each is fitted from are listed below.

===================  ======  ===============================================================================================
Parameter            Unit    Fitted from
===================  ======  ===============================================================================================
gbw00 to gbw20       Hz      ``|A| f`` at 1 MHz, open loop with the output held at mid-supply, at 21 common modes from 0 V to VDD, divided by the gain of the fitted pair and zero at 1 MHz
gain_db              dB      open-loop gain at 1 Hz, common mode and output at mid-supply
fp2, qp2, fz         Hz, -   open-loop response at mid-supply from 1/16 to 1/2 of the transistors' UGF, fitted by least squares to (1 + s/wz)/(1 + s/(qp2 w2) + s²/w2²) once the dominant pole is taken out
slew_rise            V/s     10 % to 90 % slew of the follower step from 0.5 V to 2.8 V
slew_fall            V/s     10 % to 90 % slew of the follower step from 2.8 V to 0.5 V
gap_low, gap_high    V       follower output with its input driven to each rail through 1 kOhm, which the model's follower is set to reach exactly
knee_low, knee_high  -       open-loop gain at 1 Hz with the output held 0.05 V to 0.9 V from each rail, met as closely as the follower's gap allows
rout                 Ohm     median open-loop output impedance, load taken out, over the band of the pair fit
idd                  A       supply current averaged over a 10 us transient, output at mid-supply
load_r, load_c       Ohm, F  the load of the decks, fixed
vdd_overlap          V       1.725 V, the lowest supply at which the pairs overlap at tt (``make overlap``), fixed
idd_off              A       supply current of one follower of the enable deck over the last 10 us of 43 us with EN at 0 V, less the leakage through g_off with the output at mid-supply
en_delay             s       met by model runs of the enable deck, by secant, until the model's half time is within 0.5 % of the transistors'
off_delay            s       10 ns, fixed
en_rise, en_fall     V       EN levels at which the receiver's PD crosses VDD/2 on EN ramped from 0 V to 1.2 V and back over 1 ms, the receiver alone (``model/receiver.sp``)
en_width             V       0.2 mV, fixed
g_off                S       0.1 nS from the output to each rail while off, fixed
limit_source         A       met by model runs of the short deck until the current sourced into OUT held at VSS, input at 0.7 VDD, is within 0.5 % of the transistors' (``model/short.sp``)
limit_sink           A       likewise for the current sunk from OUT held at VDD, input at 0.3 VDD
===================  ======  ===============================================================================================

No fitted point lies at or above half of the transistors' UGF, and the UGF itself is never fitted. The model drives the fitted load with exactly the fitted response, so another load changes its response as a source of resistance rout would. The card is valid for the fitted load only, because no other load was simulated. Below vdd_overlap the model has no gain, so a card fitted at any corner serves supplies from 3.0 V to 3.6 V.

EN enters through a latch L between 0 and 1, which follows (1 + tanh((V(EN) - level)/en_width))/2 within 1 ns, with level = en_rise - (en_rise - en_fall) L. The switch level therefore moves from en_rise to en_fall once L has turned on, as the receiver's feedback moves it, and EN passing slowly between the two levels switches the model once each way. An enable state A between 0 (off) and 1 (on) lags L with a time constant of en_delay/ln 2 while it rises and off_delay/ln 2 while it falls. The drive is half on when A passes 0.5, so en_delay after EN rises. The gm, the output drive and the supply current idd are scaled by a steep function of A, (1 + tanh((A - 0.5)/0.02))/2, and idd_off takes the place of idd as the drive turns off. While off, the first stage is held at mid-supply, so the loop restarts from the output level that the load sets, and the output only leaks through g_off. The model draws no current from EN, although the transistors' EN receiver has a weak pull-down.

The output current is limited in each direction to i/(1 + |i/limit|^4)^(1/4), with limit_source for a sourced current and limit_sink for a sunk one. Below a tenth of the limit, which covers the 10 kOhm load and the slew current into 10 pF, the current is within 0.003 % of what the unlimited output gives. The short deck holds the output of one follower at VSS and of another at VDD, each with its own supply, and prints both currents and both supply currents.

The enable deck (``model/enable.sp``) runs the two followers of the enable time bench, at 0.3 VDD and 0.7 VDD, with EN falling to 0 V at 2 us and stepping back to 1.08 V at 45 us. It stops the bench unless both followers sit within 10 mV of their inputs before EN falls and at the end, both outputs sit within 10 mV of mid-supply while off, and the supply current at the end is within 2 % of the current before EN fell. The enable time is the time from the step until the slower output stays within 1 mV of its final value. The half time is the time from the step until the slower output has come half way from its level off to its final value, which holds the delay and the slew but hardly any small-signal settling. The delay is fitted to the half time, so a model whose loop settles too slowly still fits and shows it in its enable time. The handover deck (``model/handover.sp``) repeats the handover bench, two followers on one node handing over in both directions, and its time is that of the slower edge. It stops the bench unless each follower holds the node within 10 mV in its turn, and unless the supply current with A on before the first edge is within 2 % of the current after A has restarted, because the operating point with one amplifier off does not converge on the transistors and the transient one can leave a bias loop off.

off_delay, en_width and g_off are set, not fitted. en_width is small against the hysteresis, so the model switches within 1 mV of each fitted level (``tests/test_extract.py``), off_delay sets how fast a follower that hands over lets go of the node, and g_off gives 0.16 nA with the output 0.1 V from a rail at 3.3 V.

The figures that judge the model are listed below. Each is read by the same code from the same deck on the transistors and on the model.

===================  ===================  ===============  ========================================================
Figure               Row                  Limit            Compared
===================  ===================  ===============  ========================================================
ugf_error_pct        model_ugf_agreement  at most 10 %     first 0 dB crossing of the open loop, common mode at mid-supply, unsigned
ugf_sides_error_pct  model_ugf_sides      at most 10 %     the same at common modes of 0.1 V and VDD - 0.1 V, the worse side
thd_dbc              thd_model            at most -60 dBc  THD+N of the model follower, 2.6 Vpp at 10 kHz, all energy but the fundamental over ten settled periods
load_error_pct       model_load           at most 10 %     the card into 30 pF: the worse of the open-loop UGF error and the largest difference of the responses to one 20 mV step, in % of the step
===================  ===================  ===============  ========================================================

The transistors' follower THD+N is left to the THD bench (``make thd``), which the model bench does not repeat.

Once the card is fitted and judged, the model bench runs ``model/load.sp`` on both netlists with the load raised to 30 pF and compares them (``model/load.py``). No parameter is fitted into 30 pF. The step difference is taken after each response is referred to its own level before the step, so an offset does not count, while a ringing period that differs does, because half a period moves the waveform by up to twice its overshoot. The bench also prints the overshoot and the settling time to 0.2 mV of both netlists, each figure under the prefix load\_.

The power-down figures of the model and the transistors are printed at every corner from the same decks, and no row reads them. They are listed below.

=========================  =========  ==============================================================================
Figure                     Fitted     Compared
=========================  =========  ==============================================================================
enable_half_error_pct      yes        half time of the slower follower of the enable deck, unsigned
enable_time_error_pct      in part    enable time to 1 mV of the slower follower of the enable deck, unsigned
off_current_error_pct      yes        supply current of one amplifier off, EN at 0 V, unsigned
handover_time_error_pct    no         handover time to 1 mV of the slower edge of the handover deck, unsigned; model_handover bench only
=========================  =========  ==============================================================================

The half time and the supply current off are fitted on the deck that compares them, so their agreement checks the fit and predicts nothing. The enable time adds to the half time the settling of the fitted loop, which is not fitted to it. The handover time is not fitted, and only the model_handover bench (``model/extract.py --handover``), which no row runs, prints it. It tests the enable state, the off delay and the high-impedance output of two models together against two transistor amplifiers. Note that the pd_current row judges the transistors with EN at 0.3 V, while idd_off is taken at 0 V.

The swing gaps, the slew rates and the supply currents at each rail are printed for both netlists as well. The gaps and the slew rates are fitted from the same decks on which they are compared, so their agreement checks the fit and predicts nothing.

.. include:: model_fit.rst
