Design review
=============

The plan was reviewed before any design work by working concrete cases through it. A second reading of the plan later added cases S1 to S4, none of them simulated at the time. Each row
gives the failing case, its severity, the fix now in the design and the test or run that covers it. A row whose
test is not built yet says so and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first loop bench started 300 ps off, needed a 64-cycle lock window and stepped the reference by 200 ps
       at cycle 150. Lock came late and was lost again, so the count of locked cycles ended between 0 and 53.
     - serious
     - The loop bench runs 200 cycles from a +100 ps start with a +150 ps reference step at cycle 60, and counts
       back from the end the cycles whose edge error at the detector stays within 100 ps, on the analog nodes.
     - ``loop`` bench (``locked_cycles``, settling run) at tt, ss and ff; the model runs the same sequence
       (``make model-runs``) and ``loop`` compares the two (``model_step_error_pct``); logic bench case
       ``reference_step``; ``tests/test_rtl_loop.py`` (a 150 ps step keeps lock).
   * - R2
     - Bottom plates that step up raise the ramp's start, so the delay falls as the code rises. With a code
       proportional to the residue the DTC doubled the error and LMS ran into saturation.
     - serious
     - The code is k(1 - r)/N.frac and the delay falls with the code.
     - DTC bench prints ``dtc_slope_sign``; the model asserts the sign of every ramp's delay step.
   * - R3
     - A DTC that reset itself from its output gave a pulse of 0.1 to 0.3 ns, so the StrongARM read any longer lead
       as a lag and pushed the loop the wrong way.
     - serious
     - dtc_out is latched from its trip to the next logic edge, and the ramp resets on its own.
     - DTC-plus-BBPD sweep from -4.4 to +4.5 ns in the ``blocks`` bench (``phase_sweep_wrong_decisions``) at
       every corner.
   * - R4
     - up and down sampled 5 ns after the reference edge show only errors above about 5 ns, so the band search
       and acquisition near lock were blind.
     - serious
     - The PFD block holds which edge came first each cycle until the logic reads it.
     - PFD bench (``pfd_wrong_first``); logic bench case ``band_sweep``.
   * - R5
     - A successive-approximation search ends up to one band step off, so a fine range of 1.6 steps railed on
       about 20% of channels. At 0.3 MHz per LSB the fastest band's overlap fell below a third.
     - serious
     - Fine range of at least 1.8 band steps everywhere and 2.6 on the bands serving 0.8 to 1.0 GHz, and band
       steps after acquisition when the integrator leaves the middle two thirds.
     - DCO bench prints ``dco_fine_to_step_min`` and ``dco_fine_to_step_min_inband``; ``make channel-sweep`` on
       the model; logic bench case ``fine_short`` (a fine range of 1.5 band steps, which the band-step window
       reaches once it widens for steps over 80 LSB).
   * - R6
     - The lock rule rejected the loop's own limit cycle, and an uncalibrated DTC gave long runs of equal signs,
       so lock waited for slow LMS, near 20 us.
     - serious
     - Lock on a quiet integrator with no run over 12 equal signs for 64 cycles, and a fast LMS gear until the
       first lock.
     - Model row ``lock_time`` at every corner; logic bench cases ``k_high`` and ``k_low``;
       ``tests/test_rtl_loop.py``.
   * - R7
     - LSB = V Cu/I moved 1.5 to 21 ps over corners and crossings, wider than an 8-bit code can span.
     - serious
     - The DTC current comes from a switched-capacitor reference of the DTC's own MIM unit, so the LSB is
       Cu/(m Cref fref).
     - DTC bench (``dtc_lsb_ps``, ``dtc_range_ps``, ``dtc_step_max_ps``) at tt, ss and ff; ``mismatch`` bench
       (five samples at tt).
   * - R8
     - Carrying the residue with the modulus applied it one update early, so the edge wandered 68 ps and LMS
       settled 22% off at N.frac = 9.7.
     - serious
     - One more register on the residue path than on the modulus path, and a model assertion that each ramp's
       code comes from the update that set its period.
     - Model runs at N.frac = 9.3, 9.5 and 9.7 with the assertion (``make model-runs``, ``tests/test_model.py``).
   * - R9
     - LMS on the channel-dependent gain learned only at residue wraps near integers, and a channel change left a
       25% error.
     - serious
     - LMS adapts k = Tref/LSB, the code is k(1 - r)/N.frac and LMS freezes at a zero fraction.
     - Model row ``spur`` (each near-integer channel entered by a channel write with LMS running); logic bench
       case ``integer_drift`` (k held, no cal_fail and no loss of lock at the tracking gains of 2 and 2/64).
   * - R10
     - The clock buffer, DTC quantization and extracted ring speed were budgeted too low.
     - minor
     - Budgets corrected.
     - ``loop`` prints ``analog_power_mw``; the noise budget in ``blocks`` at tt, ss and ff prints each source
       (``noise_share_*_ps``).
   * - S1
     - dtc_out is cleared only once a reference cycle, so the PFD and arbiter see at most one divided edge a cycle.
       At N.frac = 8.0 and a band 12% fast, the search reads "slow" and picks faster bands still.
     - serious
     - The PFD and arbiter take the DTC's unlatched trip pulse, and the latch serves the BBPD alone.
     - Built into the DTC and PFD ports, and the loop decks wire the PFD to ``trip``. The cold-start check of the
       DCO frequency is the band search's cold starts in ``tests/test_rtl_loop.py`` (8.0 and 10.0) and the model's
       ``lock_time`` run from reset.
   * - S2
     - After a downward channel change lock can stay high at the old frequency, since the signs beat with both
       polarities and the latched edge shows no slip.
     - serious
     - Drop lock and re-acquire on a channel write outside the tracking range, and require equal counts of
       divided and reference edges in every lock window.
     - ``tests/test_rtl_loop.py`` (channel write drops and regains lock); logic bench case ``channel_down``.
   * - S3
     - Starting on a near-integer channel such as 9.001, LMS learns only at residue wraps, about four times in the
       40 us limit.
     - serious
     - Calibrate k at a fraction at least 0.05 from an integer at start-up, then move to the channel, and freeze
       LMS close to integers.
     - ``tests/test_rtl_loop.py`` (starts at 8.0, 10.0 and 9.001); logic bench case ``start_9p001``.
   * - S4
     - The band is fixed in tracking, so drift over temperature and supply can rail the fine code and drop lock.
     - serious
     - Allow band steps in tracking with a compensating fine-code jump inside the band overlap.
     - ``tests/test_rtl_loop.py`` (band step in tracking); logic bench cases ``band_step_low``,
       ``band_step_high`` and ``drift_ramp``. The drift case lost lock 104 times on the measured tt corner at
       tracking gains of 1 and 1/64, because the DCO's flicker moves it by about one fine LSB; the reset gains are
       now 2 and 2/64, with no loss.

Review of the first cut
-----------------------

The first closed loop was read in full (netlists, benches, logic, model and tests) and probed with short schematic
runs of single blocks at tt and at the crossings, and with model runs on channels and starts that its benches did not
use. Each row below was shown by such a run.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The DCO missed 0.8 to 1.0 GHz at both crossings (811 to 833 MHz at the top at ss, -40 C, 1.71 V; 946 MHz at
       the bottom at ff, 125 C, 1.71 V), because the constant-gm current moved 14.5 to 25 uA. The DCO bench stopped
       at slow and cold.
     - serious
     - The constant-gm core is gone. The ring's fixed current comes from a second switched-capacitor reference
       with one large MIM plate, the ring's pull-ups are low-Vt, and the DCO bench starts its sweep later.
     - DCO bench (``blocks``) at tt, ss and ff, and at the four crossings by ``make crossings``.
   * - C2
     - The 10 pF gate line sat behind about 45 kOhm, so the frequency crept for 0.5 us after start and a fine step
       arrived 70% at once.
     - serious
     - A local mirror in ``dco_output`` drives the line (about 15 ns), and unused fine current is steered into a
       sink held near vtop.
     - DCO bench: ``dco_start_error_pct`` (from 50 ns on) and ``dco_fine_step_error_pct`` (50 ns after a 38-LSB
       step) at every corner and crossing.
   * - C3
     - The DTC's source switch kicked vbias by 80 to 86 mV a ramp, so the delay remembered earlier codes by up to
       70 ps.
     - serious
     - The source devices always conduct: 57 mirror units feed a cascode, and between ramps the reset device carries
       the whole current to ground.
     - DTC bench (``blocks``): ``dtc_memory_ps`` (code 0 after code 255 against code 0 after code 0) and
       ``dtc_kick_mv`` at tt, ss and ff.
   * - C4
     - The DTC's delay at code 0 was 2.6 to 3.4 ns, which put the modulus register's clock inside the window in
       which the logic's outputs settle. The transistor run's count error sat there.
     - serious
     - Four large MIM plates as the fixed ramp cap, whose corner spread partly cancels the reference's, with a
       stronger sense and a faster start path, set the ramp from code 0 to at least 1.56 ns. The delay at code 0 is
       1881, 1947 and 1838 ps at tt, ss and ff in the clean-clone run of 951e287 (``runs/attempts/dtc_t0.md``).
     - Divider bench: a modulus change one DCO cycle before the divided edge, at 1 GHz and at the corner's fastest
       band. DTC bench prints ``dtc_t0_ps``. The loop's transistor run counts DCO edges in every divided period.
   * - C5
     - The DTC bench's 50 ps time step made the steps ripple with a period of five codes, and the bias was still
       settling over the first codes.
     - serious
     - A guard source keeps the solver's step under 5 ps through every ramp, the bench checks every step between
       a start edge and its trip, the bias settles for 1.5 us with the DTC ramping over the last 0.5 us, and the
       sweep runs 0, 0, 0, 255, 0, then 1 to 255 and 0.
     - DTC bench: ``dtc_time_step_ps`` and ``dtc_step_max_ps`` at every corner;
       ``tests/test_measure.py::test_dtc_step_of_a_five_code_ripple``.
   * - C6
     - The ten-cycle transistor run was aimed from a run with another fine code and started from bias voltages
       averaged over a ramp, so it started up to 0.87 ns off and was never in lock.
     - serious
     - The fine code is trimmed first from a short run of the DCO in place, the aim comes from a run with the
       trimmed code and the same history, the bias starts from the values just before a start edge with the DCO's
       real input as its load, and the run is aimed 10 ps late so that it starts in lock.
     - ``loop`` prints the start miss, the worst edge error, the counts of early and late decisions, the count
       errors and the wrong corrections of the ten cycles at every corner. The transistor runs now have a regular
       reference from t = 0, the logic counts its preset cycles on bench edges, and a delay on the DCO's enable
       sets its phase, so the bias cell's references never see the long cycle that slowed the DCO. Decisions are
       judged against the detector's lock point measured in the settling run, and the count by sign alone is
       printed too (``doc/notes/loop-transistor-start.md``). In the clean-clone CI run of 8db0176 the
       ten cycles start -15.3, 11.1 and 0.2 ps from their aim at tt, ss and ff, with a worst edge error of 60.3,
       63.9 and 34.2 ps, decisions of both signs, no count error and no wrong correction judged from the lock point (two a corner by sign
       alone).
   * - C7
     - Figures quoted in notes came from scratch runs, and the bias bench loaded vbp_dco with one device.
     - serious
     - Crossing figures come from ``make crossings`` (``doc/crossings.md``). The bias bench loads vbp_dco with the
       DCO's input and the whole gate line.
     - ``make crossings`` (``doc/crossings.md``, with its commits); bias bench (``blocks``). With the DTC change of
       21 December the DTC holds its delay at code 0, LSB, range and INL at every crossing, but its ramp from code 0
       is 1514 ps at tt with passives high against 1560 ps, listed in ``signoff/pending`` (``crossings``).
   * - C8
     - After a downward channel change lock stayed high while the edge error was 1 to 4 ns.
     - serious
     - Lock drops on a channel write outside the tracking range and on a slip seen by the arbiter or PFD, and the
       sequencer acquires again.
     - ``tests/test_rtl_loop.py`` (channel write drops and regains lock); logic bench case ``channel_down``.
   * - C9
     - Lock came before calibration, LMS dropped to its slow gear at lock with k still 28% off, and a short DTC
       raised cal_fail only after 69 us.
     - serious
     - LMS walks down a ladder of steps from half a code, one rung for each reversal of k with the loop holding,
       and counts as settled when it turns back at the 1/8-code rung. Lock waits for LMS, and cal_fail is set
       after 16 updates at a limit or with the code clipped (at 5.83 us in the Icarus test, inside the 6 us of
       the lock-time budget).
     - ``tests/test_rtl_loop.py`` (k preset 40% off, short DTC); logic bench cases ``k_high``, ``k_low`` and
       ``short_dtc``; model rows ``lock_time`` and ``lms_*`` at every corner.
   * - C10
     - LMS walked to -1.96% at N.frac = 9.95 and -1.48% at 8.0625 from the exact k, on the noiseless model.
     - serious
     - The DTC code's rounding is dithered, and the model carries seeded noise sized from the noise budget.
     - ``make logic-lms``; model row ``lms_gain_error`` over 9.95, 8.0625, 9.3, 9.5 and 9.7 from k 40% high and
       low at every corner.
   * - C11
     - Starting at N.frac = 9.001, k stayed 7% low for 4000 cycles.
     - serious
     - Start-up calibrates on a channel at least 0.05 from an integer, then moves to the written one. LMS freezes
       within 1/32 of an integer.
     - ``tests/test_rtl_loop.py`` (8.0, 10.0 and 9.001); logic bench case ``start_9p001``.
   * - C12
     - No test asserted first lock, cal_fail, the LMS gears or the freeze, and a lock window halved to 50 ps passed.
     - serious
     - Tests assert first lock, cal_fail, both LMS gears and the freeze, with values between half and the whole
       of each window.
     - ``tests/test_model.py`` (first lock, short DTC, LMS gears, freeze at an integer channel, a 75 ps edge
       error against the 100 ps window); ``tests/test_rtl_loop.py``; ``tests/test_spectrum.py``. At the reset
       tracking gains the first-lock test and two Icarus loop cases miss and stay in as expected failures
       (``model_first_lock`` and ``rtl_loop_default_gains`` in ``signoff/pending``).
   * - C13
     - A note claimed that a Verilator -O2 build moved the modulus by one logic edge.
     - minor
     - The claim is removed from the Makefile, since no command that shows it was recorded.
     - none
   * - C14
     - The StrongARM's offset was -30 ps at slow and cold, the ring devices were at minimum length, 3 fF a ring node
       was low, and a note had dco_enable low in reset.
     - minor
     - The model carries the detector's measured offset. The ring's pull-ups are 0.35 um low-Vt devices and the
       ring nodes carry 12 fF. The note is corrected. The noise budget shows the ring's own devices at 0.72 ps of
       the jitter, so their length is kept.
     - Phase sweep at the crossings (``make crossings``); noise budget in ``blocks`` at tt
       (``noise_share_dco_ring_ps``).

Review of the revised plan
--------------------------

The plan as revised after C1 to C14 was worked through again by arithmetic and a short bang-bang loop sketch.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A full-code start at most 0.8 of the threshold with code 255 needs a 2.23 ns ramp, which breaks the code-0
       delay limit, and the loop uses codes up to 179 at 0.8 GHz.
     - serious
     - The 0.8 limit applies at the loop's top code, 1250 ps/LSB. The curve is held linear over the codes in use and
       monotonic above.
     - DTC bench: ``dtc_ramp_ps``, ``dtc_top_start``, ``dtc_inl_used_lsb`` and ``dtc_reversal_ps`` at every
       corner. The INL over the codes in use is 0.16, 0.15 and 0.21 LSB at tt, ss and ff in the clean-clone run of
       951e287, with the DTC of ``runs/attempts/dtc_inl_used.md`` (attempt 1) and the bench's warm-up.
   * - P2
     - A steered source with a 10 fC unit draws 2.7 mW, over the DTC's budget.
     - serious
     - A 1.2 um MIM unit (6.6 fC), with the DTC budgeted at 3 mW and the loop at 10 mW.
     - DTC bench ``dtc_power_mw``; ``loop`` ``analog_power_mw``.
   * - P3
     - With lock gated on LMS and LMS frozen near integers, a write of 10.0 or 9.0039 after lock never locked again.
     - serious
     - LMS keeps its state and gear across channel writes, and lock at a frozen channel does not wait for LMS.
     - ``tests/test_rtl_loop.py`` (writes after lock); logic bench cases ``write_10`` and ``write_9p0039``.
   * - P4
     - A DCO current from the switched-capacitor reference of the DTC's small unit moves the top band with the MIM
       corner.
     - serious
     - The DCO has its own switched-capacitor reference with one 9.7 um plate, whose cap corner moves half as much
       as the small units'. The passives crossings were run first.
     - DCO bench at tt with passives high and low, and at the other crossings (``doc/notes/dco-range-crossings.md``).
   * - P5
     - A band step in tracking with one fine-code jump is off by up to 4.75 LSB, about 2 ns of phase.
     - serious
     - The band search measures the band step, each band step in tracking refines it, and the acquisition gear runs
       for a window afterwards with the loss rules masked.
     - ``tests/test_rtl_loop.py`` (band step in tracking with the stored step 8 LSB off); logic bench cases
       ``band_step_low`` and ``band_step_high``; logic bench case ``drift_ramp``.

Review of the third landing
---------------------------

The loop as landed on commit 2028251 was read again and run on cases that its benches did not use: about 1,250 model
runs and 100 Icarus loop runs, short schematic reruns, and one clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Lock was declared on a loop that slipped cycles. A preset start two bands low locked at 9.55 against 9.95, a
       -4% DCO step after lock kept lock high while the edge wrapped through ±5 ns, and in Icarus preset bands 19 to
       21 never locked and were never acquired again.
     - serious
     - A frequency check in the lock window counts the cycles in which a PFD output is still high at the logic
       edge. A fifth such cycle restarts the window, and after lock 16 of them over two windows drop it. Before the
       first lock, two windows in a row with 16 such cycles, a stranded integrator or a 920-cycle backstop start the
       acquisition again. The model stops on a lock held while every edge error stays outside ±100 ps for 64 cycles.
     - Logic bench cases ``preset_bands_low``, ``preset_bands_high``, ``dco_step_down`` and ``dco_step_up``;
       ``tests/test_rtl_loop.py`` (preset starts on wrong bands); the model's lock assertion in every model run;
       ``python3 -m bench.logic sweep`` outside CI (preset band offsets and DCO steps of ±2, 4 and 6%).
   * - T2
     - A channel write during the band search was forgotten, so a write of 8.5 one microsecond after reset ended in
       a false lock with the output 10 to 31% off, and a step of 0 LSB was stored.
     - serious
     - A write that differs from the channel in use aborts the search or acquisition and restarts it at once, and a
       write of the channel in use is ignored. A band step measured with a fine trial at a rail or below 8 LSB is
       rejected. In acquisition a second band step waits until the integrator is back inside its window.
     - Logic bench cases ``write_down_start`` and ``write_up_start`` (eight write instants from cycle 40 to 340);
       ``tests/test_rtl_loop.py`` (writes during start-up, two writes in a row, a write during the restarted search,
       a write of the channel in use, the band step).
   * - T3
     - LMS counted as settled after one reversal a rung, so the first lock came with k 2.51% off from k preset 40%
       high, and near-integer cold starts left the calibration channel 2 to 5% off.
     - serious
     - Two reversals a rung from the 1/2 to the 1/8 code gear, and on the near-integer calibration channel only
       residues more than 1/4 from 1/2 move k below the 1/2 gear. The accuracy test that the plan asks for was tried
       three times and is not built (``runs/attempts/near_integer_calibration.md``).
     - ``lms_gain_error_pct`` as the worst over the LMS channels and six cold starts from reset, eight seeds each, at
       every corner; logic bench cases ``k_high`` and ``k_low`` over eight seeds; ``signoff/pending``.
   * - T4
     - The band search took 2.5 us and a near-integer start went back through acquisition after calibrating, so
       three of 420 seeded cold starts locked after 10 us.
     - serious
     - The move from the calibration channel to the written one stays in tracking, with the integrator pushed ahead
       by the channel change at a nominal 0.45 MHz per LSB. A shorter band search was tried four times and is not
       kept (``runs/attempts/near_integer_calibration.md``).
     - ``lock_time_us`` as the worst over the LMS runs and the cold starts, eight seeds each, at every corner;
       ``python3 -m bench.logic sweep``; ``signoff/pending``.
   * - T5
     - The bias cell counted as settled at 1% of its node voltages, which is about 5% of the DTC current, so the
       first band decisions saw the DTC current 58% low.
     - serious
     - The bias bench judges settling on the DCO ring current, the DCO reference and the DTC current, each to 1%,
       and prints the start-up count that covers it. The sequencer's count is not raised yet.
     - Bias bench ``bias_settle_dtc_us``, ``bias_settle_dco_us`` and ``bias_start_count_needed`` at every corner;
       ``signoff/pending`` (``startup_count``).
   * - T6
     - The kit's MIM symbol writes ``MF`` and ``m`` but not ``mult``, while the model divides the mismatch by the
       square root of ``mult``, so every array drew one unit's mismatch: mismatch sample 1 read a 14.6 ps carry
       step where its units give 7.37 ps.
     - serious
     - A netlist step (``bench/netlist_mult.py``) writes ``mult`` equal to ``m`` on every kit device, and the DCO's
       band bits and fine units take their unit count as a parameter. The fine units stay 34 instances with
       ``mult``, because one instance a device would multiply the DCO bench's CPU.
     - ``tests/test_netlist_mult.py``; mismatch bench (``dtc_step_mismatch``, ``dco_overlap_mismatch``).
   * - T7
     - The BBPD bench drove its data input from a copy of the reference buffer, so its offset (-1.8 to -6.4 ps)
       missed the loop's lock point (-15.6 to -19.6 ps).
     - minor
     - The phase sweep takes a fine pass of 14 points around the lock point through the DTC's own output stage and
       prints ``phase_sweep_threshold_ps``; its guard is that threshold plus 3 ps. The model still reads the BBPD
       bench's offset.
     - Phase sweep in ``blocks`` at every corner; ``tests/test_phase_sweep.py``; ``signoff/pending``
       (``bbpd_offset_model``).
   * - T8
     - The ten-cycle transistor run gated nothing, and its edges walked 6 to 9 ps a cycle with the DCO's creep.
     - serious
     - Rows ``lock_transistor_count``, ``lock_transistor_sign`` and ``lock_transistor_window`` at every corner. The
       trim run lasts 300 ns and the ten cycles start from its settled bias, gate line and input filter. The DCO's
       start test runs 300 ns and prints its creep. The trim still misses: in the clean-clone CI run of f556c41 the
       edges walk 13.6, 3.9 and 6.9 ps a cycle at tt, ss and ff, and the rows miss at tt and ss.
     - ``loop`` bench at every corner (``loop_transistor_walk_ps_per_cycle``); DCO bench ``dco_start_creep_pct``;
       ``signoff/pending`` (``loop_transistor_creep``).
   * - T9
     - The analog top had no wire load on the nets between blocks, clk_logic had no clock-tree load, and several
       decks loaded vbp_dtc and the divider with the first cut's DTC.
     - minor
     - Estimated wire loads on clk_logic, vbp_dco, vbp_dtc, dco_out, div_out, dtc_out and trip, a clock-tree root on
       clk_logic, and the present DTC as the load of vbp_dtc and of the divider's output in the DCO, trim and
       divider decks. The bias and noise decks still load vbp_dtc with the old source.
     - Every block bench and the ``loop`` bench at every corner.
   * - T10
     - ``model_step_error_pct`` gave the model the settling run's own DCO table, so it could not see the DCO.
     - serious
     - The model replays the ten transistor cycles from their start state and decisions, and the edge errors are
       compared cycle by cycle. The replay is up to 472 ps off at tt in the clean-clone CI run of f556c41, because
       the band table reads the DCO faster than it runs in place.
     - ``loop`` bench ``loop_ten_cycle_model_worst_diff_ps`` at every corner; ``signoff/pending``
       (``loop_model_ten_cycle``).
   * - T11
     - The arbiter's and PFD's outputs reached the integrator, the sequencer and the band search unregistered.
     - minor
     - ``first``, ``up`` and ``down`` are registered once before any state machine sees them, and the flow's SDC
       times them as asynchronous inputs into that register.
     - Logic bench; ``flow`` bench (``flow/logic.sdc``).
   * - T12
     - Tests that could not see what they were listed for: C9's Icarus tests checked k only at the end, a test
       re-implemented the sign-off's fault check, a model test skipped where it must fail, missing block results
       fell back to first-cut values, and a band-step test accepted 12 to 44 LSB for 24.
     - minor
     - k is asserted at the first lock; the duplicate fault test is gone; the test fails without its patch tool;
       a missing block result stops the blocks bench and ``make logic-corner``, which also runs the noise budget;
       the band-step test needs 34 to 62 LSB for a 46.2 LSB step.
     - ``tests/test_rtl_loop.py``; ``tests/test_model.py``; the logic bench's corner file, written by
       ``make logic-corner`` with the noise budget.
   * - T13
     - The model's lead followed the register channel, so near-integer starts printed -100% before calibration.
     - minor
     - The lead follows the logic's working channel, and k at the first lock prints nan when it was never measured.
     - ``tests/test_model.py`` (starts at 9.001, 8.999 and 9.95, and a run too short to measure k).
   * - T14
     - CI took 150 CPU-minutes and 45 minutes on an idle 8-core machine, with the loop bench's chains in series.
     - minor
     - The loop bench runs its settling and transistor chains side by side, its settling run starts on a regular
       reference with bench edges before the release, its band sweep is windowed and sized from the fastest band
       with a check of 50 steps a cycle, and every ngspice run writes its own CPU. ``make loop``, ``make crossings``
       and ``make channel-sweep`` print a line as each run starts and ends.
     - ``tests/test_session.py``, ``tests/test_follow.py``, ``tests/test_dco.py``; the README's CPU table from the
       clean-clone CI run; ``signoff/pending`` (``ci_cpu``).

Review of the plan revised after the third landing
--------------------------------------------------

The revised lock and calibration rules were worked through by arithmetic, a sign-sign LMS Monte Carlo and about 50
model runs with the detector's offset varied.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A frequency check that compares the arbiter with the detector fails a true lock, because the detector's lock
       point sits 15 to 20 ps from the arbiter's, and a PFD paired one edge off is pending in every cycle.
     - serious
     - Only a PFD output still high at the logic edge counts. The PFD is not re-armed as a separate step: a PFD
       paired one edge off is set right by the first divided edge that arrives after its reference edge, and the
       two-window rule covers the rest.
     - Logic bench (every locking case keeps its lock); ``python3 -m bench.logic sweep`` (leading starts with the
       detector's offset); ``tests/test_rtl_loop.py``.
   * - Q2
     - An accuracy test that resolves 1% cannot fit a 3.5 us slot at today's limit cycle, where n sign-sign updates
       resolve the gain to about 16.9%/√n.
     - serious
     - A smaller tracking step while LMS learns and updates only from residues far from 1/2 on the calibration
       channel. The right-way rate at tt is 0.5 + 0.023 a percent at 9.95 and 0.054 to 0.057 a percent from the
       residues far from 1/2 (doc/notes/logic-lms-near-integer.md). An accuracy test resolving 2% with margin needs
       about 2.6 us of dwell, which does not fit the lock time with today's band search, so near-integer starts stay
       pending with three recorded attempts.
     - ``python3 -m bench.logic right-way``; ``lms_gain_error_pct`` and ``lock_time_us`` over the cold starts and
       seeds; ``runs/attempts/near_integer_calibration.md``.
   * - Q3
     - A 3 us watchdog fires before the plan's own tracking budget, so a slow legitimate lock is acquired again and
       again.
     - serious
     - Acquisition starts again on evidence (two windows in a row over the PFD count, or the integrator at a rail
       with no band left), with a 920-cycle backstop, twice the tracking budget. LMS keeps its block and gear.
     - Logic bench cases ``k_high`` and ``k_low`` (eight seeds, no re-acquisition); the model prints
       ``reacquisitions``.
   * - Q4
     - A move from 9.05 to 9.001 in the tracking gear slips, and a band-step window of set length can leave over
       400 ps when the 64-sign rule is armed again.
     - serious
     - The move pushes the integrator ahead by the channel change and then runs the acquisition gear's window, which
       ends on the steady rule. Ending the windows on the plan's phase condition was tried and lost lock on 46 of 224
       cold starts; a measured feed-forward is not built (doc/notes/logic-window-phase-end.md).
     - Logic bench cases ``start_9p001``, ``band_step_low`` and ``band_step_high``; ``python3 -m bench.logic sweep``.
   * - Q5
     - Restarting the search only when it ends costs up to 2.4 us a write, and a write of the channel in use
       restarted it for nothing.
     - minor
     - A write aborts and restarts at once, and a write of the channel in use is ignored.
     - Logic bench cases ``write_down_start`` and ``write_up_start`` (writes up to 3.4 us after reset release);
       ``tests/test_rtl_loop.py``.

Review of the jitter and spur
-----------------------------

A second reading of the noise budget, the model's noise and its spur measurement replayed the budget, ran the model
with its noise varied, and swept the spur over more channels than its bench used.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T15
     - The DCO reached -78.6 dBc/Hz at 1 MHz, because the flicker of the gate-line driver and of the bias cell's
       DCO mirror was copied 75:4 onto the ring current.
     - serious
     - The gate-line driver's mirror is 32/4 (16 times the gate area at the same W/L), the DCO reference's diode and
       copy 4/2, and the line filter 33 kOhm with 2 pF. The DCO now reads -81.0 dBc/Hz at 1 MHz at tt, because what
       is left is thermal noise of the bias path, which gate area does not reduce. The noise budget also carries two
       sources it had hidden (the bias diode held by a source, and the noiseless body of the kit's resistor).
     - Noise budget at every corner: ``noise_dco_free_1mhz_dbc``, ``noise_dco_fom_dbc``, the largest contributors and the
       jitter with 3 and 6 dB more DCO noise (``noise_jitter_dco_plus3db_ps``); ``signoff/pending``
       (``dco_phase_noise_plan``).
   * - T16
     - The jitter figure was mostly deterministic: with every noise source off the model gave 8.14 ps at 9.95 at
       tt against the budget's 9.78 ps, and the budget's Python loop idled in a ±6 ps four-cycle pattern where the
       logic idles at ±14 ps in six, without the logic's dithered DTC rounding.
     - serious
     - ``jitter_rms_ps`` comes from the model's own output edges at 9.95 over four seeds of 65,536 cycles, from
       10 kHz to 50 MHz, and is labelled an estimate. The noiseless run is printed apart as
       ``jitter_deterministic_ps``. The Python loop rounds the fine code and dithers the DTC code as the logic does,
       and its figure is the cross-check ``noise_loop_jitter_ps``.
     - Blocks bench at every corner; ``tests/test_spectrum.py`` (edge jitter of tones and of a phase-noise profile of
       known integral); ``tests/test_noise_budget.py`` (the loop's six-cycle idle, LSB²/6 of the dithered rounding).
   * - T17
     - The model's DCO noise lay 2.6 to 5.7 dB below the budget's from 1 to 20 MHz, because its flicker was five
       equal poles (1/f) where the budget's rate noise falls as f^-0.77, and its white noise was held over a whole
       divided period.
     - minor
     - The model's flicker poles are fitted to the budget's free-running spectrum, and the output edges inside a
       divided period carry the rest of the white jitter as a Brownian bridge.
     - ``tests/test_model_noise.py``: the fitted spectrum within 1 dB of made-up budgets and of the tt budget of a
       blocks run, from 10 kHz to 50 MHz; the blocks bench prints ``model_dco_spectrum_error_db``.
   * - T18
     - No test saw a fourfold error in the model's noise.
     - minor
     - The model runs with its DCO held at its codes (``dco_hold``), so its output edges show the DCO's own noise.
     - ``tests/test_model_noise.py``: white jitter of a cycle and its spectrum in three bands, and the variance and
       spectrum of two known flicker poles, each within 5% on the model's own edges.
   * - T19
     - The spur sweep of six channels missed channels up to 5 dB worse than its figure, and the figure was often a
       loop idle tone rather than the fractional tone.
     - minor
     - The sweep adds offsets of 1/1024 (read over 16,384 cycles), 1/512 and 3/256 on either side of 8, 9 and 10
       within the range, 18 channels with three seeds each, every one entered by a channel change with LMS running.
       The worst fractional tone and the worst other line are printed apart.
     - ``spur_worst_dbc`` over the sweep at every corner; ``tests/test_spectrum.py`` (tone and other line apart, in
       both orders); ``tests/test_model_spur.py`` (the sweep's channels, the worst pick in both orders, missing or
       garbled runs).
   * - T20
     - ss, 1.71 V, 125 C, passives low: fastest code 997 MHz. The crossings crossed the passives only at tt.
     - serious
     - Pull-ups 40 to 32 um, band unit 1.68 um.
     - ``make crossings``: six crossings, rows judged.
   * - T21
     - A preset start two bands off stopped the model or locked late. LMS learnt while slipping, and the stored
       band step was wrong.
     - serious
     - LMS holds while slipping. A loss on presets runs the search.
     - Logic bench, six seeds.
   * - T22
     - A preset start released as the circuit releases it leads by up to 3 ns; the slip rule then ran the search.
     - minor
     - A start paired one edge off pulls in in the acquisition gear.
     - Logic bench ``preset_release``; lock row.
