===========================
anaverra design review
===========================

The plan of anaverra was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand at the worst corners. A second reading of the plan added two cases (R10 and R11); the review of
the first whole circuit added R12 to R18, and the review of the plan's later steps R24 to R31, the review of the power steps and their trim R32 to R38, and the review of the power control, the macro and the Class-F variant R39 to R46, and the drawing of the core's other blocks R47 to R50. The table keeps each failing case, its severity, the fix and the run
that covers it. R1 to R11 give the figures of the first whole circuit (schematic: transistors, generated coil
models, estimated wire loads); R12 to R18 give those of the core with the switch, drv_last and the detector
drawn and extracted (capacitance only), from ``signoff sim`` runs of the benches named, as in
``signoff/anaverra.toml``. The current figures of every row are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - Gate low level at the switch threshold: with the gate mean near 1.0 V the low level plus the Cgd kick at
       the drain peak reaches the hv threshold at ff_cold, and the switch conducts with about 3 V across it.
       The threshold is lower than the plan assumed: 0.53 V at ff_cold, 0.55 V at tt (DC sweep at
       100 nA W/L and 3 V).
     - serious
     - Vb comes from a diode-connected replica of the switch (Vb about Vth + 0.25 V) instead of a divider of the
       1.2 V rail. The low level is 0.24 V at ff_cold, 0.29 V under the threshold; 0.35 V on the gate with 3 V
       on the drain draws 1 to 2 uA.
     - ``pa`` at every corner (vgate_lo_v, de_pct); ``switch_rc`` ioff_ma. At the ff, 105 C crossing the off-state
       current is 0.167 mA against 0.1, listed in ``signoff/pending`` (``doc/crossings.md``, commit b9491aa).
   * - R2
     - A 2 to 4 nH feed is not a choke: peak drain voltage above 3.4 V and H2 of -22 to -25 dBc with the
       calculator's C1.
     - serious
     - Feed coil of 5 nH (6.2 nH effective, X about 6 RL) on a 30 um track, q reported by the calculator;
       C1 and C2 retuned in simulation; H2 carried by a trap (R10). Peak drain voltage 2.56 V at ff_cold and
       0.88 V; H2 -33.8 dBc or better.
     - ``pa`` at every corner: vpeak_v, h2_dbc, zvs_v; calculator tests of q.
   * - R3
     - Duty 0.4 and series coil loss move the design point: 24.5 to 27.4 ohm at the switch and 4.9 to 7.1 dBm at
       ss_hot.
     - serious
     - Duty 0.5 (49.8 to 51.0% at the gate over corners); the L-network is designed for RL less the coils'
       series resistance.
     - Calculator test of the lossy L-network; ``drv_edge`` duty_pct; ``pa`` pout_dbm at ss_hot.
   * - R4
     - Last driver stage too small for the switch gate: 100 to 150 ps edges and 20 to 40% turn-off loss.
     - serious
     - drv_last output stage Wp 960 / Wn 390 um, predriver 288 / 105 um, 50 pF local decoupling.
       58 ps at ss_hot.
     - ``drv_edge`` edge_ps <= 65 at every corner (project row drv_edge).
   * - R5
     - Gate bias never settles inside the run; CI time far over budget.
     - serious
     - Bias source of about 150 ohm at start-up and 100 ohm settled, so Cc settles in about 20 ns; figures in
       the second of two 20-cycle windows; pa runs 65 ns.
     - Project row settle (settle_db <= 0.05); CI wall time in the closing record of the landing.
   * - R6
     - Loss of drive with EN high leaves the switch biased at Vb: about 32 mA and a biased switch with gain.
     - serious
     - Drive-activity detector (DRV-clocked charge pump) ANDed with BIAS_EN turns the bias off and three hv
       pull-downs take the gate under 0.2 V within 9.7 ns at ss (6.6 ns at tt).
     - ``idle`` at every corner: out_dbm (locked), idrain_ma and vds_max_v (project rows); ``bias_check``
       pulldown_ns.
   * - R7
     - Switch rating: the hv model card allows 3.0 V drain-source and drain-gate at L 0.45 um; disable and
       drive loss were never measured.
     - serious
     - Duty 0.5, lossy network; pa has a disable segment. 2.56 V and 2.41 V at ff_cold, 0.88 V; 2.74 V in
       idle at ff_cold, 0.88 V.
     - Project rows vds_max, vgd_max (``pa``, whole run) and idle_vds at 0.88 V at every corner.
   * - R8
     - Detector rectification deficit grows with temperature and is not cancelled by the replica: -1.2 to
       -1.6 dB at ss_hot, 0.72 V.
     - serious
     - PMOS follower with its bulk on its source (unity gain), replica of equal size at N times the follower's
       current (N = 3, see R11), one calibration constant K from tt at 0.8 V.
     - ``pa`` det_err_db at every corner and drain rail end; det_mismatch (10 samples); ``det_transfer``.
   * - R9
     - Switch budget: Ron 2.2 ohm needs a Coss above C1.
     - serious
     - W 2400 um: Ron 1.8 ohm at a 1.25 V gate (tt), Coss 0.98 pF, which is all of C1 but 0.15 pF at the low
       QL; drain efficiency 31 to 56% over corners.
     - ``switch_rc`` ron_ohm and coss_pf; ``pa`` de_pct.
   * - R10
     - No QL meets H2, efficiency and ripple together: with Q-10 coils, QL 7 gives about 14% drain
       efficiency at -30 dBc, or -25 dBc at 30%.
     - serious
     - QL 1.5 at RL 15 ohm, with the L-network's shunt arm made a series Cm-Lt resonant at 4.88 GHz
       (Lt 0.65 nH), designed and lossy-corrected by the calculator. H2 -33.8 to -41.0 dBc, drain efficiency
       45% at tt. Ripple awaits the model.
     - ``pa`` h2_dbc and de_pct at every corner; calculator trap test; ripple row (model, pending).
   * - R11
     - The replica at 1/N of the follower's current adds nVt ln N to the deficit instead of cancelling it:
       1.9 dB low at ss_hot, 6.5 dBm.
     - serious
     - The replica runs at N times the follower's current with equal devices. N = 3, not 4, because the
       follower's tips conduct in moderate inversion.
     - ``pa`` det_err_db at ss_hot and 0.72 V, then every corner; ``det_transfer`` err_db_max.

   * - R12
     - Output power at ss_hot 5.40 dBm before extraction: 0.4 dB over the 5 dBm limit, which the drawn straps and
       the extracted capacitance would take.
     - serious
     - Switch W 2880 um (32 cells of 90 um), driver 1.2x, network at RL 12.5 ohm with C2 retuned (three attempts,
       ``doc/failures.md`` entry 10); the activity detector rebuilt as a switched-capacitor pump (entry 11).
       6.45 dBm at ss_hot on the schematic; 6.31 dBm on the extracted core at 2.44 GHz, 6.05 dBm at 2.4835 GHz.
     - ``pa`` pout_dbm at every corner, schematic then extracted; ``pout_band``.
   * - R13
     - The drive can stop high, with DRV held high: the gate is pushed up through Cc and the switch can sit on
       across the feed coil.
     - serious
     - The detector's pump needs both phases of DRV, so its hold node falls whether the drive stops high or low;
       the gate is under 0.2 V within 4.6 ns of a stop low (``bias_check``). After a stop high the drain current
       is under 0.1 uA and the output under -119 dBm at every corner, with the switch at 2.55 V at most.
     - ``idle`` with stop_high = 1 at every corner: idle_high_stable, idle_high_current, idle_high_vds.
   * - R14
     - Extraction is capacitance only, so the drawn straps' resistance is not simulated.
     - minor
     - Estimated series resistances in ``pa_core`` (sheet resistance times squares, written beside each): switch
       drain and source straps 0.04 ohm each, drain run 0.055 ohm, drv_last's output and its run to Cc 0.34 ohm.
     - ``pa`` on the extracted core with the estimates; without them pout is 0.11 dB higher at tt and 0.10 dB at
       ss_hot (``doc/crossings.md``, commit b9491aa).
   * - R15
     - H3 -26.7 dBc and H5 -30.3 dBc at the load, with no row in the specification.
     - minor
     - None: the specification limits H2 alone; H3 and H5 are printed by ``pa`` and stated in the README
       (-29.2 and -27.7 dBc at tt, -30.4 and -26.5 dBc at ff_cold, extracted core).
     - ``pa`` h3_dbc and h5_dbc, printed without a row.
   * - R16
     - Switch stress at ff with cap wcs, 0.88 V: vpeak 2.81 V in ``pa`` and 2.93 V in ``idle`` against the 3.0 V
       rating.
     - serious
     - The lower RL and the larger C1 lower the drain peak: 2.16 V at ff_cold and 0.88 V in ``pa`` (extracted core).
       At the ff, cap wcs crossing: 2.20 V in ``pa``, 2.19 V in ``idle`` and 2.71 V in ``vswr`` into 3:1
       (``doc/crossings.md``, commit b9491aa).
     - vds_max, vgd_max, idle_vds and idle_high_vds at every corner; the crossing table.
   * - R17
     - The H2 trap sat at 4.77 GHz, under the 2f band: -31.7 dBc on the top channel at ss_cold and -30.2 dBc at the
       ff, cap wcs crossing.
     - serious
     - Cm retuned with the TRAP node's parasitics and 50 pH of estimated return path: 4.90 GHz at typical caps.
       The cmim's +-10% moves it to 4.74 and 5.15 GHz, outside the 2f band (4.800 to 4.967 GHz) at both cap corners,
       so the band rows carry it: H2 -37.6 dBc or better at the band edges at every corner (extracted core).
     - ``h2_band`` at 2.400 and 2.4835 GHz at every corner; the crossing table.
   * - R18
     - Band tilt: output power fell 0.6 to 0.8 dB from 2.400 to 2.4835 GHz, to 5.14 dBm at ss_hot on the top
       channel, against the 1.0 dB ripple limit.
     - serious
     - Network centred on the band with C2 (entry 10): 0.23 to 0.51 dB between the edges over the four corners
       (extracted core), 0.51 dB at ss_cold, 0.01 dB over the 0.5 dB aim; the lowest edge power is 6.05 dBm at
       ss_hot.
     - ``pout_band`` at every corner; the ripple row follows with the model (pending).
   * - R19
     - Detector floor: with the PA off and the detector on, VDET - VREP is Vsg(I0) - Vsg(3 I0), which the
       formula P = ((VDET - VREP)/K)^2/100 reads as output power.
     - minor
     - None in the circuit: the floor is -85 to -96 mV, read as -2.2 to -1.2 dBm over the four corners
       (``det_transfer`` with no RF, extracted detector and schematic mux, ``signoff sim`` at each corner). The
       datasheet's test procedure treats readings under the floor as no output; the least output that a tester
       must read is 5 dBm.
     - ``det_floor`` (at most 0 dBm) at every corner; the datasheet's floor table.
   * - R20
     - Sequence: BIAS_EN rising with or before DRV_EN biases the switch with no drive; DRV_EN falling with BIAS_EN
       leaves the gate biased for an instant with the drive stopped.
     - serious
     - pa_ctrl raises BIAS_EN one clock after DRV_EN, and holds DRV_EN and DET_EN one clock after BIAS_EN falls;
       BIAS_EN is never high while DRV_EN is low. In the pa run the lags are 4.0 ns each at the bench's 250 MHz.
     - ``logic_bench`` (the bench around the model); the planted fault ``bias_with_drv``; ``pa`` prints
       bias_lag_ns and drv_lag_ns.
   * - R21
     - An enable unknown after reset, which d_cosim would hand to the analog blocks as a known level.
     - serious
     - Every output register is reset asynchronously, the reset is released on the clock, and the input
       synchronisers are reset by RST_N itself. Unknown states are judged in Icarus alone.
     - ``logic_reset`` (unknown_outputs).
   * - R22
     - EN, TEST_EN, TEST_SEL and RST_N arrive unrelated to the control clock.
     - minor
     - Two-stage synchronisers; the flow's constraints bound those inputs to one 4 ns clock period and take no
       hold check on them. Hold slack at the fast corner with the 5% derate is the smallest margin of the block.
     - ``flow_setup`` and ``flow_hold`` at the slow and fast corners.
   * - R23
     - Model against transistors at the slow corners: with Ron at 50 mV and an ideal turn-off, the model read
       0.69 dB high at ss_cold and 0.87 dB at ss_hot against the 0.5 dB limit.
     - serious
     - Two losses added from block runs: Ron's rise with the channel voltage (switch_rc at 50 mV and 0.2 V) at the
       switch's current, and the turn-off overlap from drv_edge's edge and gate levels (entry 25). At tt the
       model bench gives 0.012 dB on the extracted core.
     - ``model_agree`` and ``ripple`` at every corner; the planted fault ``trap_coil_swapped`` (ripple 1.42 dB at
       tt against 0.37).
   * - R24
     - Equal power slices give steps of only 0.4 to 1.9 dB, since output depends on width only through Ron.
     - serious
     - Weighted thermometer slices of 7, 3, 6 and 16 cells (cumulative 7/10/16/32). The transistors step far more
       steeply than the relation (a small slice's Ron rises fast), so 4/7/13/32 spans 12.1 dB at tt; three weights
       were tried (design failures, entry 33). Extracted core at tt: 3.71 / 5.93 / 8.23 / 10.37 dBm, steps 2.15 to
       2.29 dB, span 6.66 dB (``staircase``, ``signoff sim``).
     - ``staircase`` at every corner: ``step_spacing_typ``, ``step_spacing_top_typ``, ``step_span_typ`` at tt and
       ``step_spacing`` at every corner.
   * - R25
     - A shared replica bias with off slices' pull-downs on it drops vbias to about 0.45 V.
     - serious
     - One bias branch a slice, each today's branch scaled with its replica, opened by its own bias enable: no
       bias node is shared. The planned fix, one branch shared through a bias switch a slice, was built and failed:
       the hv PMOS that the switch must be rectified the gate's RF and settled slice 3 too slowly (design failures,
       entry 32). At the least step slice 0's vbias and gate mean move 0.42 and 0.75 mV from the full step's
       (extracted, tt, ``bias_check``, ``signoff sim``), at most 1.8 and 3.5 mV at ss_cold.
     - ``least_step_vbias`` and ``least_step_gate`` (``bias_check`` at every corner); the planted fault
       ``bias_slice_shared`` (slice 1's resistor on slice 0's vbias: 157.8 mV at tt on the deck of commit
       ea069a0).
   * - R26
     - Peak ceiling against the transients: the loss of drive added 0.36 to 0.39 V over pa's peak at ff_cold, and a
       3:1 load adds up to 0.55 V, against the 3.0 V rating.
     - serious
     - The retuned network's 3.88 nH feed leaves almost no drive-loss overshoot (pa 2.39 V, idle 2.39 V at ff_cold
       without C1). Into a 3:1 load that network reached 3.20 V, so C1 of 0.49 pF was added (2.73 V at ff_cold,
       design failures, entry 29). Figures of every corner are in the README.
     - ``vswr_vds`` and ``vswr_vgd`` (one ``vswr`` run a corner, eight phases), ``vds_max``, ``vgd_max``,
       ``idle_vds`` and ``idle_high_vds`` at every corner.
   * - R27
     - PWR synchronised bit by bit passes through a third step.
     - serious
     - pa_ctrl takes PWR only after two equal synchronised samples (the reset values do not count as one); a change
       while enabled moves one slice a clock edge.
     - ``logic_bench``: the cases 01-00-10 and 10-11-01 with the bits a clock apart; the planted fault
       ``pwr_single_sample`` (PWR on one sample), caught by each order alone; the reset test covers PWR.
   * - R28
     - The plan's new rows against the CI budget: eight VSWR phases a corner and more steps would bring 133 to 165
       whole-circuit runs.
     - serious
     - One ``vswr`` run a corner with the load's phase stepped along it; the extraction regrouped into the drawn
       instances (R31), which cuts a pa run from about 300 s to 70 to 115 s of CPU.
     - The CI wall time, recorded with each landing.
   * - R29
     - Standby with the control clock running draws current that d_cosim does not show.
     - minor
     - ``standby`` runs with CLK stopped and every enable low (0.083 uA at tt, 0.25 uA at ss_hot, extracted core).
       The logic's share comes from the flow: 40.2 uW clocked at 50 MHz and 0.008 uW stopped (OpenSTA on the routed
       pa_ctrl at the typical library, 1.2 V, 25 C).
     - ``standby_typ`` and ``standby_hot``; the ``flow`` bench prints logic_power_uw and logic_standby_uw.
   * - R30
     - DC budget of a nominal Class-E point: about 37 mA from the drain rail with 40.5 mW on the 1.2 V rail.
     - minor
     - The retune stays near 22 mA; pdc is 59.3 mW at tt. The 1.2 V rail is 37.3 mW against the 30 mW aimed at:
       three attempts (a narrower driver, a smaller Cc, a bias branch at half current) reached 30 mW only with drain
       efficiency under the 48% and 38% rows (design failures, entry 31). Listed in ``signoff/pending`` (rail_12v).
     - ``pdc`` at tt; pa prints p12_w.
   * - R31
     - A regrouped extraction that drops the fingers' junction areas turns the extracted figures optimistic.
     - minor
     - ``tools/regroup.py`` sums each instance's fingers' ad, as, pd and ps by Magic's convention, swapped for fingers
       drawn the other way, and keeps every capacitor. Coss at tt 1.4527 pF regrouped against 1.4567 pF flat.
     - ``tests/test_regroup.py`` (Coss of a small cell within 2% on both, a reversed finger, garbled and missing
       netlists); ``switch_rc`` on both netlists.
   * - R32
     - The trim retaken at each corner's own temperature and rails, while a part is trimmed once at test: an ff
       part's held step judged nowhere.
     - serious
     - The trim once at test is replaced by a step held in operation: the controller reads the detector through
       TEST, converts each reading with K and holds the lowest step whose estimate reaches T = 7.5 dBm, re-reading
       it (R42). The staircase reads TEST as the controller does and prints the held step at each corner's own
       temperature and rails: tt step 2 (8.23 dBm), ss_hot and ss_cold the full step (7.19 and 9.26 dBm), ff_cold
       step 1 (9.35 dBm) (extracted core, ``staircase``, CI run of commit 8ac94ee); the ff part hot with the
       low rails (x_ff_hot) holds the full step at 8.33 dBm (``make crossings``).
     - ``held_pout`` (at least 5 dBm), ``held_pout_typ`` (7 dBm at tt), ``held_det_err`` and ``held_de`` at every
       corner (``staircase``); the crossings' staircase.
   * - R33
     - A PWR step into a 3:1 load: a slice driven with its bias off for a clock, its gate near -0.5 V while the
       others keep the drain at 2.73 V.
     - serious
     - Slices 1 to 3 change their drive and bias enables on the same clock edge (one flop each); slice 0 keeps
       today's order. Today's EN fall, measured first on the committed core (ff_cold, 0.88 V, 315 degrees held,
       BIAS_EN 20 ns before DRV_EN): V(D,G) 2.58 V with the gate at -0.47 V (2.44 to 2.60 V as the fall moves
       over an RF cycle). As built, extracted, ff_cold: step down 2.75 / 2.45 V, step up 2.79 / 2.69 V (V(D,S) /
       V(D,G), slice 3's gate), EN fall 2.75 / 2.40 V.
     - ``vswr_vds`` and ``vswr_vgd`` (the worst slice gate) over the eight phases and the three segments at
       315 degrees; ``step_vds`` and ``step_vgd`` over the staircase.
   * - R34
     - The planted fault "an off slice's bias left connected" aimed at a bench that runs only the full step.
     - serious
     - ``bias_check`` runs the least step and then the full step in one run and prints slice 0's vbias and gate
       mean at both; the fault, as built on the sliced bias, draws slice 1's series resistor to slice 0's vbias.
     - ``least_step_vbias`` and ``least_step_gate`` at every corner; ``bias_slice_shared`` (157.8 mV against
       0.25 mV at tt, extracted, on the deck of commit ea069a0).
   * - R35
     - The trim's window at ff_cold between two steps fits by luck.
     - serious
     - No ceiling is set: the held step is the lowest whose estimate reaches T. At ff_cold the steps are 1.47 to
       1.84 dB apart (7.52 / 9.35 / 11.05 / 12.52 dBm) and step 1 is held at a margin of 1.63 dB; step 0's estimate
       is 0.17 dB under T, within the detector's error there, and were it held it gives 7.52 dBm, over both held
       rows (extracted core, ``staircase``, CI run of commit 8ac94ee). The staircase prints the margins
       of the held step and of the step under it.
     - ``staircase`` at ff_cold (``step_spacing``, ``held_pout``; held_margin_db and under_margin_db printed).
   * - R36
     - The planted logic fault passes a bits-a-clock-apart case taken in the direction of travel.
     - minor
     - The logic bench takes 01-00-10 (slice 1 must never turn off) and 10-11-01 (slice 3 must never turn on).
     - ``logic_bench``; ``pwr_single_sample`` run against each order alone on a copy: each fails.
   * - R37
     - An open bias switch's far terminal swings -0.5 to 1.35 V: an lv device there is overstressed.
     - minor
     - No bias switch: with a branch a slice, the node nearest the gate with an lv device on it is each slice's
       vbias, joined to the gate through the series resistor and held by its 2 pF share. The staircase prints it:
       -0.044 V lowest and 0.957 V highest over every corner (extracted, ``staircase``).
     - ``staircase`` prints vbias1..3 lowest and highest.
   * - R38
     - Settling 30 ns after a PWR change is tighter than logic and bias allow; a taken step reset to 0 makes the
       full-step benches climb.
     - minor
     - Settling is counted from the slice's last enable edge, with the deepest dip printed. While EN is low the
       starting step follows the taken PWR, and EN acts only once PWR is taken, so every full-step bench starts at
       the full step. Extracted (``staircase``, ``signoff sim``): at most 12.1 ns (ss_cold), dips at most 0.69 dB.
     - ``step_settle`` (at most 30 ns) at every corner; pa's ``settle``.
   * - R39
     - A Class-F variant on today's switch: the extracted drain's 2 pF is 10.9 ohm at 3f and 6.5 ohm at 5f, under
       the open circuit that Class-F needs at a load of tens of ohms.
     - serious
     - Planned for the Class-F variant: a smaller switch (slice 0's 7 cells or a switch of its own) with tanks that
       take up the drain capacitance; the calculator takes the drain capacitance and refuses a design whose drain
       impedance at 3f or 5f is under 3 RL. Not built; listed in ``signoff/pending``.
     - Planned: a calculator test refusing 1.62 pF at 0.8 V and 25 mW; the variant's ``load_net_ac`` printing the
       drain's impedance at f, 3f and 5f.
   * - R40
     - The variant's model rows: the model's fit reads the Class-E ladder's nodes, which a resonator with 3f and
       5f tanks does not have.
     - serious
     - Planned for the Class-F variant: its own model of its network and its own fit, counted in the CI budget.
       Not built.
     - Planned: the variant's model bench at tt; a fit test on an AC file with known element values.
   * - R41
     - CI's time: the faults phase lasts as long as its longest fault, and the model's fault reran the model bench
       at four corners (444 s of a 446 s phase); a least-step pa run in that bench would add to it.
     - serious
     - The model bench is two benches: ``model`` (the fit and a full-step pa run) and ``model_least`` (the fit and
       a least-step pa run). ``trap_cap_size`` is aimed at ``model_agree_typ``, the full step at tt alone, so that
       it reruns the fit and one pa run: 0.574 dB against 0.165 dB without it (model against the extracted core,
       ``model`` at tt). The least step adds 4 whole-circuit pa runs to the rows. The CI run of commit 8ac94ee took
       23.0 minutes, with a faults phase of 122 s whose longest fault is ``trap_cap_size`` (about 121 s). The
       Class-F variant stands in ``signoff/pending`` until it is counted in runs.
     - CI's wall time and the faults phase's time (README, section 2.2); ``trap_cap_size`` caught by
       ``model_agree_typ``.
   * - R42
     - A held step under a rail move: an ss part at -40 C with the high rails holds a low step; the rails then
       fall and the same step gives under 5 dBm.
     - serious
     - The controller re-reads the held step and steps up while the estimate is under T - h (T 7.5 dBm, h 0.5 dB,
       ``benches/power_control.inc``); the datasheet states T, h, the read interval and the moves of the rails
       and temperature a held step survives, from the model's frozen sweeps. As built (extracted core,
       ``make crossings`` at commit e2ee666, staircase at each corner's rails): x_ss_cold_hi holds step 1 at
       8.39 dBm (estimate 8.58 dBm); at ss_cold's rails that step gives 4.64 dBm with an estimate of 4.91 dBm,
       under T - h, so the re-read steps up; it stops at step 2, 7.00 dBm (estimate 7.17 dBm). ss_cold chosen
       afresh holds the full step.
     - ``make crossings`` (the rail-move case, outside CI, ``doc/crossings.md``); the model's ``frozen_temp`` and
       ``frozen_supply`` sweeps (``doc/model_sweeps.csv``).
   * - R43
     - The macro as ``pa_core`` without the coils: its pins would be the enables, not the datasheet's; the coils'
       terminals are not its ports; LVS would meet ``pa_core``'s ideal estimates; the runs to the coils add
       inductance that moves the trap by about 100 MHz.
     - serious
     - Planned for the macro: ``pa_ctrl``'s routed block and the load network's capacitors placed with the drawn
       blocks, the datasheet's pins and the coils' terminals on its edge; LVS against a netlist without coils
       and estimates; each coil run estimated as inductance and the trap retuned with it. Not built.
     - Planned: the macro's LVS and LEF checks; ``h2_reject`` and pa's H2 at the band edges with the run
       inductances.
   * - R44
     - Ideal capacitors in the blocks still to be drawn: ``gate_bias`` held Cbottom0..3 and ``test_mux`` an output
       estimate, which LVS refuses.
     - minor
     - Done: gate_bias, drv_front, test_mux and the load network's capacitors (``load_caps``) are drawn, each with
       its configuration (DRC, LVS, extraction, one row on the block alone), and every whole-circuit row simulates
       their extraction. The estimates left the blocks: Cc's bottom plates (118 / 51 / 101 / 270 fF estimated, 29.4
       / 12.0 / 21.4 / 54.2 fF extracted), C2's and Cm's (302 and 14 fF estimated, 128 and 8.3 fF extracted);
       test_mux's 50 fF is the run to the pad, ``Cwire_test`` in pa_core with the other runs between blocks. Cp
       grew from 36 to 37.8 um for the smaller bottom plates (design failures, entry 41).
     - LVS and the rows ``bias_core_pulldown``, ``front_load_edge``, ``mux_alone_settle`` and
       ``match_parasitic`` of the four configurations; the planted faults ``gate_bias_replica_open`` (LVS) and
       ``load_caps_shield`` (``match_parasitic``); every whole-circuit row of ``signoff/anaverra.toml``.
   * - R45
     - The Class-E/F design routine paper prints C5 in its Table III as 0.18 fF; its own resonance relation gives 0.176 pF for 1 nH
       at 12 GHz, so a test typed from the table fails a correct routine.
     - minor
     - Planned for the Class-F routine of the calculator: the known-answer test carries 0.176 pF and says why. Not
       built.
     - Planned: the calculator's test against Table III of the Class-E/F design routine paper, with C5
       at 0.176 pF.
   * - R46
     - The stretch efficiency is a full-step figure, while tt holds a lower step in operation.
     - minor
     - The datasheet gives the held step's drain efficiency beside the full step's and says that the stretch row
       (40% at tt) judges the full step. tt holds step 2 at 39.6% against 49.1% at the full step (extracted core
       with its seven blocks drawn, ``staircase``, CI run of commit 1a34936); ``held_de`` holds the held step to the specification's 22% at every corner.
     - ``staircase`` (``held_de`` at every corner); the datasheet's held-step table.

   * - R47
     - A planted fault in a drawn block's schematic alone is never simulated: the run takes the block's
       extraction, which no longer matches, and stops.
     - serious
     - Each fault on a drawn block patches its layout script and its schematic alike and rebuilds the extraction
       (``hold_resistor_long``, ``bias_slice_shared``, ``trap_cap_size``; design failures, entry 43).
     - The faults phase of ``signoff run signoff/anaverra.toml``: each fault caught by its row.
   * - R48
     - gate_bias is tall (254 um against the switch's 57 um): its GATE ports spread over about 145 um while the
       switch's G0..G3 lie within 28 um, so the gate runs that the macro draws converge and are longer than
       pa_core's 100 um estimate.
     - minor
     - Planned with the macro (R43): slice 3's two Cc halves side by side to shorten the block, and the gate runs
       extracted in place of pa_core's 20 fF estimates. Not built.
     - Planned: the macro's extraction, ``bias_check`` and ``pa`` on it.
   * - R49
     - TEST couples 17.7 fF to VDET and 17.4 fF to VREP inside the drawn mux (the transmission gates' interleaved
       strips).
     - minor
     - None: the detector's 0.75 pF hold capacitors take it, and the reads are DC after TM_SEL settles.
     - ``pa``'s detector error and ``det_transfer`` on the extracted mux.
   * - R50
     - drv_front's OUT swings 0.998 V of the 1.08 V rail into drv_last at ss_hot (92%).
     - minor
     - None: drv_last's predrivers restore the full rail; its edges are held by ``drv_edge`` and ``drv_load``.
     - ``front_load`` (its ``swing_v``, printed), ``drv_edge``.
   * - R51
     - gate_bias's hold node runs past the four slices' off-logic: its extraction carries 77 fF of wiring beside
       the 50 fF hold capacitor, so the hold node falls more slowly after the drive stops. The gate pull-down
       takes 6.08 ns at tt on the block alone against 4.58 ns with it and the switch on their schematics
       (``bias_core``, stop low, ``signoff sim --schematic``), and 5.96 to 7.14 ns in the macro (CI run of commit
       1a34936) against 4.48 to 5.75 ns with drv_front and gate_bias on their schematics (CI run of
       commit 8ac94ee).
     - minor
     - None: 2.9 ns of room under the 10 ns row at the worst corner. The shorter block of R48 shortens the run.
       XC4 could give up the wiring's share of the hold capacitance; it is kept, since the hold node's ripple with
       a smaller XC4 has not been run.
     - ``bias_check`` (pulldown, pulldown_mismatch), ``bias_core_pulldown``.

Read and not taken as binding: the hv model card's VDB_MAX of 1.6 V, which contradicts the process
specification's drain junction figures; the datasheet states it.
