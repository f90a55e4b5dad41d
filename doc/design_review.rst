Design review
=============

Two design reviews of the plan came before the first cell was drawn. The first hunted ordinary
operation, limits and mode changes, and budgets, and gave the findings DR1 to DR10. The second
review read the plan and the specification and gave the cases S1 to S6. A third read the bench
plan and gave BR1 to BR5, and a fourth, on the step sensitivity of the large-signal figures,
gave BR6 to BR10. A fifth round, on the sub-harmonic figure and the step error of the VCE
ratio, gave BR11 to BR15, the small-signal bench gave BR16 to BR18, and BR19 corrects where the
step dependence lies. Each row below says what was found, what was done, and which test or run
covers it. Where that test or run does not exist yet, the row says so, and the part stays on
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - No load meets both the peak current at ICMAX and the ideal Class-E C1 at 45 GHz, because
       both scale as 1/R. The review put the npn13G2 Class-E frequency limit at 30 to 39 GHz by
       letting each switch of the stack carry 2 C1. RFOUT sees more than that: one switch
       reaches C1 at 15 to 21 GHz, and the stack, at about 4.2 fF per Q1 emitter, at 12 to
       14 GHz.
     - high
     - ``size`` prints the limit of the stack from the capacitance that RFOUT sees, with the
       limit of one switch beside it, sizes Q1 from the current and resonates the excess shunt
       capacitance with a finite DC-feed inductor, counting its Q = 15 loss.
     - ``equations.class_e_frequency_limit`` gives 14.75 GHz for one switch at 2.8 fF per
       emitter and 13.08 GHz for 4.2 fF at RFOUT per Q1 emitter with 0.752 of the current
       (``tests/test_equations.py``). With the committed switch figures at Nx = 10 the stack's
       limit is 13.07 GHz at tt, 12.00 GHz at slow_hot and 14.31 GHz at fast_cold, and one
       switch's 19.70, 18.18 and 21.40 GHz (``make size``, see ``doc/size.md``).
       ``tests/test_sizing.py::test_stack_frequency_limit_is_where_rfout_reaches_c1`` holds the
       typ limit to f0 C1 / C_RFOUT at the committed load, and
       ``test_size_returns_a_design_at_45_ghz_with_pout_margin`` runs ``size --rload auto`` on
       the committed figures and checks that the excess branch is taken. ``size`` prints the
       average and peak current per emitter against ICMAX (1.214 mA and 3.474 mA for the
       committed design).
   * - DR2
     - ``make block`` ran ``size``, which rewrote the design file, so planted faults and tuned
       values were lost.
     - high
     - The design file is source. ``make block`` installs and runs ``emit`` alone, and tuned
       values go in ``[override]`` with a reason each.
     - ``tests/test_emit.py::test_make_block_leaves_the_design_file_alone`` runs ``make block``
       in a copy and compares the file byte for byte. The fault entries with ``make emit`` are
       not planted yet.
   * - DR3
     - CB = CBE2 leaves the Q2 base swinging 0.91 of MID, or 0.16 with a forward-biased CBE2,
       so VCB2 reaches 1.04 BVCBO.
     - high
     - CB = CBE2 + 3 CBC2 from off-state values. The first cut uses 72.5 fF per Nx = 10 device
       from one typ run at VBE = -0.4 V.
     - ``tests/test_equations.py::test_cb_for_half_swing_against_charge_balance`` at
       CBC/CBE of 0.25 and 1.5. ``size`` takes CB from the off-state switch figures and prints
       the B2 swing over MID (0.500 for the committed design) and the peak VCB of each device
       (0.81 of BVCBO). An ac run of the committed hbt_stack in the off state gives V(B2)/V(OUT)
       = 0.251 and V(MID)/V(OUT) = 0.506 at typ
       (``tests/test_sizing.py::test_off_state_split_against_a_second_simulation``).
       ``balance.b2_swing_ratio`` is not written yet.
   * - DR4
     - Constant-IC gain drift from 25 C to 75 C exceeds 1.0 dB at the usual quiescent
       densities.
     - high
     - A unit-cell drift study comes before the bias. No density reaches 0.8 dB, so ``size``
       takes the lowest density within 0.1 dB under the 1.0 dB limit, counts its DC power and
       fails with one line where no density fits.
     - ``shale-stack switch --drift``, committed as ``design/drift_npn13g2.csv`` (see
       ``doc/switch.md``): at typ the pair drifts 1.39 dB at 0.1 mA per emitter and at least
       0.85 dB at 1.5 mA, and no density up to 3 mA reaches 0.8 dB. ``size`` takes 1 mA per
       emitter (0.886 dB), 40 mA and 60 mW at rest for the committed design
       (``tests/test_sizing.py::test_no_density_that_fits_is_one_clear_line`` covers the
       failure). The block's row is open (pending ``stack_pa:spec:gain_drift``).
   * - DR5
     - Pout at 50 ohm has no margin, 13.0 dBm needs R = 12.9 ohm at the stack.
     - high
     - ``size`` prints the chain from Pdc to the load and picks R for 1 dB of margin.
     - ``size`` prints the chain and picks R = 13.4 ohm for 14.51 dBm predicted (see
       ``doc/size.md``). ``tests/test_sizing.py::test_pout_chain_at_15_ohm_against_a_hand_calculation``
       redoes the chain by hand, and for one switch without losses the chain reduces to the
       ideal Class-E formula. ``size`` marks every predicted row that misses with FAIL and exits
       with status 1 (``test_every_missed_row_is_marked_and_the_run_ends_with_status_1``). The
       large-signal probe of the sized core (``studies/size_probe``, T/200) gives
       12.14 dBm at peak PAE and 12.84 dBm at the top of its sweep, so the margin is not shown
       yet. The block's row is open (pending ``stack_pa:spec:pout_sat``).
   * - DR6
     - Cap and HBT corners crossed (cap wcs with hbt bcs, and the reverse) move the VCE ratio
       to 0.82 to 0.85 or 1.17 to 1.21, and no locked corner runs that case.
     - medium-high
     - CMID from MID to GND, and the crossing corners run as soon as the large-signal bench
       works. S2 shows that CMID only dilutes the skew.
     - Not run by a project bench yet (pending ``shale-stack:study:crossings``). The block
       fails pae_peak at cap_bcs_hbt_wcs (HBTs wcs, passives bcs, 75 C). The second review
       study ran the off-state stack alone, see S2.
   * - DR7
     - A series-R inductor model at Q = 15 drops 19 % of VCC across a choke of 5 R.
     - medium
     - Inductance with a parallel Q w0 L and a stated series DC resistance.
     - ``size`` counts every inductor with a parallel Q w0 L. The bench model
       ``models/inductor_q15.lib`` holds L in parallel with a resistance set so that the whole
       model, with its DC resistance of 1.5 mohm per pH, has Q = 15 at 45 GHz.
       ``tests/test_inductor.py`` runs an ngspice ac analysis of it and finds Q and abs(Z)
       within 1 % of the hand formula, and the DC drop of 10 mA within 1 % of the hand figure.
   * - DR8
     - Fault builds re-ran characterisation and sizing, and the thermal time constant eats the
       transient budget.
     - medium
     - Fault builds run ``make emit``. Thermal nodes start from a short first pass.
     - ``.ci/run`` prints the time of each step. No fault and no transient bench exists yet.
   * - DR9
     - Own ``shale-stack:`` rows on the pending list give LOCK FAIL when the locked list lacks
       them.
     - medium
     - The locked list holds every own row, and the project only drops rows.
     - ``signoff run`` lock check in CI, passing on this commit.
   * - DR10
     - pytest imported the package installed from another checkout, so a patch planted in a
       copy never ran.
     - medium
     - ``pythonpath = ["."]`` and ``python -m pytest`` from the root. ``make block`` installs a
       copy for the console script, and the tests import the working tree.
     - ``tests/test_emit.py::test_package_comes_from_the_working_tree``, and the
       ``omega_swapped`` fault, a patch on the equation module that signoff plants in a copy
       and that ``tests/test_equations.py`` catches.

Second review
-------------

The second review's cases were checked with the shortest ngspice run that shows them, in
``studies/review2`` (``make -C studies/review2``, kit models at typ and 27 C, ideal bench
sources around kit devices).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Ballasts between one RF-driven base node and each device carry all the RF base current.
       A ballast big enough to ballast kills the gain at 45 GHz.
     - high
     - Held for the gain. Each device now has its own input cap (Q1) or CB (Q2) straight on its
       base, and the rppd ballast sits only in the dc feed from B1 or B2.
     - Study case 1: one Nx = 10 device at 3 mA, S21 9.53 dB with no ballast, -11.62 dB with
       700 ohm in series, 8.95 dB split. The base current was 3.9 uA, not 14 uA, so the first
       cut's 654 ohm ballast drops only about 2.5 mV and ballasts little. Its value is open
       until the bias is drawn.
   * - S2
     - C12 = CMID + C11 + CBE2/2 from charge balance at MID, so the upper half is all MIM and
       CMID cannot equalise the MIM and junction mix. It only dilutes the corner skew.
     - medium-high
     - Held. The first cut sizes C12 by that formula with CMID = C11/2. The crossed corners
       must be own corners of the large-signal rows once that bench runs.
     - Study case 2: VCE2/VCE1 of 0.862 and 1.147 in the crossed corners without CMID, 0.914
       and 1.093 with CMID = C11. The study also showed V(B2)/V(MID) moving from 0.50 to 0.42
       and 0.59, a skew of the CB divider that CMID does not touch. Not run by a project bench
       yet (pending ``shale-stack:study:crossings``, see DR6).
   * - S3
     - No port reaches the Q1 base, so the fixed-VBE bench cannot set VBE and VCB1 can only be
       read against MID, which reads low.
     - high
     - hbt_stack has a B1 port on the Q1 bias node, and every device base is labelled in the
       top cell (``b1_0`` to ``b1_3``, ``b2_0`` to ``b2_3``) so that benches probe the true
       base. The B1 port of stack_pa is not drawn yet.
     - LVS of hbt_stack passes with the base labels. The benches that read them are not
       written yet (pending ``stack_pa:spec:vcb_q1``, ``shale-stack:study:fixed_vbe``).
   * - S4
     - A coarse input-power list lets the gain row pass while the gain at the true peak of
       PAE is below 7 dB.
     - medium
     - The large-signal bench must refine to steps of 0.5 dB or less around the coarse PAE
       peak and fail when the peak lies at either end of the list.
     - Not built yet (pending ``stack_pa:spec:gain_at_peak_pae``).
   * - S5
     - Rated drive is a free parameter, so the mismatch row can run at a drive that flatters
       it.
     - medium
     - Rated drive is to be the input power of peak PAE at tt from ``large_signal``, kept in
       one file that ``balance`` and ``bandwidth`` include, and a run must fail when the two
       differ.
     - Not built yet (pending ``stack_pa:spec:vce_ratio_mc``, ``shale-stack:bench:bandwidth``).
   * - S6
     - Extraction gives no inductance, and a 5 pH emitter strap can cost several dB of gain.
     - high
     - Held in part. hbt_stack takes VSS from a TopMetal1 plate straight above the Q1
       emitters, 0.14 pH by hand (``doc/layout.md``). The sensitivity bench must print every
       large-signal figure with the strap estimates in place, held by goals.
     - Study case 6: 50 emitters at 0.3 mA each, 0.87 ohm of added input resistance per pH
       (half the 9 ohm that the case expected at 5 pH), and 2.8 to 3.5 dB less gain into a
       fixed 10 ohm load at 5 pH. The sensitivity bench is not written yet.

Bench review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - BR1
     - Comparing the last two groups of 10 periods passes a run that is still 0.5 dB short,
       because neighbouring groups differ by about 10/tau of what is left.
     - high
     - ``large_signal`` fits a + b exp(-t/tau) to 10-period group means of Pout and of the DC
       level of MID over the second half of each run, and voids the run when more than
       0.05 dB or 5 mV is still to come. An unsettled run is run again with twice the periods,
       up to 1600.
     - ``tests/test_measure.py``: an exponential with 0.3 dB to come whose last two groups
       differ by less than 0.02 dB is void, cases just past and inside both bounds, and a steady
       drift. The 1000-period run at each corner is ``studies/settling``.
   * - BR2
     - No quiescent density meets both the drift row and PAE.
     - high
     - ``size`` solves drift and PAE together and fails clearly where nothing fits.
     - ``tests/test_sizing.py`` (a drift study where no density fits). The small-signal bench is
       not written yet (pending ``stack_pa:spec:gain_drift``).
   * - BR3
     - A run voided by the bench's own consistency checks is no catch for a planted fault.
     - high
     - ``peak_at_end`` is a printed figure held by a goal. Only a garbled waveform, an unsettled
       run, a DC-power disagreement or an unreadable BVCBO voids a run.
     - ``tests/test_measure.py::test_a_peak_at_either_end_is_a_figure_not_a_failure`` (the
       figure printed, exit status 0). The two specification faults are not planted yet
       (pending ``shale-stack:fault:cb_halved`` and ``shale-stack:fault:q1_fingers_halved``).
   * - BR4
     - One fixed list of drives misses the peak as corners move it, and reads pout_sat short
       of saturation.
     - medium-high
     - Two passes at each corner: 4 dB steps from -5 dBm to at least 3 dB past the peak, then
       0.5 dB steps around the parabola through the coarse peak, followed until the peak has a
       run 0.5 dB to either side. ``sat_slope`` is a stretch row with a goal of at most
       0.2 dB/dB.
     - ``tests/test_measure.py`` (the coarse pass extended past a high peak and stopped at
       23 dBm, the fine pass on a parabola and on a peak at its edge), and ``large_signal`` at
       three corners in ``signoff run``. The crossed corners are not run by a project bench yet
       (pending ``shale-stack:study:crossings``, see DR6).
   * - BR5
     - The DC-bin check compared two averages of the same samples, so it could not fail.
     - medium
     - The deck has ngspice average each source's current with ``.meas tran avg`` over the
       window on its own time points. The run is void where a source's DC power from the FFT
       and from that average differ by more than 1 % of the total, where the totals do, where
       the waveforms and the averages hold different sources, or where the average's window is
       not the FFT's.
     - ``tests/test_measure.py``: a dropped supply on either side, an average over another
       window, and the VCC average moved by 1.1 % and 0.9 % either way.

Step-sensitivity review
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - BR6
     - A bench at T/200 alone reports a figure of ngspice's built-in VBIC code that is not
       converged in the step (12.14 dBm at T/200 and T/400, 11.42 dBm at T/800 and 9.70 dBm
       at T/3200 on the landed core at +7 dBm and typ), with no sign that anything is wrong.
     - high
     - ``step_check`` reruns each corner's peak-PAE and saturation drives at T/1600 and prints
       the shifts, held by goals of 0.1 dB and 1 point of PAE.
     - ``step_check`` at three corners in ``signoff run`` (CI). One device alone, driven from
       sources at two collector swings, is ``studies/kit_card``. The bench's route against full
       T/1600 runs from the operating point is ``studies/step_route``.
   * - BR7
     - A goal of 0.7 V on the forward VBC was drawn from one probe at typ and 27 C with
       self-heating off, with VBC read at the source. At wcs and 75 C with self-heating on, a
       device at 0.69 V at its own base moved by 2.8 % at T/1600.
     - high
     - ``vbc_fwd_max_v`` is printed as a design aid with no goal, and the step shifts gate.
     - ``large_signal`` prints ``vbc_fwd_max_v`` at every corner, and ``step_check`` prints the
       forward VBC of each T/1600 run in its table.
   * - BR8
     - A hard bound near 0.7 V on VBC keeps RFOUT above about 0.55 V, which was estimated to
       cost about 2 dB of Pout and leave PAE near 9 to 16 % at slow_hot, so rows 1 to 3 could
       become unreachable together.
     - high
     - No goal on VBC. The sizing issue must show a slow_hot point that meets rows 1 to 3 with
       both step shifts inside their goals, or record three attempts.
     - Not run yet. The step goals stay pending with their figures
       (``stack_pa:goals:spec.step_shift.schematic`` and
       ``stack_pa:goals:spec.step_shift_pae.schematic``).
   * - BR9
     - A signed shift passes the landed core (10.60 - 12.14 = -1.54 dB is under 0.1), and a
       check at the peak-PAE drive alone misses the larger shift at saturation.
     - high
     - The shifts are absolute, taken at both the peak-PAE and the saturation drive, and the
       larger of Pout's and the gain's. Both figures are stretch rows with goals.
     - ``tests/test_step_check.py``: a fall of 1.5 dB counts as 1.5, the largest of unequal
       shifts at two drives in both orders, a gain shift larger than the Pout shift, and shifts
       just past and inside each goal printed unrounded.
   * - BR10
     - Five T/1600 runs cost about eight T/200 runs each. Inside ``large_signal``, and rerun
       by both specification faults, they were estimated to take CI to about 73 minutes.
     - medium-high
     - ``step_check`` is a bench of its own, which a fault entry that names a
       ``large_signal`` row does not run. Its runs start from the device temperatures of the
       settled T/200 runs and are first judged at 100 periods. ``.ci/run`` prints its times.
     - The times of ``step_check`` in ``.ci/run``. The two-core run is in the note *Step
       check*, section *Cost*.
   * - BR19
     - The documents blamed the step dependence on the kit's card and the core's saturation,
       not on ngspice's built-in VBIC code (the note *The VBIC step fault in ngspice 45*).
     - medium
     - Documents and pending reasons name the code.
     - Documents only.

Seed and ratio review
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - BR11
     - A seed given in the first periods is read in the last 20. A damped response at the trap's
       Q near 24 falls about 8.7 dB every 15 periods, so a decaying seed reads the floor, and so
       does a seed that never fires.
     - high
     - The seed is a burst of f0/2 in series with the drive after the run has settled, read in
       a 10-period window just after it and again 60 periods later. The run is void unless f0/2
       in the first window stands 20 dB over the floor, which is read in the window just before
       the seed, because the seed's own response spreads over the first window's other bins.
     - ``tests/test_sub_harmonic.py``: a seed that died out before the windows and no seed
       (void), one that decays, one that grows, and a seed 19.9 and 20.1 dB over the floor.
       ``studies/seed_reading`` reads one real run a second way (the note *Large-signal bench*,
       section *Seeded sub-harmonic*).
   * - BR12
     - A mode damped at start-up but unstable at the settled MID is never seeded, because an
       early seed has died out before MID arrives.
     - high
     - As BR11. The seeded run starts from the settled sweep run's levels and is refused where
       it has not settled before the seed or where its Pout there differs from the sweep's by
       more than 0.1 dB.
     - The seeded figures at every corner in ``.ci/run``, and the tests of a run still settling
       and of Pout 0.09 and 0.11 dB off.
   * - BR13
     - A growing mode is judged by the run's length. A seed left at -60 dBc that grows 0.1 dB a
       period reads about -42 dBc at 200 periods and passes.
     - high
     - ``sub_harmonic_growth_db`` (the second window over the first) has a goal of 0 dB beside
       the goal of -40 dBc on the second window.
     - ``tests/test_sub_harmonic.py``: a tone growing 0.1 dB a period reads +6.00 dB of growth.
   * - BR14
     - The settling rule leaves up to 5 mV at MID to come in each run, so two runs with no step
       sensitivity can print a ratio shift near 0.017, half of a goal of 0.03.
     - medium-high
     - No goal on the shift, which is printed as ``step_shift_ratio``.
     - ``step_check`` prints it at every corner in ``.ci/run``.
   * - BR15
     - A goal of 0.03 on the ratio shift is not tied to the row. With an error in 1/h, the T/200
       error is a seventh of the shift and lies away from T/1600, so a point inside the row could
       fail the goal threefold.
     - medium-high
     - ``step_check`` prints ``vce_ratio_extrapolated``, r200 - (r1600 - r200)/7 at the drive of
       peak PAE, held by a goal of 0.8 to 1.25.
     - ``tests/test_step_check.py``: the hand calculation, unequal ratios in both orders, a
       T/1600 run that gives the T/200 figures, and ratios just past each bound.
       ``studies/step_scaling`` found that the landed core does not follow the 1/h law (the
       note *Step check*, section *The step error against the step*), so the figure is printed
       but is no estimate of the converged ratio on this core.

Small-signal review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - BR16
     - A temperature that never reaches the models (a ``reset`` after ``option temp``, or a deck
       that sets 25 C twice) gives the same operating point and S21 at both temperatures, and a
       drift of 0 dB passes the row.
     - high
     - Each value that the bench reads carries the temperature of the analysis before it, as
       ngspice reports it, and with B1 held the Q1 current must move at least 5 % from 25 C to
       75 C (27 to 32 % on the landed core).
     - ``tests/test_small_signal.py``: a log that stayed at 25 C, currents 4.9 % apart in both
       orders, and the ``small_signal_stays_cold`` fault, which sets 25 C in place of 75 C.
   * - BR17
     - nutmeg variables keep six significant digits, so a servo that carries B1 and ln(IC) in
       ``set`` variables works to 1 uV of B1 at best. The first cut of the deck did so and
       stopped 5.9e-6 off in ln(IC), over its own tolerance of 1e-6.
     - low
     - The servo carries its state over each new op plot as ``PLOT.NAME`` vectors, and the bench
       fails when the servoed current is more than 1 % off.
     - The bench on the emitted block in ``tests/test_small_signal.py`` (within 0.1 %). The
       bench prints the servo's error, which was under 1e-7 of the current at every corner in
       ``make sim`` on the tree of commit 597d876.
   * - BR18
     - The block with its networks is not unconditionally stable. mu stays under 1 from about
       10 to 65 GHz, and at 25 C it falls below 0 near 53 GHz, where \|S11\| exceeds 1. The
       seeded sub-harmonic run looks at f0/2 alone and cannot see it.
     - high
     - ``mu_min`` is a stretch row and a goal of at least 1, pending as
       ``stack_pa:goals:spec.mu_min.schematic`` until the core is sized for it.
     - ``small_signal`` at every corner in ``.ci/run`` (the note *Gain drift and stability*).
