# anaverra

anaverra is a 2.44 GHz Class-E power amplifier hard macro in IHP SG13G2 for an industrial wireless sensor chip.
It delivers at least 7 dBm into 50 ohm from a 0.8 V drain rail over the 2.4 GHz ISM band, supply and
temperature, and has a DC test mode: a peak detector and its replica, read at a test pin by a production tester.
Every block is a transistor-level ngspice subcircuit on the kit's models; the switch, the driver's last stages and
the detector are drawn with the kit's PCells and signed off on their extracted netlists; the coils are generated
single-pi models outside the drawn core.

## 1. Block diagram

The driver squares the 50 ohm RF input and drives the switch's gates through coupling capacitors; each gate's
mean is set by a replica of the switch. The switch, the driver's last stages and the gate bias are in four
thermometer slices of 7, 3, 6 and 16 cells, so that PWR[1:0] sets the output in four steps; slice 0 is on whenever
the PA is. The load network shapes the drain voltage, traps the second harmonic, filters the third and fifth, and
matches to 50 ohm.

```
            VDD12 (1.2 V)                                              VDRAIN (0.8 V)
              |                                                           |  Cdec
RFIN --[drv_front]--+--[drv_last slice k: NAND(DRV_EN_k), taper]-- Cc_k --+ GATE_k    coil_feed (L1, 3.9 nH)
 50 ohm  NAND(DRV_EN0) |   k = 0..3 (7, 3, 6, 16 cells)                    |              |
                       |   activity detector on slice 0's drive            |  DRAIN ---+- L2 -- C2 -+- Lm -+-- RFOUT --> pad, 50 ohm
                       |   gate_bias slice k: replica bias, BIAS_EN_k,     |    |      C1          Cp     Cm
                       |   hv pull-down                                    +--[switch slice k: sg13_hv_nmos cells]  Lt (trap near 4.9 GHz)
                                                                                VSS                  |
               detector: PMOS peak follower + hold C -> VDET --+                                    VSS
                         replica follower at 3 x current -> VREP --+--[test_mux]-- TEST (tester at DC)

CLK RST_N EN PWR[1:0] TEST_EN TEST_SEL --[pa_ctrl]--> DRV_EN[3:0] BIAS_EN[3:0] DET_EN TM_ON TM_SEL
```

The macro's ports are listed in the next table.

| port | direction | what it is |
|---|---|---|
| RFIN | in | RF drive, 2.4 to 2.4835 GHz, 0 to 1.2 V square wave from 50 ohm |
| RFOUT | out | output into 50 ohm (the pad is the integrator's) |
| TEST | out | DC test pin: VDET or VREP with TEST_EN high, floating otherwise |
| VDRAIN | supply | drain rail, 0.8 V (0.72 to 0.88 V) |
| VDD12 | supply | 1.2 V rail (1.08 to 1.32 V): driver, bias, detector, logic |
| VSS | ground | |
| CLK | in | control clock, up to 250 MHz (50 MHz nominal); may stop in standby |
| RST_N | in | reset, low active: every enable low at once, released on the clock |
| EN | in | PA on; acts only once PWR has been taken after reset |
| PWR[1:0] | in | power step, 3 the full step, 0 the least; taken after two equal synchronised samples |
| TEST_EN, TEST_SEL | in | test mode on; TEST_SEL 1 reads VDET, 0 reads VREP |

The blocks are listed in the following table.

| block | file | ports |
|---|---|---|
| driver front | `circuit/drv_front.spice` | IN EN OUT VDD12 VSS |
| driver last stages | `circuit/drv_last.spice` | IN EN0..EN3 OUT0..OUT3 VDD12 VSS |
| gate bias | `circuit/gate_bias.spice` | DRV0..DRV3 GATE0..GATE3 BIAS_EN0..BIAS_EN3 VDD12 VSS |
| switch | `circuit/switch.spice` | D G0 G1 G2 G3 S |
| load network | `circuit/load_net.spice` (coils in `circuit/coils/`) | DRAIN OUT VDRAIN VSS |
| detector | `circuit/detector.spice` | RFOUT VDET VREP DET_EN VDD12 VSS |
| test mux | `circuit/test_mux.spice` | VDET VREP TEST TM_ON TM_SEL VDD12 VSS |
| analog top | `circuit/pa_core.spice` | RFIN RFOUT TEST VDRAIN VDD12 VSS DRV_EN0..3 BIAS_EN0..3 DET_EN TM_ON TM_SEL |
| control logic | `rtl/pa_ctrl.sv` | clk rst_n en test_en test_sel pwr[1:0] to drv_en[3:0] bias_en[3:0] det_en tm_on tm_sel |

## 2. Results

The figures below are from `signoff run signoff/anaverra.toml` in the CI run of commit 111e42e (`.ci/run` on a clean
clone, 8 cores; SIGNOFF PASS: 63 of 63 rows, 7 of 7 faults caught). pa_ctrl acts in every whole-circuit run except `vswr` and `standby`, whose enables are PWL sources;
every whole-circuit bench but `staircase` runs the full step, PWR = 3 (`standby` with every enable low). The
transistor figures are on the extracted core: all seven drawn blocks (drv_front, drv_last, gate_bias, the switch,
the load network's capacitors `load_caps`, the detector and test_mux) are simulated from their extracted netlists,
regrouped into the drawn instances (capacitance only, with pa_core's estimated metal resistance and wire loads
between the blocks), while the coils (`load_coils`) stay lumped models; signoff labels the whole-circuit rows "on the
schematic" because the coils have no layout. The model rows come from the `model` and `model_least`
benches, the Verilog-A model with parameters fitted to each corner's block runs. Each corner runs at its own rails (tt 1.2/0.8 V
27 C, ss_hot 1.08/0.72 V 105 C, ss_cold 1.08/0.72 V -40 C, ff_cold 1.32/0.88 V -40 C) and at 2.44 GHz unless a row
says otherwise; the peak voltages and the 3:1 load are at the 0.88 V drain rail.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| output power, dBm | >= 7 at tt, >= 5 | 10.36 | 7.24 | 9.30 | 12.51 | extracted core, `pa` |
| drain efficiency, % | >= 30 at tt, >= 22 | 49.1 | 38.6 | 52.3 | 58.1 | extracted core, `pa` |
| peak drain voltage at 0.88 V, V | <= 3.3 | 1.94 | 1.64 | 1.89 | 2.14 | extracted core, `pa` |
| second harmonic at the load, dBc | <= -30 | -47.9 | -48.8 | -47.6 | -37.1 | extracted core, `pa` |
| detector error, worst of 0.72/0.8/0.88 V, dB | <= 1.0 | 0.028 | 0.26 | 0.27 | 0.40 | extracted core, `pa` |
| detector error, 10 mismatch samples at 0.72 and 0.88 V, dB | <= 1.0 | 0.12 | | | | extracted core, `pa` |
| total DC power, mW | <= 70 at tt | 60.2 | | | | extracted core, `pa` |
| output after loss of drive, dBm | <= -40 | -133 | -163 | -150 | -133 | extracted core, `idle` |
| power ripple over the band, dB | <= 1.0 | 0.19 | 0.16 | 0.26 | 0.17 | model, `model` |
| model against transistors, dB | <= 0.5 | 0.17 | 0.08 | 0.09 | 0.29 | model and extracted core, `model` |
| stretch: drain efficiency at tt, full step, % | >= 40 | 49.1 | | | | extracted core, `pa` |
| held step (section 2.1) | | 2 | 3 | 3 | 1 | extracted core, `staircase` |
| output power at the held step, dBm | >= 7 at tt, >= 5 | 8.24 | 7.24 | 9.31 | 9.36 | extracted core, `staircase` |
| drain efficiency at the held step, % | >= 22 | 39.6 | 38.6 | 52.3 | 42.0 | extracted core, `staircase` |
| detector estimate's error, worst step of 5 dBm or more, dB | <= 0.5 | 0.13 | 0.31 | 0.25 | 0.36 | extracted core, `staircase` |

The logic and its flow are judged once (`logic` and `flow`, same run), as the next table gives.

| figure | limit | value | source |
|---|---|---|---|
| failed checks of the self-checking bench around the model | 0 | 0 | pa_ctrl in Icarus through d_cosim, the compiled model, `logic` |
| outputs unknown after reset | 0 | 0 | pa_ctrl in Icarus, `logic` |
| routing DRC and antenna violations | 0 | 0 | the stock OpenROAD flow, routed pa_ctrl, `flow` |
| worst setup slack at slow and fast, 5% derate, ns | >= 0 | 1.811 | OpenSTA on the routed netlist and parasitics, `flow` |
| worst hold slack at slow and fast, 5% derate, ns | >= 0 | 0.069 | OpenSTA on the routed netlist and parasitics, `flow` |
| logic power clocked at 50 MHz / clock stopped, uW | (printed) | 82.9 / 0.020 | OpenSTA report_power, typical library, `flow` |

The flow's block is 1767 um2 of cells in an 80 x 80 um core (29% used), at a 4.0 ns clock (250 MHz, the top of
the control clock's range). The logic bench's PWR cases are in section 3. The project's own rows, from the same
run, are in the next table.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| output power at 2.400 / 2.4835 GHz, dBm | >= 5 | 10.43 / 10.28 | 7.29 / 7.18 | 9.40 / 9.19 | 12.57 / 12.42 | extracted core, `pa` |
| second harmonic at the band edges, worst, dBc | <= -30 | -45.0 | -47.9 | -46.0 | -34.0 | extracted core, `pa` |
| third harmonic at 2.44 GHz / worst band edge, dBc | <= -35 | -42.8 / -42.4 | -42.9 / -42.7 | -43.6 / -42.9 | -43.3 / -42.7 | extracted core, `pa` |
| fifth harmonic at 2.44 GHz / worst band edge, dBc | <= -35 | -57.2 / -56.4 | -65.7 / -64.2 | -66.7 / -62.2 | -57.6 / -55.9 | extracted core, `pa` |
| drain efficiency, regression bound, % | >= 48 at tt, >= 38 | 49.1 | 38.6 | 52.3 | 58.1 | extracted core, `pa` |
| drain at turn-on, gate through 0.65 V, V | <= 1.25 | 1.10 | 0.94 | 0.97 | 1.17 | extracted core, `pa` |
| settling between two 20-cycle windows, dB | <= 0.05 | 0.002 | 0.021 | 0.026 | 0.000 | extracted core, `pa` |
| switch V(D,S) over the run at 0.88 V, V | <= 3.0 | 1.94 | 1.64 | 1.89 | 2.14 | extracted core, `pa` |
| switch V(D,G), worst slice gate, over the run at 0.88 V, V | <= 3.0 | 1.60 | 1.29 | 1.48 | 1.89 | extracted core, `pa` |
| switch V(D,S) after loss of drive at 0.88 V, low / high, V | <= 3.0 | 1.93 / 1.93 | 1.62 / 1.62 | 1.86 / 1.86 | 2.14 / 2.14 | extracted core, `idle` |
| switch V(D,S) / V(D,G) into a 3:1 load, eight phases and three step segments, 0.88 V, V | <= 3.0 | 2.41 / 2.19 | 1.98 / 1.68 | 2.36 / 2.03 | 2.78 / 2.68 | extracted core, `vswr` |
| drain current in the worst 3:1 phase (315 degrees at every corner), mA | (printed) | 26.7 | 20.2 | 22.7 | 34.2 | extracted core, `vswr` |
| standby current, EN low, CLK stopped, no RF, uA | <= 0.2 at tt, <= 20 at ss_hot | 0.085 | 0.25 | | | extracted core, `standby` |
| output after the drive stops high, dBm | <= -40 | -128 | -144 | -134 | -134 | extracted core, `idle` |
| drain current after loss of drive, low / high, mA | <= 1 | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 | extracted core, `idle` |
| drv_last 20-80% edge in the driver chain, worst slice, ps | <= 65 | 37.6 | 54.5 | 50.4 | 26.5 | driver chain, gate_bias and switch extracted, `drv_edge` |
| gate pull-down after loss of drive, worst slice, ns | <= 10 | 5.96 | 7.14 | 6.66 | 4.79 | driver chain, gate_bias and switch extracted, `bias_check` |
| gate pull-down, 10 mismatch samples at tt, ns | <= 10 | 6.19 | | | | driver chain, gate_bias and switch extracted, `bias_check` |
| slice 0's vbias / gate mean, least step against full step, mV | <= 20 | 0.22 / 0.30 | 1.26 / 3.51 | 2.45 / 5.09 | 1.10 / 1.13 | driver chain, gate_bias and switch extracted, `bias_check` |
| switch current at 0.35 V gate and 3 V drain, mA | <= 0.1 | 0.002 | 0.008 | 0.000 | 0.001 | extracted switch, `switch_rc` |
| network's second-harmonic rejection, 4.80-4.97 against 2.40-2.4835 GHz, dB | >= 21 | 31.9 | 31.1 | 32.3 | 23.1 | extracted load_caps and lumped coils, `load_net_ac` |
| detector and mux error over 0.55-0.95 V peak, dB | <= 1.0 | 0.23 | 0.40 | 0.21 | 0.19 | extracted detector and test_mux, `det_transfer` |
| detector floor with no output, read through the formula, dBm | <= 0 | -2.2 | -1.9 | -2.4 | -2.0 | extracted detector and test_mux, `det_transfer` |
| TEST settling after TM_SEL turns, to 1 mV, ns | <= 20 | 8.0 | 9.0 | 13.8 | 7.6 | extracted test_mux, `mux_check` |
| model against transistors at the least step, dB | <= 0.5 | 0.35 | 0.02 | 0.45 | 0.23 | model and extracted core, `model_least` |
| model against transistors on the 1.2 V rail's power, full / least step, % | <= 10 | 7.7 / 2.5 | 8.0 / 2.2 | 9.0 / 2.6 | 6.9 / 2.3 | model and extracted core, `model`, `model_least` |

The rails' power at 2.44 GHz (`pa`, same run): drain 22.1 / 13.7 / 16.3 / 30.7 mW and 1.2 V rail 38.0 / 28.0 /
28.2 / 49.4 mW at tt / ss_hot / ss_cold / ff_cold; power-added efficiency with both rails' DC power in the
denominator 18.0 / 12.6 / 19.1 / 22.2%. The 1.2 V rail stays over the 30 mW aimed at (listed in
`signoff/pending`), and the drain is at about 1 V when the switch turns on: the network is kept at its efficiency
rather than at zero-voltage switching (design failures, entries 27 and 29). The standby figure leaves out the
control logic, which draws nothing through d_cosim: 82.9 uW clocked at 50 MHz and 0.020 uW with the clock stopped
(`flow`). The settling row is met with less room than before: EN now acts two clock edges later, once PWR is taken,
so pa's windows start 15 ns after BIAS_EN0 instead of 23 ns.

### 2.1 Power steps and the held step

PWR[1:0] sets four steps. One `staircase` run a corner, at the corner's own rails, starts at the full step and
steps PWR down to 0 and back up to 3, one step a 40 ns segment, with pa_ctrl in the run; each step is measured
over 20 cycles at least 30 ns after its slice's enable edge. TEST_EN is high through the run: the bench reads VDET
at TEST in each step's window of the down pass and VREP once in a window of its own (TEST_SEL low), converts them
with K as the production test does, and picks the held step as the controller would (section 3): from the full
step down while the step below reads T = 7.5 dBm or more. The figures are from the same CI run (extracted core;
the down pass; the up pass reads the same within 0.001 dB). An error is the estimate less the output.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| output power, steps 3 / 2 / 1 / 0, dBm | 10.36 / 8.24 / 5.95 / 3.73 | 7.24 / 4.29 / 1.49 / -1.00 | 9.31 / 7.05 / 4.66 / 2.36 | 12.51 / 11.05 / 9.36 / 7.52 |
| drain efficiency, % | 49.1 / 39.6 / 31.0 / 24.3 | 38.6 / 28.6 / 21.2 / 16.0 | 52.3 / 41.9 / 32.6 / 25.2 | 58.1 / 50.3 / 42.0 / 34.3 |
| drain rail, mW | 22.1 / 16.8 / 12.7 / 9.7 | 13.7 / 9.4 / 6.7 / 5.0 | 16.3 / 12.1 / 9.0 / 6.8 | 30.7 / 25.4 / 20.5 / 16.5 |
| 1.2 V rail, mW | 38.0 / 20.9 / 14.4 / 11.0 | 28.0 / 15.6 / 10.7 / 8.2 | 28.2 / 15.7 / 10.8 / 8.2 | 49.4 / 27.2 / 18.7 / 14.3 |
| total DC power, mW | 60.2 / 37.7 / 27.1 / 20.7 | 41.7 / 25.0 / 17.4 / 13.1 | 44.5 / 27.8 / 19.8 / 15.0 | 80.0 / 52.5 / 39.2 / 30.8 |
| steps 3-2 / 2-1 / 1-0, dB | 2.13 / 2.29 / 2.21 | 2.95 / 2.80 / 2.49 | 2.25 / 2.39 / 2.31 | 1.45 / 1.70 / 1.83 |
| span, dB | 6.63 | 8.24 | 6.95 | 4.98 |
| V(D,S) / worst slice V(D,G) over the run, V | 1.77 / 1.59 | 1.37 / 1.19 | 1.58 / 1.38 | 2.14 / 1.97 |
| V(D,G) on slices 0 / 1 / 2 / 3, V | 1.46 / 1.39 / 1.41 / 1.59 | 1.13 / 1.03 / 1.08 / 1.19 | 1.17 / 1.17 / 1.24 / 1.38 | 1.87 / 1.80 / 1.82 / 1.97 |
| vbias of slices 1 to 3, lowest / highest over the three, V | -0.011 / 0.935 | -0.006 / 0.922 | -0.020 / 0.954 | -0.013 / 0.915 |
| settling after the worst change, ns | 8.4 | 12.1 | 12.1 | 5.5 |
| deepest dip after a change, dB | 0.35 | 0.39 | 0.46 | 0.21 |
| detector estimate, steps 3 / 2 / 1 / 0, dBm | 10.41 / 8.29 / 6.08 / 4.08 | 7.55 / 4.79 / 2.53 / 0.94 | 9.56 / 7.24 / 4.94 / 2.85 | 12.14 / 10.80 / 9.13 / 7.34 |
| estimate's error, dB | +0.04 / +0.06 / +0.13 / +0.35 | +0.31 / +0.50 / +1.04 / +1.94 | +0.25 / +0.19 / +0.28 / +0.49 | -0.36 / -0.26 / -0.22 / -0.18 |
| VREP at TEST, V | 0.6303 | 0.6260 | 0.6844 | 0.6280 |
| held step | 2 | 3 | 3 | 1 |
| held step's output / drain efficiency, dBm / % | 8.24 / 39.6 | 7.24 / 38.6 | 9.31 / 52.3 | 9.36 / 42.0 |
| held step's drain / 1.2 V rail / total DC, mW | 16.8 / 20.9 / 37.7 | 13.7 / 28.0 / 41.7 | 16.3 / 28.2 / 44.5 | 20.5 / 18.7 / 39.2 |
| held step's estimate over T / step under it, its estimate under T, dB | +0.79 / 1, 1.42 | +0.05 / 2, 2.71 | +2.06 / 2, 0.26 | +1.63 / 0, 0.16 |

The rows on the staircase: adjacent steps 1.5 to 3.5 dB apart and a span of at least 6 dB at tt, at least 0.5 dB
apart at every corner, V(D,S) and every slice's V(D,G) at most 3.0 V, each step within 0.1 dB of its output
30 ns after the slice's last enable edge, and at the held step: output at least 5 dBm (7 dBm at tt), drain
efficiency at least 22%, and the estimate within 0.5 dB at every step of 5 dBm or more. The held output spans
7.24 to 9.36 dBm over the four corners, against 7.24 to 12.51 dBm at the full step, and the held step's DC power
37.7 to 44.5 mW against 41.7 to 80.0 mW. ss_hot holds the full step with its estimate 0.05 dB over T (0.01 dB
under T when four blocks were simulated from their schematics); under T it would hold it too, since nothing higher
is there. At ff_cold step 0's estimate is 0.16 dB under T, within the detector's error there;
held, it would give 7.52 dBm. The detector reads high at the low steps (+1.9 dB at -1.00 dBm, ss_hot), which
keeps the controller off steps whose output is under 5 dBm: with h = 0.5 dB, an output under 5 dBm reads under
T - h = 7 dBm at every corner. Into a 3:1 load at 315 degrees and 0.88 V (`vswr`, extracted, ff_cold), slice 3
going out reads 2.75 / 2.42 V (V(D,S) / V(D,G)), coming back in 2.78 / 2.68 V (the run's worst, on slice 3's gate),
and the EN fall (BIAS_EN0 and slices 1 to 3 first, DRV_EN0 20 ns later) 2.75 / 2.40 V.

The model holds the same step as the transistors at tt, ss_hot and ff_cold (2, 3 and 1) and one step lower at
ss_cold (step 2 at 7.42 dBm in the model, where the transistors' step 2 gives 7.05 dBm with an estimate of 7.24 dBm,
under T); listed in `signoff/pending` after three recorded attempts (design failures, entry 38).

### 2.2 Sign-off

The drawn blocks' own configurations (`signoff/switch.toml`, `drv_last.toml`, `detector.toml`,
`drv_front.toml`, `gate_bias.toml`, `test_mux.toml`, `load_caps.toml`) sign them off alone on the regrouped
netlists: DRC, LVS and one row each (in the same CI run: `front_load_edge` 71.0 ps at worst against 80,
`mux_alone_settle` 13.8 ns against 20, `match_parasitic` 128 fF within 30 to 200, `bias_core_pulldown` 7.4 ns
against 10). The planted faults, each caught in the run above: the drawn switch's gate drop left off one of slice
3's cells (LVS), slice 2's replica drawn with its gate off its drain (gate_bias's LVS), the hold-node resistor ten
times too long (pulldown: 13.6 ns at ff_cold against 10; bias_core_pulldown: 12.2 ns at ss_hot), slice 1's series
resistor drawn to slice 0's vbias (least_step_vbias: 172.4 mV at ss_cold against 2.45 mV), the trap capacitor
drawn 30 um square instead of 21.5 um (model_agree_typ: 0.578 dB at tt against 0.167 dB), a Metal4 ground
shield drawn under C2's bottom plates on MATCH (match_parasitic: 757 fF against at most 200), the trap coil taken from
the pi coil's line (h2_reject: 19.0 to 19.9 dB against 23.1 dB or more), BIAS_EN raised with DRV_EN in pa_ctrl,
PWR taken on a single sample, and the model's slice weights taken in reverse order (logic_bench). The datasheet (`doc/datasheet.md`) takes its tables and plots from that run (`make datasheet`),
while the model's sweeps (`doc/model_sweeps.csv`, the datasheet's model curves) come from `make sweeps` on the
model of commit b1d86bd and its fits, and have not been run again since.

The CI run of commit 111e42e on a clean clone beside the shared folder, with an empty HOME, took 19.6 minutes on 8
cores (`make test` 1170 s: 295 pytest tests in 158 s, anaverra's rows 791 s and its faults 94 s; the seven block
configurations about 2 minutes together, gate_bias's two faults 31 s of it) and ended SIGNOFF PASS on all eight
configurations. The faults phase lasts as long as its longest fault, `trap_cap_size` (about 93 s: the model's
fit and one pa run at tt); `bias_slice_shared` and `hold_resistor_long` take about 89 s and the logic and network
faults under 10 s. anaverra's rows hold 44 runs of the pa bench (20 of them the
detector's mismatch samples) and 8 whole-circuit pa runs in the model benches (one at the full step and one at the
least step a corner), 16 idle runs, 4 vswr, 2 standby, 4 staircase and 14 bias_check
runs (10 of them mismatch samples).
In that run, by its files' times, a pa run took 41 to 67 s of wall time, a staircase run 165 to 285 s and a model
bench 68 to 98 s, with the runs sharing 8 cores.

The crossings in `doc/crossings.md` (`make crossings`, outside CI, three simulations at a time) are from commit
e2ee666 on the sliced, regrouped extracted core with pa_ctrl in the run, and the staircase at each crossing from
commit 20295a8. Output power was at least 7.18 dBm and drain efficiency at least 37.8% at every crossing and band
edge, H2 at most -37.1 dBc, and the switch saw at most 2.75 V into a 3:1 load (ff, -40 C, cap wcs, 0.88 V). Standby
at ff and 105 C with the low rails was 8.8 uA. The held step was 3 at every hot crossing (7.21 to 8.33 dBm), 0 at
ff, -40 C, cap wcs (7.84 dBm) and 1 at ss, -40 C and the high rails (8.39 dBm). That last part, run at ss_cold's
rails, gives 4.64 dBm at step 1, with an estimate of 4.91 dBm, under T - h: the controller's re-read steps up, and
stops at step 2 (7.00 dBm, estimate 7.17 dBm). Three project rows were missed there and are listed in
`signoff/pending`: the switch's off-state current at ff and 105 C, 0.167 mA against 0.1, after three recorded
attempts (design failures, entry 17); the drain at turn-on at ss, -40 C and the high rails, 1.31 V at 2.4835 GHz
against the 1.25 V regression bound; and drain efficiency at ss, 105 C with best-case capacitors, 37.8% at
2.400 GHz against the 38% bound (38.1% at 2.44 GHz).

## 3. Design

The switch is 32 unit cells of 10 fingers (W 2880 um, L 0.45 um), each an instance of its own because the
model gives every instance a fixed gate resistance. The cells are in four slices of 7, 3, 6 and 16 (cumulative 7,
10, 16 and 32), each on its own gate net, driven by its own slice of drv_last (a NAND2 predriver on the slice's
drive enable and an output inverter, today's widths scaled with the cells) through its own Cc (17.9 pF in all), and
biased by its own branch of gate_bias. An off slice's drive rests low and its gate is held at ground by its hv
pull-down; its cells stay on the drain, so the network's tuning does not move with the step. The weights were set
in simulation (design failures, entry 33): the steps fall much faster than Ron alone says, and 7/10/16/32 gives
steps of about 2.2 dB at tt. Each gate's mean comes from a diode-connected replica of the switch fed from the 1.2 V
rail, one branch a slice scaled with it, so the low level tracks the switch's threshold and the high level stays near
1.2 V at the slow corners; a branch a slice, not one shared through a switch a slice, since the hv switch that the
far terminal needs rectified the gate's RF and settled too slowly (entry 32). A switched-capacitor pump clocked by
slice 0's drive (a 50 fF bucket charged to the 1.2 V rail while the drive is high and emptied into a leaky hold
node while it is low) needs both phases of the drive, so a drive that stops low or high turns every slice's bias off
and pulls the gates and the bias nodes to ground (`bias_check`, and `idle` with stop_high = 1).

The network is retuned in simulation on the extracted drain, which carries about 2 pF (the switch's Coss of 1.45 pF,
its 167 fF to the gate, the coils' ports and the drain run), twice the shunt capacitance that a nominal Class-E takes
at 12.5 ohm. C1 is that capacitance and 0.49 pF more, which holds the switch under 3.0 V into a 3:1 load at
ff_cold (2.73 V against 3.20 V without it). The feed coil is 3.88 nH, which resonates with it (q about 0.7) and cuts the overshoot when the drive is lost. L2 (1.85 nH) with C2 (15.1 pF) leaves
about +16 ohm of excess reactance at 2.44 GHz, chosen for efficiency. A low-pass pi matches to 50 ohm from about
18 ohm: Cp (1.94 pF) at MATCH, Lm (1.96 nH), and a shunt arm of Cm (0.69 pF) in series with Lt (1.35 nH), which is
resonant near 4.9 GHz with the TRAP node's parasitics and 50 pH of estimated return path and shorts the second
harmonic. Cp and Lm take the third and fifth harmonics, which the arm alone, inductive above 2f, passed. Every coil
has Q 10 at 2.44 GHz. Zero-voltage switching with 2 pF on the drain needs more circulating current than these coils
can carry at a drain efficiency of 50%, so the network is kept at its efficiency and the drain is at about 1 V when
the switch turns on (design failures, entries 27 and 29).

The detector is a PMOS source follower with its bulk on its source, peak-detecting the tapped output, and an
equal replica at three times its current. The difference VDET - VREP is proportional to the output amplitude;
the output power is estimated as ((V(TEST at VDET) - V(TEST at VREP)) / K)^2 / 100 with K from
`benches/det_cal.inc` (`make det-cal`, the tt run at 0.8 V on the extracted core).

pa_ctrl (`rtl/pa_ctrl.sv`) sequences the enables from a control clock of up to 250 MHz (50 MHz nominal). RST_N
clears every enable at once and is released on the clock; EN, TEST_EN, TEST_SEL and PWR pass two-stage
synchronisers. PWR is taken only after two equal synchronised samples, so bits that change a clock apart are never
taken half-changed, and EN acts only once a step has been taken after reset. EN rising sets DRV_EN0 and DET_EN, and
BIAS_EN0 one clock later; EN falling clears BIAS_EN0 first and DRV_EN0 and DET_EN one clock later. Slices 1 to 3
change their drive and bias enables on the same clock edge: they come on with BIAS_EN0 straight at the taken step
(while EN is low the starting step follows PWR) and go off with it, and a PWR change while enabled moves one slice a
clock edge, the first on the fifth edge after the pins change. The logic bench checks these around the model:
slices 1 to 3 on and off with BIAS_EN0, drive and bias of a slice on one edge, a step 3 to 0 and back one slice a
clock, PWR changes with EN low, EN high through reset, and the bits changing a clock apart in both orders (01 to 00
to 10 must never turn slice 1 off, 10 to 11 to 01 never slice 3 on). The `pa`, `idle` and `staircase` benches run pa_ctrl
itself in Icarus through ngspice's d_cosim, at 250 MHz, with bridges of 200 ps edges at the 1.2 V rail's levels; the
flow takes it through the kit's stock OpenROAD flow to a routed block.

The step is held in operation by a controller outside the macro, which reads the detector through TEST: VREP once
with TEST_SEL low, then VDET at the running step, each converted with K as the production test does. It holds the
lowest step whose estimate reaches T = 7.5 dBm, starting from the full step and moving down one step at a time while
the step below reads T or more, and it re-reads the held step and moves up one step while the estimate is under
T - h, with h = 0.5 dB (`benches/power_control.inc`, the datasheet's section 7.4). T is 7 dBm plus the 0.5 dB
that the detector's estimate may be off at a step of 5 dBm or more, so that a step under 7 dBm never reads T and tt
holds 7 dBm or more; with h = 0.5 dB every step whose output is under 5 dBm reads under T - h at every corner (at
most 4.91 dBm, ss_cold's step 1). The `staircase` bench reads TEST as the controller would and prints the held step; no run is added for it.

The Verilog-A model (`model/anaverra_pa.va`) solves the Class-E drain for an arbitrary load in closed form: a
sinusoidal output current, the switch on for the gate's duty through Ron with the exact RC solution (so a turn-on
above zero voltage dumps the drain capacitance), and the network's input impedance and transfer at the frequency
from its element values and each coil's loss with TopMetal2's temperature coefficient. Ron rises with the voltage
across the channel and is taken at the switch's current; the turn-off overlap costs I_off^2 t_off^2 / (24 C) a
cycle. It takes the slices' drive and bias enables: each step's channel has its own Ron and a saturation current
(the least step's 7 cells run at about 0.5 V of overdrive), and each step's gate levels, duty and 1.2 V rail
current, so that the model gives the 1.2 V rail's power beside the drain's. The detector is the block's measured
transfer, VDET - VREP at RFOUT peaks of 0 to 1.5 V in 0.3 V steps (`det_model`) joined by straight lines from its
floor. Its parameters are fitted at each corner from block runs only (`drv_steps`: the drive's levels, duty and
edge and each block's 1.2 V rail current at each step; `switch_steps`: each step's channel; an AC run of
`load_net`; `det_model`: the detector alone), by `tools/model_fit.py`. The `model` bench compares it
with a whole-circuit `pa` run at the full step and `model_least` with one at the least step, both at the corner's
rails, and each prints the 1.2 V rail's error and the step that the model holds.

## 4. Layout

The core is drawn, all but the coils: seven blocks with the kit's PCells, by one klayout.db script each
(`layout/*.py`, explicit coordinates; `make layout` writes the GDS to `build/gds/`, none is committed); drv_last,
drv_front and test_mux share their drawing helpers in `layout/lv_rows.py`, the detector and load_caps theirs in
`layout/plain_cell.py`. Each has
its own configuration of kind analog (`signoff/switch.toml`, `drv_last.toml`, `detector.toml`, `gate_bias.toml`,
`drv_front.toml`, `test_mux.toml`, `load_caps.toml`): DRC in the kit's KLayout deck, LVS, extraction
(capacitance only) and one row on the block alone. `signoff/anaverra.toml` simulates their extracted netlists in
every whole-circuit row, so every whole-circuit row is on the extracted core. Two parts are still estimated:
- the coils, generated single-pi models (`circuit/coils/`, the cell `load_coils`), since Magic extracts no
  inductance; signoff labels the whole-circuit rows "on the schematic" for this one cell, which has no layout;
- the runs between blocks: `circuit/pa_core.spice`'s metal resistance (sheet resistance times squares) and wire
  loads (gates, drain, RFOUT and TEST's run to the pad), which stay until the macro places the blocks (design
  review, R43).
The pictures are written from the GDS by `layout/png.py`.

| block | size | drawn as | picture |
|---|---|---|---|
| switch | 112 x 57 um | 4 x 8 cells in four slices (slice 3 the upper two rows, slices 0 to 2 the lower two), a gate tree a slice on Metal3/Metal4 (slice 3 an H of equal length, 59.6 um, to each cell), four gate ports on TopMetal2 on the capacitors' side, drain straps on TopMetal2 and source on TopMetal1, ptap ring and ties | `doc/img/switch.png` |
| drv_last | 230 x 176 um | four slices side by side, each a NAND2 predriver and a multi-finger output stage, drains on Metal2/Metal3, outputs to TopMetal2 at one edge, six 75 um decoupling cmim above and below | `doc/img/drv_last.png` |
| detector | 79 x 77 um | follower and replica halves in A B B A with dummies, each half in its own n-well; 13 mirror units interdigitated around the diode; hold and tap capacitors side by side | `doc/img/detector.png` |
| gate_bias | 170 x 254 um | four slices stacked in the switch's order, each its Cc (bottom plate on DRVk), bias branch, hv pull-down and off-logic together; DRVk ports on TopMetal2 at the drive side, GATEk on TopMetal2 at the side facing the switch; the replicas with the switch's gate length and vertical fingers; the activity pump's bucket and hold capacitors side by side in slice 0, its 48 um hold resistor one straight bar | `doc/img/gate_bias.png` |
| drv_front | 19 x 21 um | the NAND2 and its inverter in one stripe on drv_last's rows and rails, abutting drv_last's left edge, OUT on its IN lane (Metal4) | `doc/img/drv_front.png` |
| test_mux | 37 x 21 um | the two transmission gates with their gate logic; TEST on Metal3 at one side, VDET and VREP on Metal4 at the side facing the detector | `doc/img/test_mux.png` |
| load_caps | 246 x 154 um | every MIM of the load network: C1, C2 in two halves (bottom plates on MATCH), Cp, Cm (bottom plate on TRAP) and four decoupling capacitors; each pin on the edge of its coil: feed west, series south, match north, trap east | `doc/img/load_caps.png` |

The drawn blocks replaced these estimates with their extraction: gate_bias's Cc bottom plates, 118 / 51 / 101 /
270 fF estimated (3% of Cc), are 29.4 / 12.0 / 21.4 / 54.2 fF to VSS extracted; C2's bottom plate on MATCH, 302 fF
estimated (2% of C2), is 105 fF to VSS and 22 fF to SERIES (128 fF in all); Cm's on TRAP, 14 fF, is 8.3 fF. With
a third of the estimate on MATCH, Cp is 37.8 um (2.15 pF, from 36 um), so that MATCH again carries the 2.25 pF the
network was tuned with (design failures, entry 41). test_mux's 50 fF output capacitor was the run from the mux to
the pad: it is `Cwire_test` in pa_core, and the mux's own TEST wiring is 43 fF extracted.

Magic extracts one instance a finger, and the hv model gives each instance its fixed gate resistance, so the flat
netlist has a tenth of the drawn switch's gate resistance and ten times its devices. `make extract` writes Magic's
netlists (`signoff extract`) and regroups the fingers into the drawn PCell instances with `tools/regroup.py`: the
count, w and ng of the schematic, the fingers' junction areas and perimeters summed (swapped where a finger is drawn
the other way), and every extracted capacitor kept. Every configuration simulates these netlists (`extracted` in
`[[cell]]`). The switch's Coss at tt is 1.453 pF regrouped against 1.457 pF flat (`switch_rc`), and a by-hand turn-on
deck (tt, 50 ps gate ramp, 12.5 ohm to 0.8 V) gives 41.7 ps from gate to drain regrouped, 38.0 ps flat and 40.5 ps on
the schematic.

## 5. Use

Two commands serve the project.

| command | what it does |
|---|---|
| `make sim` | the main job: the whole PA once at typical, one drain rail, 2.44 GHz (`signoff sim signoff/anaverra.toml pa --corner tt --samples 0 --at vdrain=0.8 --at fin=2.44e9`), printing its figures |
| `make test` | the tests: checks the generated coils against the calculator, draws the blocks, runs pytest, then `signoff run` on each configuration in `signoff/` |

`make coils` writes the coil models from `design/coils.toml`; `make extract` writes the drawn blocks' regrouped netlists; `make det-cal` remakes K; `make crossings` runs the
corner crossings outside CI and writes `doc/crossings.md`; `make rtl` compiles pa_ctrl for Icarus and `make model`
compiles the Verilog-A model with OpenVAF (both are built by `make sim` and `make test`); `make sweeps` writes the
model's band, supply and temperature sweeps to `doc/model_sweeps.csv`; `make datasheet RUN=<sign-off run folder>`
writes the datasheet's tables and plots from a sign-off run and the sweeps. `python3 -m pacalc design --power 25
--vdd 0.8 --ql 7` prints the Class-E network of the calculator.

The project needs `signoff`, its sign-off tool, with ngspice 45, Icarus Verilog, OpenVAF, Yosys and OpenROAD with
the OpenROAD flow scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, Python 3.11 and the IHP SG13G2 kit under
`$PDK_ROOT`; `make datasheet` also needs matplotlib, which `.ci/run` installs with pytest. Only the last line of `signoff run`, SIGNOFF PASS, is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.

## 6. Files

The following table lists the folders.

| folder | content |
|---|---|
| `circuit/` | block subcircuits; `coils/` holds generated coil models |
| `layout/` | klayout.db scripts of the drawn blocks, their two modules of shared drawing helpers, and the picture writer |
| `benches/` | ngspice decks: `pa`, `idle`, `staircase`, `vswr`, `standby` and block benches; `logic/` holds pa_ctrl's reset test and its bench around the model |
| `rtl/` | pa_ctrl, the mode sequencer (SystemVerilog) |
| `model/` | the Verilog-A model of the PA |
| `flow/` | pa_ctrl through the stock OpenROAD flow, and its timing script |
| `pacalc/` | network and coil calculator |
| `design/` | coil geometries |
| `tools/` | detector calibration, crossing table, the model's fit, bench and sweeps, the datasheet writer |
| `signoff/` | sign-off configurations, the locked limits and the pending list; `crossings/` holds the corners run outside CI |
| `tests/` | pytest tests, own cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, crossing table, the model's sweeps, plots and layout pictures |
