# anaverra design failures

Each entry gives what failed, its cause and its fix. Runs are schematic-level ngspice runs at the corner named.

## 1. Switch turned on about 100 ps late
- **Failed:** with the switch as one 160-finger sg13_hv_nmos, the first network runs gave 4 to 5 dBm and a drain efficiency of 12 to 18%, with the drain still at 0.5 to 1 V when the gate rose.
- **Cause:** the hv NMOS model adds a fixed 35 ohm gate resistance (rgo) to each instance, whatever its finger count, so the channel followed the gate with a time constant of about 50 ps.
- **Fix:** the switch is written as separate unit cells of 10 fingers, as it will be drawn (24 cells, W 2400 um). Output rose to 8 to 9 dBm at 28 to 34% in the same exploratory runs.

## 2. Feed coil dropped the drain rail
- **Failed:** a coil model that put the whole Q-10 loss in series resistance gave the 7.5 nH feed 11.5 ohm, 0.2 V of DC drop and 17% efficiency.
- **Cause:** the loss of a Q-10 coil was taken as series resistance alone.
- **Fix:** the single-pi model, where Rs follows the geometry and the substrate branch takes the rest of the loss, and a 30 um track for the feed (5 nH, Rs 2.9 ohm).

## 3. Output power at ss_hot short of 5 dBm
- **Failed:** with W 1600 um and a gate divider proportional to the 1.2 V rail, ss_hot gave 3.6 dBm at 21.9%; with W 2400 um, 4.4 to 4.7 dBm.
- **Cause:** at 1.08 V the divider lowered Vb with the swing, so the gate's high level fell to 1.13 to 1.18 V, and the slow hot switch lost most of its overdrive.
- **Fix:** Vb from a diode-connected replica of the switch (Vb about Vth + 0.25 V), which holds the high level at 1.21 to 1.25 V across corners and keeps the low level 0.3 V under the threshold at ff_cold. ss_hot rose to 5.4 to 5.6 dBm at 31%.

## 4. Gate bias too slow at the slow corners
- **Failed:** settle_db was 0.16 to 0.22 dB at ss_hot and ss_cold (limit 0.05).
- **Cause:** at start-up the replica diode is off, so Cc charged only through the 330 ohm feed resistor, with a time constant of about 7 ns.
- **Fix:** 150 ohm feed resistor, 50 ohm series resistor and a 450 um replica. settle_db is 0.011 dB at ss_hot.

## 5. Loss-of-drive pull-down too slow at ss_hot
- **Failed:** after the faster bias, the gate was still at 0.23 V 13 ns after the drive stopped.
- **Cause:** the 80 um hv pull-down discharged the larger Cc and the bias capacitor with about 7 ns.
- **Fix:** three 80 um pull-downs; the gate is under 0.2 V 9.6 to 9.7 ns after the last drive edge at ss_hot and ss_cold.

## 6. Larger switch did not start at ss_hot
- **Failed:** a trial with W 3200 um and a twice larger driver left the gate at -0.2 to 0.5 V at ss_hot.
- **Cause:** the drive-activity detector's hold level stayed under the NAND threshold, so the bias never turned on.
- **Fix:** not taken; W 2400 um was kept.

## 7. Driver edges, duty and activity detector
- **Failed:** the edges slowed from 28 to 44 ps when the switch became unit cells; the gate duty was 55% at tt and 58% at ss_hot with edge-balanced stages; the activity detector's hold node sat at 0.46 V at ss_hot; the first pull-down took 12.3 ns at tt.
- **Cause:** a stiffer gate load; skews of four stages adding in one direction; a 2 um transfer switch with body effect; a 60 kohm discharge.
- **Fix:** larger last stages; unequal P/N ratios on the three smaller stages (49.8 to 51.0% duty); an 8 um transfer switch and 0.1 pF hold; a 25 kohm discharge.

## 8. Detector
- **Failed:** wide PMOS fingers lost drive; N = 4 made K fall 5% over amplitude; VDET settled too slowly after the mux turned; reads were slow and uneven at ss_cold.
- **Cause:** the model's behaviour with 40 um fingers; the follower's tips conduct in moderate inversion, where Vsg rises about 82 mV per e-fold of current rather than nVt; a 3.9 ns hold time constant; 3.5 kohm transmission gates at 0.55 V on a 1.08 V rail.
- **Fix:** 5 um fingers; N = 3; I0 150 uA with a 0.75 pF hold capacitor; transmission gates twice as wide and a gate reference at 0.05 V.

## 9. Coils that cannot be set to Q 10
- **Failed:** the 1.5 nH and 0.7 nH coils at w 11 um had a metal Q under 10 (8.6 and 6.7).
- **Cause:** small coils at narrow width; wide coils have the opposite limit, where Cox bounds how much loss the substrate branch can add.
- **Fix:** the geometry search keeps only geometries that can be set to Q 10 (the trap at 20 um, Lm at 16 um).

## 10. Output power at ss_hot short of 6 dBm (three attempts)
- **Failed:** 5.40 dBm at ss_hot, 0.4 dB over the 5 dBm limit before any extraction or drawn strap.
- **Cause:** the slow hot switch's Ron (2.3 ohm) and the network's coil loss at 105 C, where the coils' Q falls to about 7.8.
- **Attempt 1:** the switch as 32 cells of 90 um (W 2880 um) and the driver's last stages 1.2x, with the RL 15 ohm
  network: 5.85 dBm at ss_hot, 9.35 dBm at tt (schematic, `signoff sim ... pa --samples 0`).
- **Attempt 2:** the same with the network redesigned for RL 12.5 ohm (`pacalc design --power 29.5 --vdd 0.8 --ql 1.5
  --feed-l 6.16 --coil-r-series 2.0`: L2 1.22 nH, Lm 1.33 nH, Lt 0.56 nH; C2 at 0.75 of 15 pF): 6.43 dBm at ss_hot,
  10.12 dBm at tt, pdc 61.5 mW at tt; but 0.57 dB between the band edges at ss_cold.
- **Fix (attempt 3):** C2 at 0.68 of the calculator's value (10.2 pF), which centres the network on the band: 6.45 dBm at
  ss_hot, 10.17 dBm at tt, 0.23 to 0.47 dB between the band edges at the four corners (schematic). On the extracted
  core, with the drawn switch's 0.29 pF more drain capacitance, 6.30 dBm at ss_hot and 0.52 dB between the edges
  at ss_cold; C2 at 0.65 (9.75 pF) gives 6.49 and 6.05 dBm at ss_hot's band edges and 0.51 dB at ss_cold, and
  was kept. The tilt is set by L2's excess reactance more than by C2.

## 11. The larger driver starved the activity detector at start-up
- **Failed:** with W 2880 um and the 1.2x driver, the bias never turned on at ss_hot (hold node at 0.41 V, gate
  -0.19 to 0.55 V). After drv_front's inverter was made 1.2x (it had driven the larger predriver at a fanout of
  6.6, and DRV swung only 0.84 to 0.89 V), the bias still started 15 ns after BIAS_EN at ss_cold, and with the drawn
  drv_last it never started at ss_cold and 2.4835 GHz: the output was -7.6 dBm (extracted core, `pa`).
- **Cause:** while the pull-downs hold the gate at start-up, DRV swings only 0.9 V at ss_cold. The detector was a
  charge pump coupled from DRV's inverse and passed to the hold node by a PMOS gated by DRV, so its level followed
  DRV's swing and the transfer switch's threshold: 0.40 to 0.47 V at start-up, under the NAND's threshold (the NMOS
  threshold at ss_cold is about 0.5 V, so no NAND sizing could reach under it).
- **Tried and dropped:** a larger pump capacitor with the transfer switch's n-well on the hold node (the hold node
  then kept the pump's charge after the drive stopped low and never fell under the threshold); clock inverters to
  restore DRV's swing (too slow at ss_cold from a 0.8 V input); a NAND with N three times the P (the threshold cannot
  go under the NMOS threshold); a 50 fF kick from BIAS_EN into the hold node (0.47 V, still under the threshold).
- **Fix:** a switched-capacitor pump: a 50 fF bucket charges to VDD12 while DRV is high and shares its charge with
  the hold node while DRV is low. Its current, Cb VDD12 f, does not depend on DRV's swing; the hold level is about
  0.8 V at 1.08 V against 25 kohm. The bias now starts at ss_cold at 2.4835 GHz (`bias_check` at 2.4835 GHz:
  settle_ns 15.4, pulldown_ns 4.4, drawn drv_last and switch).

## 12. The pull-down was set by the bias capacitor
- **Failed:** pulldown_ns 8.3 to 9.7 at the slow corners, against 10.
- **Cause:** after a loss of drive, the gate pull-downs fought the replica's 2 pF bias capacitor through the 50 ohm
  series resistor until it drained through the replica diode; the NAND's output rose slowly into 0.75 pF of gates.
- **Fix:** an lv pull-down on the bias node, the NAND buffered by two inverters, a 50 fF hold capacitor.
  pulldown_ns 4.3 to 4.5 at the slow corners, 2.4 at ff_cold, 3.2 at tt (`bias_check`, drawn drv_last and switch).

## 13. Switch layout: shorted ports and a heavy drain
- **Failed:** the first LVS and extraction of the switch saw D, G and S shorted on the substrate net, with a Slt.c.M2
  DRC error; the first clean cut had 521 fF drain-source and 192 fF drain-gate wiring.
- **Cause:** the bottom source bar's Metal2 ran up to the top guard ring over the whole block; Metal2 ran the full
  length of every source and drain strip, over widened Metal1.
- **Fix:** each end bar reaches only its own side of the ring; each strip rises to Metal2 at one end only, with Metal1
  at 0.21 um. 260 fF drain-source and 167 fF drain-gate, for about 1.6% more Ron in Metal1.

## 14. Detector layout DRC
- **Failed:** Via4 arrays (V4.b1, 235 places), TopMetal1 beside the tap capacitors (MIM.e, TM1.b), a Metal3 via outside
  its track at R4 (M3.c1), and no room for a Via1 on the 0.26 um gate straps.
- **Cause:** arrays over 3x3 drawn at the 0.22 um space; a riser along the MIM edge and a notch between the riser and
  the top plates; the replica_gate track drawn on the wrong side of R4's riser; straps at minimum width.
- **Fix:** 0.29 um cut space for large arrays; the riser narrowed and moved 0.6 um from both MIMs, the bridge raised to
  the top-plate edge; the track rerouted; the straps widened locally at their vias.

## 15. drv_last layout DRC
- **Failed:** V1.b1, V2.b1 and V4.b1 at 3,487 places.
- **Cause:** via arrays larger than 3x3 drawn at the 0.22 um space.
- **Fix:** 0.29 um space in the gate-plate, mid and island arrays; the drain columns stay at 0.22 um, their neighbours
  being 0.32 um apart.

## 16. Runs on the extracted core too slow for CI
- **Failed:** an extracted drv_edge run took 22 minutes at tt against 1.5 at the other corners; idle at tt took over
  15 minutes; a pa run with all three blocks drawn took 460 s at tt.
- **Cause:** the default sparse solver filled in its matrix at tt (factoring 16.6 s against 0.05 s for the same
  steps at ss_hot); with 320 switch fingers, 418 driver fingers and their coupling capacitors, pa's 2 ps step limit
  and reltol 1e-4 made every step dear.
- **Fix:** KLU in the sign-off options (same figures); reltol 1e-3 and a 5 ps step limit in pa and idle: 199 s a pa
  run at tt, with output power 0.02 dB, H2 0.4 dB (at -46 dBc) and detector error 0.01 dB from the slow settings.

## 17. Switch off-state current at ff and 105 C (crossing)
- **Failed:** switch_rc ioff_ma 0.167 mA against 0.1 at the x_ff_hot crossing (ff, 105 C, 1.08/0.72 V), `make crossings`
  on commit 4fef56a; the locked corners give 0.008 mA at most.
- **Cause:** the hv threshold is lowest fast and hot, and the bench holds the gate at the fixed 0.35 V of ff_cold's
  low level plus a Cgd kick; the replica bias puts the low level at 0.30 V there.
- **Attempt 1:** the switch's L from 0.45 to 0.50 um, W kept (schematic runs, `signoff sim ... switch_rc --corner
  x_ff_hot --schematic` on the crossing configuration and `pa --corner ss_hot --schematic` at 0.72 V): ioff 0.082 mA at
  x_ff_hot, but Ron 2.66 ohm against 2.31 ohm at ss_hot and 5.80 dBm against 6.32 dBm there, under the 6.0 dBm that
  the ss_hot margin keeps.
- **Attempt 2:** L 0.48 um, W kept: ioff 0.104 mA at x_ff_hot (still over 0.1), Ron 2.52 ohm at ss_hot.
- **Attempt 3:** L 0.50 um with 36 cells (W 3240 um) to win the Ron back: ioff 0.093 mA at x_ff_hot, Ron 2.36 ohm and
  6.12 dBm at ss_hot (schematic), but Coss 1.33 pF against 1.18 pF on the schematic, which moves the drain further
  from zero-voltage switching (zvs_v 0.66 V against 0.52 V at ss_hot), 1.6 mW more on the 1.2 V rail at ss_hot, and a
  switch redrawn as 4 x 9 cells with a new gate tree.
- **Fix:** none taken. The only lever inside the switch is its length, and every length that meets 0.1 mA costs the
  ss_hot power margin or the drain capacitance that the nominal point needs; the row stays in `signoff/pending` with
  the figures above.

## 18. Flow stopped in the power grid
- **Failed:** the stock flow stopped at PDN-0185 for pa_ctrl (flow bench, ihp-sg13g2).
- **Cause:** at CORE_UTILIZATION 20 the core was 52.9 um wide, too narrow for the stock grid's TopMetal straps.
- **Fix:** a fixed die of 120 um and core of 80 um in `flow/config.mk`.

## 19. Flow reports empty when clean
- **Failed:** the flow bench could not parse a count from `5_route_drc.rpt` or `drt_antennas.log`.
- **Cause:** the flow writes both reports empty when there is no violation.
- **Fix:** the counts come from the route stage's metrics (`5_2_route.json`: DRC errors and antenna nets); both
  reports must still exist, or the bench fails.

## 20. Reset test saw every output unknown
- **Failed:** the Icarus reset test counted every output bit as x.
- **Cause:** Icarus left bits of an unpacked-array element undriven when they were connected to ports inside a
  generate loop.
- **Fix:** one flat packed vector of outputs in the testbench.

## 21. An unreset output passed the bench around the model
- **Failed:** with TM_SEL left out of the reset, the ngspice bench around the model still passed.
- **Cause:** d_cosim hands unknown Icarus outputs to ngspice as known levels.
- **Fix:** unknown states are judged by the Icarus reset test alone (logic_reset), which counted 39 unknown bits
  for that slip.

## 22. pa runs 1.8 times as long with pa_ctrl in the run
- **Failed:** a pa run on the extracted core at tt took 365 s of CPU with pa_ctrl through d_cosim against about
  200 s with PWL enables (22,175 time points against 15,874).
- **Cause:** the deck is 80 ns instead of 69 (two synchroniser stages and a reset synchroniser put DRV_EN at
  12.1 ns), and the 250 MHz clock's events and the bridges' 1 ps delays add time points.
- **Fix:** none; the CI time grows accordingly (recorded in the README).

## 23. Model output NaN at the operating point
- **Failed:** the Verilog-A model gave NaN for the output power and VDET at the operating point.
- **Cause:** sqrt(|Vout|^2) has an infinite slope at zero supply, which ngspice's source stepping passes through.
- **Fix:** a 1 uV floor inside the square root.

## 24. Network fit ran off at the slow corners
- **Failed:** the model's network fitted the load_net AC run within 5.8% at ss_hot and 5.5% at ss_cold.
- **Cause:** from the nominal values the descent ran to cd near 0 and l1 near 1e101 once the capacitors were 10%
  high.
- **Fix:** no element moves by more than a factor of 1.5 a step, and the fit starts from the capacitors at 0.9,
  1.0 and 1.1 of nominal and keeps the best.

## 25. Model against transistors: 0.57 to 0.87 dB high
- **Failed:** the model's output power was 0.57 dB over the transistors' at tt with the duty taken where the gate
  crosses the threshold (Idc 33.8 mA against 27.1); with the duty taken halfway up the overdrive ramp, 0.28 dB at
  tt, 0.005 at ff_cold, but 0.69 dB at ss_cold and 0.87 dB at ss_hot (model bench, extracted core).
- **Cause:** two losses were missing. The switch's resistance rises with the voltage across it (Ron at 0.2 V is
  1.31 to 1.48 times Ron at 25 mV over the corners, at the gate's high level), and the switch currents reach 50 to
  90 mA; and the channel turns off over 50 to 65 ps of gate fall at the slow corners while its current moves into
  C, which costs I_off^2 t_off^2 / (24 C) a cycle. Both grow at the slow corners, where the overdrive is lowest
  and the edges slowest.
- **Fix:** Ron(V) = Ron0/(1 - V/vk) with vk from switch_rc at 50 mV and 0.2 V, taken at the switch's current in a
  second and third pass of the Class-E solve, and the turn-off loss from drv_edge's edge and the gate levels. With
  the parameter files of the failing runs: -0.02, +0.20, +0.28 and -0.11 dB at tt, ss_hot, ss_cold and ff_cold
  (hand runs of the model against the same pa figures).

## 26. Extraction one instance a finger
- **Failed:** the extracted switch carried a tenth of its drawn gate resistance and turned on early (by hand, tt,
  50 ps gate ramp from 2 ohm into 12.5 ohm at 0.8 V, gate 50% to drain 50%: 38.0 ps flat extracted against 40.5 ps
  for the 32 schematic cells), and a pa run at tt took 300 s of CPU with 738 finger instances of the switch and
  drv_last.
- **Cause:** Magic writes one sg13_hv_nmos or sg13_lv instance a finger, and the hv model adds its fixed 35 ohm gate
  resistance to each instance.
- **Fix:** tools/regroup.py puts Magic's fingers back into the drawn PCell instances (count, w and ng of the
  schematic), sums their ad, as, pd and ps (swapped for fingers drawn the other way) and keeps every capacitor;
  `extracted` points at its netlists. The same deck gives 41.7 ps regrouped. switch_rc's Coss at tt is 1.4527 pF
  regrouped against 1.4567 pF flat (-0.3%), Ron equal; pa at tt on the regrouped core gives 10.06 dBm (+0.06 dB),
  DE 46.8% (equal), the 1.2 V rail 36.9 mW against 40.6 mW flat, in 100 s of CPU against 453 s flat (both on a
  loaded machine).
  `signoff extract` refuses a configuration whose `extracted` file does not exist yet, so Magic's netlists are
  written from `signoff/extract/drawn.toml`, which names no `extracted` key.

## 27. Network retune toward zero-voltage switching (three attempts)
- **Failed:** the drain was at 0.85 V when the gate crossed 0.65 V at tt (0.55 to 0.95 V over the corners), so C was
  dumped at every turn-on; H3 and H5 at the load were -29.0 and -27.0 dBc at tt (extracted core, `pa`).
- **Cause:** the extracted drain carries about 2 pF (Coss 1.46 pF, 167 fF to the gate, the coils' ports and C1),
  twice the calculator's C1 at 12.5 ohm. Zero-voltage switching with that C needs more swing current: the finite-feed
  Class-E relations at duty 0.45 to 0.5 ask for 28 to 45 mW at 0.8 V, with a feed of 1 to 3 nH. With Q-10 coils the
  extra circulating current costs more than the dumped charge (0.5 C V^2 f, about 1.8 mW at tt). The shunt arm of the
  L-network is inductive above 2f, so H3 and H5 passed.
- **Attempt 1 (zero-voltage switching first):** feed 1.6 to 2.6 nH, RL 12 to 19 ohm, C1 removed; bench of the switch
  schematic with an ideal gate pulse, the real coils and 0.29 pF for the extraction, at tt: zvs_v 0.13 to 0.29 V at
  drain efficiency 34 to 41% (the best 40.9% with the gate's on-time 20 ps shorter), pdrain 20 to 30 mW, vpeak 2.1 to
  2.3 V at 0.8 V, H3 -17 to -27 dBc. No drain efficiency of 50% was found under zvs_v 0.45 V in about 400 points.
- **Attempt 2 (efficiency first):** RL 18 to 21 ohm, feed 2.5 to 3.5 nH, the same bench: drain efficiency 50.4 to
  54% at zvs_v 0.55 to 0.98 V, with H3 at -22 to -25 dBc.
- **Attempt 3 (kept):** feed 3.9 nH, L2 1.85 nH with C2 15.1 pF, no C1, and a low-pass pi: Cp 1.94 pF at MATCH,
  Lm 1.96 nH, Cm 0.69 pF with Lt 1.35 nH resonant near 4.9 GHz. Extracted core, `pa` at 2.44 GHz: tt 10.37 dBm,
  DE 49.1%, zvs_v 0.84 V, vpeak 1.95 V at 0.8 V, pdrain 22.2 mW, 1.2 V rail 40.5 mW (pdc 62.6 mW), H2/H3/H5 -45.1,
  -40.6, -59.0 dBc; ss_hot 6.56 dBm, DE 36.0%, zvs_v 0.68 V, H2/H3/H5 -40.1, -40.2, -72.9 dBc. Schematic at tt:
  10.28 dBm, DE 45.8%, zvs_v 0.70 V, vpeak 2.14 V, H3 -37.4 dBc. The pi's fundamental cost in the switch bench: 0.2 to
  0.4 dB of output power at equal drain power (Cp's current through Lm, whose loss rises with its larger L).
- **Open:** zvs_v (0.3 V at tt, 0.45 V at every corner) and drain efficiency (50% at tt, 38% at ss_hot) are not both
  reachable with Q-10 coils and this switch; the network is kept at its efficiency.

## 28. Model's operating point failed at ss_hot
- **Failed:** with the retuned network, the model bench stopped at ss_hot: ngspice found no operating point for the
  compiled model ("Transient op failed, timestep too small"), so ripple and model_agree had no value there
  (`signoff run signoff/anaverra.toml`, regrouped core).
- **Cause:** the switch's on-voltage comes from the root of v^2 - vk v + 1.2 I Ron vk = 0, whose discriminant was
  clamped at zero by a hard max. At ss_hot the fitted vk (0.65 V) put the switch current at the clamp, where the
  square root's slope is infinite, and Newton's steps failed. With vk out of the model the point converged.
- **Fix:** a smooth floor on the discriminant, 0.5 (x + sqrt(x^2 + 1e-4)). The same decks at tt, ss_cold and ff_cold
  give the same output power to 1e-5 dB; ss_hot now converges at 7.56 dBm against 7.22 dBm on the transistors.

## 29. Switch over 3.0 V into a 3:1 load after the retune
- **Failed:** with no C1 capacitor of its own, the vswr run at ff_cold and 0.88 V put 3.20 V on the switch at 315
  degrees (2.82 V at 0 degrees), against the 3.0 V rating; 2.71 V before the retune (`signoff run`, regrouped core).
- **Cause:** the smaller drain capacitance and feed raised the drain swing into reactive loads.
- **Attempts** (regrouped core, `signoff sim ... vswr --corner ff_cold --at vdrain=0.88` and `pa --corner ss_hot`):
  the feed back at 5 nH, 3.02 V, DE 38.7% at ss_hot; C2 raised to 19.2 pF, 3.24 V; C1 of 0.29 pF, 2.89 V, DE 38.9% at
  ss_hot and 49.6% at tt, zvs_v 1.02 V at tt; C1 of 0.49 pF, 2.73 V, DE 38.9% at ss_hot and 49.2% at tt, zvs_v 1.12 V
  at tt, vpeak 2.13 V in pa at ff_cold.
- **Fix:** C1 of 0.49 pF (cmim 18 x 18 um), for 0.27 V of margin into 3:1. It moves the turn-on further from zero
  voltage, and drain efficiency rises at ss_hot, so the network is kept at its efficiency.

## 30. The model faults on the retuned network
- **Failed:** trap_coil_swapped (Lt from the pi coil's line) gave ripple 0.23 dB at tt, under the 1 dB it must
  break; a trap capacitor at Cp's size (36 um) tilted the band by 1.33 dB at tt and 1.18 dB at ff_cold, but the
  network fit missed by over 100% at ss_hot and ss_cold, so the ripple row had no value there and the fault check
  counted no catch (CI run of commit 91865b0).
- **Cause:** the pi's trap arm sits far above the band, so a wrong coil moves it further away from the band, not
  into it; a resonance near 3 GHz is outside the network fit's starting range.
- **Fix:** trap_cap_size draws Cm 30 um square (3.6 GHz): the fit holds at every corner (ripple 0.68 to 0.78 dB) and
  the model's agreement misses by 0.54 dB at tt and ff_cold (`signoff sim ... model` on the patched copy).
  trap_coil_swapped stays as a listed miss.

## 31. The 1.2 V rail over the 30 mW aimed at (three attempts)
- **Failed:** the 1.2 V rail draws 37.25 mW at tt (pdc 59.3 mW), against 30 mW aimed at.
- **Cause:** the driver's output stage takes 23.2 mW of it and its predriver 7.4 mW (current senses on drv_last's
  supply pins in the tt pa deck). By hand, most of that is the switch's gate charge through Cc, C V^2 f with the
  series capacitance of Cc and the gate; the senses did not split it. The bias branch takes 3.1 mW. Every cut in drive or gate swing raises Ron and
  slows the turn-off, and drain efficiency at ss_hot, 38.9% against its 38% row, falls first.
- **Runs:** copies of the run folders of `signoff sim signoff/anaverra.toml` at commit b9491aa (pa at tt and 0.8 V,
  pa at ss_hot and 0.72 V, drv_edge at ss_hot, idle at ff_cold and 0.88 V stopping low and high), with the
  instances edited in their cells. drv_last's regrouped extracted netlist was scaled in width and finger count,
  its wiring capacitors kept, and not redrawn. Idle peak is V(D,S) at ff_cold, 0.88 V, stop low / high.

  The attempts are listed in the next table.

  | attempt | 1.2 V rail at tt, mW | DE tt / ss_hot, % | pout ss_hot, dBm | zvs_v tt, V | vpeak tt, V | idle peak, V | drv_edge ss_hot, ps |
  |---|---|---|---|---|---|---|---|
  | as built | 37.25 | 49.2 / 38.9 | 7.27 | 1.12 | 1.76 | 2.12 / 2.22 | 50.4 |
  | 1: drv_last at 0.8 of its width | 34.92 | 48.5 / 37.8 | 7.03 | 1.14 | 1.74 | 2.10 / 2.23 | 56.2 |
  | 1: drv_last at 0.7 | 33.75 | 48.1 / 36.8 | 6.87 | 1.15 | 1.72 | 2.09 / 2.23 | 60.1 |
  | 1: predriver alone at 0.7 | 36.45 | 48.8 / 38.2 | 7.15 | 1.15 | 1.75 | 2.11 / 2.22 | 54.2 |
  | 2: Cc two thirds (2 x 63 um) | 34.85 | 48.2 / 37.8 | 7.02 | 1.07 | 1.74 | 2.10 / 2.10 | 48.0 |
  | 2: Cc two thirds, drv_last at 0.8 | 32.58 | 47.6 / 36.8 | 6.81 | 1.08 | 1.72 | 2.09 / 2.09 | 53.4 |
  | 3: bias branch at half current (R1 8.6 um, replica 230 um) | 35.93 | 49.0 / 38.8 | 7.22 | 1.12 | 1.75 | 2.11 / 2.30 | 50.3 |
  | 3: the same, drv_last at 0.9 | 34.79 | 48.8 / 38.4 | 7.12 | 1.11 | 1.74 | 2.10 / 2.30 | 53.2 |
  | 3: the same, Cc two thirds, drv_last at 0.7 | 30.16 | 46.9 / 35.8 | 6.62 | 1.09 | 1.70 | 2.07 / 2.16 | 57.1 |
  | 3: the same, Cc two thirds, drv_last at 0.6 | 28.93 | 46.3 / 34.6 | 6.36 | 1.10 | 1.68 | 2.05 / 2.16 | 62.5 |

- **Open:** 30 mW is reached only with drain efficiency under the project's rows (48% at tt, 38% at every corner). The
  best point that keeps every row, 34.8 mW (bias branch at half current with drv_last at 0.9), leaves 0.4 points
  over the 38% row at ss_hot before mismatch and the crossings, and the doubled R1 sets a start-up time constant of
  about 6 ns by hand (300 ohm into Cc and the bias capacitor, against the 4 ns of R5; pa's settle_db at tt rose from
  0.0002 to 0.0027 dB). It is not taken: drv_last is redrawn as slices for the power steps, where the rail falls
  with the step. rail_12v stays in `signoff/pending` with 37.25 mW.

## 32. One bias branch shared through a switch a slice
- **Failed:** with the switch in four slices, one replica bias branch fed every slice's series resistor through a
  bias switch a slice (slices 1 to 3), closed with the slice's bias enable, so that an off slice's pull-down does not
  load vbias. pa at tt on the schematics, all slices on, gave 9.38 dBm against 10.37 dBm for the unsliced circuit
  (exploration deck with PWL enables, schematics of the sliced blocks, pa's measurements).
- **Cause:** the switch sits between vbias (0.8 V) and a far terminal that follows the gate, so no lv device may sit
  there; an hv NMOS with a 1.2 V gate passes no 0.8 V, and an hv PMOS with its well on VDD12 has 11.5 kohm per
  20 um at tt (54 kohm at ss, -40 C; body effect), so the PMOS went in a well of its own on vbias (2.7 kohm per
  20 um at tt, 6.3 kohm at ss, -40 C; operating-point runs). Barely on, it conducts more while its far terminal is
  over vbias than under: it rectified the gate's 0.45 V of RF and left the slices' gate means at 0.56 to 0.63 V
  against vbias 0.80 V. A capacitor on the far terminal (0.25 pF a cell) brought the means back to within 5 mV and
  the output to 10.52 dBm, but the PMOS, saturated near 0.5 mA with its 0.8 V gate drive, charged slice 3's Cc so
  slowly that its gate was at 0.58 V 11 ns after its enable and pa's settle figure at tt was 0.049 dB against the
  0.05 dB row.
- **Fix:** one bias branch a slice: today's top switch, resistor, replica, bias capacitor, series resistor and vbias
  pull-down, scaled by the slice's share of the replica (100, 40, 80 and 230 of 450 um). Each slice's enable opens
  its own branch, no node is shared, and no device sits between a bias and a gate. pa at tt on the schematics:
  10.41 dBm, drain efficiency 49.0%, settle 0.002 dB (`signoff sim ... pa --schematic`). The planted fault that
  guards the slices' independence draws slice 1's series resistor to slice 0's vbias (bias_slice_shared).

## 33. Step weights (three attempts)
- **Failed:** the relation of R24, P ~ (1 + 1.365 Ron/RL)^-2 with Ron = 1.5 ohm x 32/n, gives 4/7/13/32 cells about
  5.9 dB of span at tt. The transistors step much more steeply: a small slice's gate swing and Ron rise faster than
  in the relation, and 4/7/13/32 spans 12.1 dB with a 5.1 dB bottom step.
- **Runs:** copies of the pa run folders of `signoff sim signoff/anaverra.toml` at commit b9491aa (extracted core) with
  only n of the switch's 32 cells on the gate (the rest with their gates on the source), drv_last's two stages, Cc,
  the series resistor and the pull-downs scaled by n/32, the bias branch unchanged. Output at 2.44 GHz, dBm:

  | cells on | 3 | 4 | 5 | 6 | 7 | 8 | 10 | 12 | 13 | 14 | 16 | 20 | 32 |
  |---|---|---|---|---|---|---|---|---|---|---|---|---|---|
  | tt | -4.97 | -1.77 | 0.33 | 1.92 | 3.31 | 4.31 | 5.83 | 6.91 | 7.34 | 7.70 | 8.29 | 9.13 | 10.35 |
  | ss_hot | -13.69 | -8.04 | -5.22 | -3.38 | -1.83 | -0.63 | 1.16 | 2.51 | 3.04 | 3.50 | 4.30 | 5.46 | 7.27 |
  | ff_cold | -0.45 | 2.48 | 4.46 | 5.94 | 7.12 | 8.00 | 9.27 | 10.09 | 10.41 | 10.68 | 11.08 | 11.66 | 12.48 |

  The weights tried, from the table (steps from the least step up, dB):

  | attempt | cumulative cells | steps at tt | span at tt | steps at ff_cold | result |
  |---|---|---|---|---|---|
  | 1 | 4 / 7 / 13 / 32 | 5.08 / 4.03 / 3.01 | 12.12 | 4.64 / 3.29 / 2.07 | two steps over 3.5 dB |
  | 2 | 8 / 12 / 16 / 32 | 2.60 / 1.38 / 2.06 | 6.04 | 2.09 / 0.99 / 1.40 | a step under 1.5 dB |
  | 3 | 7 / 10 / 16 / 32 | 2.52 / 2.46 / 2.06 | 7.04 | 2.15 / 1.81 / 1.40 | taken |

- **Fix:** slices of 7, 3, 6 and 16 cells. The staircase bench measures the steps as built at every corner, with
  pa_ctrl in the run.

## 34. Staircase printed figures from a late edge or a short run
- **Failed:** on the staircase's stub core, PWR's fifth change made 8 ns late still printed every figure, with
  settle_u2_ns at 51.4 ns read from the previous segment's edge. A run cut to 280 ns printed pout_up_s3_dbm as -inf.
- **Cause:** a failed `meas` keeps the value of the name it would set, so the edge read for a segment could be the
  segment before's. A window that runs past the end of the run is measured by ngspice over the part that exists,
  with no error.
- **Fix:** each edge read starts from a placeholder that fails the run when left, every window's end is checked
  against the run's last point, and the single print happens only when both checks pass. The same guards hold the
  detector reads added for the held step (TM_ON, TM_SEL and the VREP window). `tests/test_staircase.py` has a late
  edge in the up pass and a VREP window past the run, and both print nothing.

## 35. Logic bench stalled when the model drew the 1.2 V rail's current a step
- **Failed:** with the model drawing the 1.2 V rail's current from the slice enables, the logic bench (pa_ctrl in
  Icarus with the model) stopped on a time step too small at the first PWR change.
- **Cause:** the enables' thresholds sit at half the 1.2 V rail, and the rail came through 0.5 ohm and 0.5 nH; the
  current step rang the rail under ground, which moved the enables, which moved the current.
- **Fix:** the logic bench's 1.2 V rail comes through 0.5 ohm alone; the drain rail keeps its 0.5 nH. The whole
  circuit's benches keep their bond-wire inductances.

## 36. The model's drive fit from separate rails a block
- **Failed:** the first `drv_steps` run gave each block its own ideal 1.2 V rail, and the full step's duty came out
  at 49.8%, away from the `drv_edge` run that the model's full step had been fitted on.
- **Cause:** in `drv_edge` and in the whole circuit the blocks share one rail through 0.5 ohm and 0.5 nH; its droop
  sets the duty and the gate levels. Separate ideal rails removed the droop.
- **Fix:** one shared rail as in `drv_edge`, with a zero-volt source a block to read each block's current.

## 37. The model's detector read high at low output
- **Failed:** the model's detector, a square-law relation above a floor, read 0.2 to 0.5 dB over the block's own
  transfer at the lower steps (model against the block's own run at the same RFOUT peaks).
- **Cause:** the detector's diode leaves its square-law region over the range of the steps (3 to 12.5 dBm); one
  relation fitted at the full step does not follow it down.
- **Fix:** the model carries the block's measured transfer: VDET - VREP at RFOUT peaks of 0 to 1.5 V in 0.3 V
  steps (`det_model`), joined by straight lines, the first point being the floor with no output. Each corner's
  table is read from that corner's run.

## 38. The model's held step at ss_cold (three attempts)
- **Failed:** the model bench holds step 2 at ss_cold (model 7.43 dBm, estimate 7.70 dBm), where the transistors
  hold the full step (`staircase`: step 2 at 7.00 dBm with an estimate of 7.17 dBm, under T = 7.5 dBm). The other
  three corners agree (tt 2, ss_hot 3, ff_cold 1). Model runs (`signoff sim` of the model bench at each corner, the
  model of commit b1d86bd) against the extracted core's staircase.
- **Cause:** at ss_cold step 2 sits 0.50 dB under T in the transistors and the model's step 2 0.43 dB over theirs;
  the model's other steps there are within 0.47 dB. Where the error comes from within the model's lower steps was
  not found: each change below moved ss_cold's step 2 only with the typical corner's figures.
- **Attempts:**

  | attempt | change | ss_cold step 2, model, dBm | held at ss_cold | cost |
  |---|---|---|---|---|
  | 1 | the channel's loss weighted by each step's share of the drain current | 7.36 to 7.39 | 2 | none |
  | 2 | the full step's gate level at every step and corner | under T | 3 | tt step 1 0.71 dB low |
  | 3 | the gate edge's time constant times 1.5 | under T | 3 | tt full step 0.33 dB low |

  Attempts 2 and 3 were tuned on the whole circuit's answer and moved the typical corner's figures the wrong way;
  none is taken.
- **Open:** listed in `signoff/pending` as `model_held_step_ss_cold`. The held step is judged on the transistors
  (`staircase`); the model's held-step sweeps are records, and at ss_cold they start one step under the transistors'.

## 39. A comparison in an ngspice `let` was taken as a redirection
- **Failed:** a guard in the staircase's control block written with `>` did not compare: ngspice took the line's
  `>` as output redirection.
- **Cause:** in an ngspice control line `>` and `<` redirect output and input.
- **Fix:** comparisons in the control blocks use `gt`, `lt`, `ge` and `le`.

## 40. gate_bias: DRV0 open at the pump's gates
- **Failed:** LVS of the first drawn gate_bias: DRV0 did not reach the drive-activity pump's gates (XM2, XM3, XM5).
- **Cause:** the DRV0 tab that feeds the pump started at the edge of the widest Cc plate (slice 3's), while slice
  0's plate is narrower, so the tab ended short of slice 0's DRV0.
- **Fix:** the tab starts at slice 0's own plate (`layout/gate_bias.py`); LVS matches (72 devices, 14 ports).

## 41. The drawn bottom plates at a third of their estimate: the trap's rejection at ff_cold
- **Failed:** with the load network's capacitors drawn (`load_caps`), `h2_reject` read 20.96 dB at ff_cold against
  its 21 dB (23.13 dB before); `load_net_ac` on the extracted capacitors.
- **Cause:** the network was tuned with 302 fF estimated for C2's bottom plates on MATCH (2% of C2); the drawn
  Metal5 plates give 105 fF to VSS and 22 fF to SERIES, 128 fF in all (Metal5 to substrate is about 7 aF/um2). MATCH
  lost 174 fF of the 2.25 pF it was tuned with; each 100 fF less on MATCH costs 1.07 dB of rejection at ff_cold
  (`load_net_ac`, Cp at 36 and 37.8 um).
- **Fix:** Cp from 36 to 37.8 um (1.95 to 2.15 pF), so that MATCH again carries 2.25 pF: 23.07 dB at ff_cold. The
  `load_caps` configuration's row `match_parasitic` holds MATCH's parasitic within 30 to 200 fF, each bound at
  half the margin of the row it protects (`h2_reject` below, `de_nominal_typ` above: 0.57 point of drain
  efficiency at tt per 100 fF, two schematic pa runs at tt).

## 42. The drawn capacitors simulated from their schematic in every bench
- **Failed:** the first cut made `load_caps` a cell instantiated inside the cell `load_net`; every bench still
  simulated `load_caps` from its schematic (the run's `cells.spice` named no extraction for it), with no bottom
  plates at all: `h2_reject` read 18.3 dB at ff_cold.
- **Cause:** signoff replaces a cell by its extracted netlist where a deck's own text reaches the cell's file, not
  for a cell used inside another cell's file.
- **Fix:** `circuit/load_net.spice` is a plain file, no cell, that includes the coils (the cell `load_coils`) and
  `load_caps` and joins them in `load_net`; the benches keep their netlist, and `cells.spice` of a pa run names
  `load_caps` as extracted. `tools/model_fit.py` reads the file in.

## 43. Faults on a drawn block planted in its schematic alone
- **Failed:** with gate_bias drawn, `hold_resistor_long` and `bias_slice_shared` patched `circuit/gate_bias.spice`
  only; their runs stopped with "not an extraction of this cell", so the row was not measured, which is no catch.
- **Cause:** every whole-circuit run simulates the drawn block's extraction, which must match its schematic.
- **Fix:** each patch changes the layout script and the schematic alike, and its `[[fault]]` rebuilds the
  extraction (`build = "make build/regrouped/gate_bias.spice"`), as `trap_cap_size` does for `load_caps`.

## 44. Finger widths off the layout grid
- **Failed:** regrouping gate_bias: XM1_1 and XM1_2 (16 um over 3 fingers, 32 um over 6) fitted no instance; in
  drv_front, XM5 (62 um over 12 fingers) would not match in LVS or regroup.
- **Cause:** the PCell cuts a finger to the kit's 5 nm grid (5.333 um drawn as 5.33 um); the schematic's width
  divided by its fingers is off the grid.
- **Fix:** `tools/regroup.py` compares a finger as the PCell draws it (w/ng cut to 5 nm; two tests); XM5 is 62.04 um
  (5.17 um fingers), the next size on the grid.

## 45. DRC on the first drawn test_mux and load_caps
- **Failed:** test_mux: M1.e, a gate-enable lane 0.20 um from XM17's 0.37 um wide gate strip over more than 1 um
  (0.22 um needed); load_caps: TM1.b, Cp's TopMetal1 landing 1.22 um from C2a's top plate (1.64 um needed).
- **Cause:** the lanes were spaced for narrow Metal1; the landing kept only the MIM's own 0.6 um spacing.
- **Fix:** the five middle lanes moved up 20 nm; the landing starts 1.64 um past the top plate.

## 46. Block benches that measured nothing or the wrong edge
- **Failed:** `bias_core` printed no figure at first; later it read a gate that was never pulled down as 0 ns, so
  a hold resistor ten times too long passed. `load_caps_ac` stopped on `p_match[0]`.
- **Cause:** `linearize` opened a new plot in which the measures did not exist; a `.param` written with spaces hid
  `stop_high` from signoff's check that the deck uses its parameters; the last fall through 0.2 V came during
  start-up, before the drive's last edge, and was clamped to 0; ngspice refuses to index a one-point AC vector.
- **Fix:** `bias_core` linearizes first and measures in that plot, writes its parameters without spaces, and gives a
  gate still over 0.2 V at the end the run's whole 12 ns from the edge (the long hold resistor reads 12.18 ns);
  `load_caps_ac` takes the value with `let ... = real(...)`.

## 47. drv_load's input ramps were not drv_front's
- **Failed:** `benches/drv_load.sp` said its 50 ps input ramps were slower than drv_front's edges; they are faster
  (a 50 ps ramp is 30 ps from 20 to 80%, drv_front's edges into drv_last are 45 to 71 ps).
- **Cause:** the claim had not been measured.
- **Fix:** drv_last's edge at ss_hot is 51.7, 51.3 and 50.5 ps from 50, 100 and 150 ps ramps (schematic gate_bias
  loads), so the row stands; the comment says so, and drv_front has its own row (`front_load_edge`, drawn drv_last
  as its load).

## 48. bias_check read a gate never pulled down as a negative time
- **Failed:** with the planted long hold resistor on the drawn gate_bias, `bias_check` printed pulldown_ns =
  -19.2 ns at ff_cold (the gates ending at 0.79 V, never pulled down); signoff failed the row only because the
  figure was negative (`signoff run --only faults`).
- **Cause:** the gate's last fall through 0.2 V was during start-up, before the last drive edge (the gate's low
  level while driven is about 0.3 V), and the bench took the time from the edge to that fall; `bias_core` had the
  same flaw (entry 46).
- **Fix:** as in `bias_core`: a fall before the edge gives 0 where the gate ends under 0.2 V, and a gate that ends
  over 0.2 V gives the run's whole span from the edge (13.7 ns); a test on the stand-in (`test_gate_never_pulled_down`)
  holds it, and fails on the old deck (0.014 ns).

## 49. Two layouts built at once removed each other's files
- **Failed:** with three faults on drawn blocks, the faults' builds ran side by side; `trap_cap_size`'s build of
  load_caps stopped in the kit's PCell library with "No such file or directory: /tmp/bondpad_code_pre.py", so the
  fault could not run (`signoff run --only faults`).
- **Cause:** the kit's PCell library writes each preprocessed module under the temporary folder by a fixed name and
  removes it after loading; another layout script loading at the same time removed it first.
- **Fix:** the Makefile runs each layout script with a temporary folder of its own (TMPDIR).

## 50. DRC: EN's strip too close to IN's plate in drv_last
- **Failed:** drv_last, slices 0, 2 and 3: M1.e, EN's 0.37 um wide Metal1 strip over N on EN's gate contacts 0.20 um
  from IN's Metal1 plate (2.9 um wide) over runs of 2.3 to 7.9 um (0.22 um needed), at (13.6, 86.35), (86.175, 86.35)
  and (143.5, 86.35); slice 1's run is under 1 um. The sign-off DRC passed the block: the kit's M1.e check compares
  Metal1 with its own wide part, and reports nothing where both lines are wide.
- **Cause:** IN's plate was spaced from EN's strip by M1.b's 0.18 um space of narrow lines (with 20 nm to spare).
- **Fix:** EN's strip ends 0.10 um over the gate contacts instead of 0.15 um, and IN's plate keeps its place,
  0.25 um above (`M1_WIDE_SP` in `layout/drv_last.py`). The kit's KLayout deck with its full rule set (density
  left out) finds no error in drv_last or drv_front, and a space check of Metal1 under 0.22 um beside lines over
  0.3 um wide, over runs of more than 1 um, finds none in any of the seven drawn blocks.
