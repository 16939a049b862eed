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
===================  ======  ===============================================================================================

No fitted point lies at or above half of the transistors' UGF, and the UGF itself is never fitted. The model drives the fitted load with exactly the fitted response, so another load changes its response as a source of resistance rout would. The card is valid for the fitted load only, because no other load was simulated. Below vdd_overlap the model has no gain, so a card fitted at any corner serves supplies from 3.0 V to 3.6 V.

The figures that judge the model are listed below. Each is read by the same code from the same deck on the transistors and on the model.

===================  ===================  ===============  ========================================================
Figure               Row                  Limit            Compared
===================  ===================  ===============  ========================================================
ugf_error_pct        model_ugf_agreement  at most 10 %     first 0 dB crossing of the open loop, common mode at mid-supply, unsigned
ugf_sides_error_pct  model_ugf_sides      at most 10 %     the same at common modes of 0.1 V and VDD - 0.1 V, the worse side
thd_dbc              thd_model            at most -60 dBc  THD+N of the model follower, 2.6 Vpp at 10 kHz, all energy but the fundamental over ten settled periods
thd_difference_db    none                 none             model THD+N less the transistors', at tt
===================  ===================  ===============  ========================================================

The swing gaps, the slew rates and the supply currents at each rail are printed for both netlists as well. The gaps and the slew rates are fitted from the same decks on which they are compared, so their agreement checks the fit and predicts nothing.

.. include:: model_fit.rst
