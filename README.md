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

The figures below are from `signoff run signoff/anaverra.toml` in the CI run of commit ecadf36 on a clean clone.
pa_ctrl acts in every whole-circuit run except `vswr` and `standby`, whose enables are PWL sources. The transistor
figures are on the extracted core: the switch, drv_last and the detector are simulated from their extracted
netlists, regrouped into the drawn instances (capacitance only, with pa_core's estimated metal resistance), while
drv_front, gate_bias, load_net and test_mux are simulated from their schematics; signoff labels such rows "on the
schematic" because four blocks have no layout. The model rows come from the `model` bench, the Verilog-A model with
parameters fitted to each corner's block runs. Each corner runs at its own rails (tt 1.2/0.8 V 27 C, ss_hot
1.08/0.72 V 105 C, ss_cold 1.08/0.72 V -40 C, ff_cold 1.32/0.88 V -40 C) and at 2.44 GHz unless a row says
otherwise; the peak voltages and the 3:1 load are at the 0.88 V drain rail.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| output power, dBm | >= 7 at tt, >= 5 | 10.35 | 7.27 | 9.31 | 12.48 | extracted core, `pa` |
| drain efficiency, % | >= 30 at tt, >= 22 | 49.2 | 38.9 | 52.5 | 57.9 | extracted core, `pa` |
| peak drain voltage at 0.88 V, V | <= 3.3 | 1.92 | 1.63 | 1.88 | 2.12 | extracted core, `pa` |
| second harmonic at the load, dBc | <= -30 | -47.6 | -48.8 | -47.4 | -37.5 | extracted core, `pa` |
| detector error, worst of 0.72/0.8/0.88 V, dB | <= 1.0 | 0.032 | 0.25 | 0.27 | 0.40 | extracted core, `pa` |
| detector error, 10 mismatch samples at 0.72 and 0.88 V, dB | <= 1.0 | 0.12 | | | | extracted core, `pa` |
| total DC power, mW | <= 70 at tt | 59.3 | | | | extracted core, `pa` |
| output after loss of drive, dBm | <= -40 | -141 | -153 | -147 | -140 | extracted core, `idle` |
| power ripple over the band, dB | <= 1.0 | 0.18 | 0.15 | 0.25 | 0.16 | model, `model` |
| model against transistors, dB | <= 0.5 | 0.13 | 0.17 | 0.18 | 0.26 | model and extracted core, `model` |
| stretch: drain efficiency at tt, % | >= 40 | 49.2 | | | | extracted core, `pa` |

The logic and its flow are judged once (`logic` and `flow`, same run), as the next table gives.

| figure | limit | value | source |
|---|---|---|---|
| failed checks of the self-checking bench around the model | 0 | 0 | pa_ctrl in Icarus through d_cosim, the compiled model, `logic` |
| outputs unknown after reset | 0 | 0 | pa_ctrl in Icarus, `logic` |
| routing DRC and antenna violations | 0 | 0 | the stock OpenROAD flow, routed pa_ctrl, `flow` |
| worst setup slack at slow and fast, 5% derate, ns | >= 0 | 1.919 | OpenSTA on the routed netlist and parasitics, `flow` |
| worst hold slack at slow and fast, 5% derate, ns | >= 0 | 0.066 | OpenSTA on the routed netlist and parasitics, `flow` |
| logic power clocked at 50 MHz / clock stopped, uW | (printed) | 40.2 / 0.008 | OpenSTA report_power, typical library, `flow` |

The flow's block is 722 um2 of cells in an 80 x 80 um core, at a 4.0 ns clock (250 MHz, the top of the control
clock's range). The project's own rows, from the same run, are in the next table.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| output power at 2.400 / 2.4835 GHz, dBm | >= 5 | 10.41 / 10.27 | 7.31 / 7.21 | 9.40 / 9.20 | 12.54 / 12.40 | extracted core, `pa` |
| second harmonic at the band edges, worst, dBc | <= -30 | -45.0 | -48.1 | -45.9 | -34.4 | extracted core, `pa` |
| third harmonic at 2.44 GHz / worst band edge, dBc | <= -35 | -42.5 / -42.1 | -42.8 / -42.5 | -43.8 / -43.3 | -43.0 / -42.6 | extracted core, `pa` |
| fifth harmonic at 2.44 GHz / worst band edge, dBc | <= -35 | -63.8 / -59.5 | -68.3 / -69.1 | -67.5 / -60.2 | -64.7 / -61.3 | extracted core, `pa` |
| drain efficiency, regression bound, % | >= 48 at tt, >= 38 | 49.2 | 38.9 | 52.5 | 57.9 | extracted core, `pa` |
| drain at turn-on, gate through 0.65 V, V | <= 1.25 | 1.12 | 0.97 | 1.01 | 1.18 | extracted core, `pa` |
| settling between two 20-cycle windows, dB | <= 0.05 | 0.000 | 0.003 | 0.002 | 0.000 | extracted core, `pa` |
| switch V(D,S) over the run at 0.88 V, V | <= 3.0 | 1.92 | 1.63 | 1.88 | 2.12 | extracted core, `pa` |
| switch V(D,G) over the run at 0.88 V, V | <= 3.0 | 1.68 | 1.30 | 1.51 | 1.93 | extracted core, `pa` |
| switch V(D,S) after loss of drive at 0.88 V, low / high, V | <= 3.0 | 1.92 / 1.92 | 1.63 / 1.63 | 1.88 / 1.88 | 2.12 / 2.22 | extracted core, `idle` |
| switch V(D,S) / V(D,G) into a 3:1 load, eight phases, 0.88 V, V | <= 3.0 | 2.39 / 2.01 | 1.98 / 1.58 | 2.35 / 1.93 | 2.73 / 2.37 | extracted core, `vswr` |
| drain current in the worst 3:1 phase (315 degrees at every corner), mA | (printed) | 26.7 | 20.1 | 22.6 | 34.3 | extracted core, `vswr` |
| standby current, EN low, CLK stopped, no RF, uA | <= 0.2 at tt, <= 20 at ss_hot | 0.083 | 0.25 | | | extracted core, `standby` |
| output after the drive stops high, dBm | <= -40 | -137 | -148 | -134 | -128 | extracted core, `idle` |
| drain current after loss of drive, low / high, mA | <= 1 | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 | extracted core, `idle` |
| drv_last 20-80% edge in the driver chain, ps | <= 65 | 34.9 | 50.4 | 46.3 | 24.5 | drv_last extracted, `drv_edge` |
| gate pull-down after loss of drive, ns | <= 10 | 3.22 | 4.44 | 4.24 | 2.38 | drv_last and switch extracted, `bias_check` |
| gate pull-down, 10 mismatch samples at tt, ns | <= 10 | 3.26 | | | | drv_last and switch extracted, `bias_check` |
| switch current at 0.35 V gate and 3 V drain, mA | <= 0.1 | 0.002 | 0.008 | 0.000 | 0.001 | extracted switch, `switch_rc` |
| detector and mux error over 0.55-0.95 V peak, dB | <= 1.0 | 0.23 | 0.39 | 0.20 | 0.20 | extracted detector, `det_transfer` |
| detector floor with no output, read through the formula, dBm | <= 0 | -2.2 | -1.9 | -2.1 | -2.0 | extracted detector, `det_transfer` |
| TEST settling after TM_SEL turns, to 1 mV, ns | <= 20 | 8.3 | 9.3 | 13.9 | 7.9 | schematic test_mux, `mux_check` |

The rails' power at 2.44 GHz (`pa`, same run): drain 22.1 / 13.7 / 16.3 / 30.6 mW and 1.2 V rail 37.3 / 27.5 /
27.7 / 48.4 mW at tt / ss_hot / ss_cold / ff_cold; power-added efficiency with both rails' DC power in the
denominator 18.2 / 12.9 / 19.3 / 22.4%. The 1.2 V rail stays over the 30 mW aimed at (listed in
`signoff/pending`), and the drain is at about 1 V when the switch turns on: the network is kept at its efficiency
rather than at zero-voltage switching (design failures, entries 27 and 29). The standby figure leaves out the
control logic, which draws nothing through d_cosim: 40.2 uW clocked at 50 MHz and 0.008 uW with the clock stopped
(`flow`). The datasheet, `doc/datasheet.md`, takes its tables and plots from `signoff run signoff/anaverra.toml`
at commit b9491aa outside CI (`make datasheet`), whose figures equal those above to the last digit printed. The
model's curves over the drain rail, the band and temperature (`doc/model_sweeps.csv`) were written by
`make sweeps MODEL_RUN=build/signoff/anaverra` from the same run's fits.

The drawn blocks' own configurations (`signoff/switch.toml`, `drv_last.toml`, `detector.toml`) sign them off
alone on the regrouped netlists, each ending SIGNOFF PASS in that CI run: DRC, LVS and one row each. The planted
faults are the drawn switch's gate left open (LVS), the hold-node resistor ten times too long (pulldown), the trap
capacitor drawn 30 um square instead of 21.5 um (model_agree: 0.54 dB at tt and ff_cold) and BIAS_EN raised with
DRV_EN in pa_ctrl (logic_bench). The trap coil taken from the pi coil's line is not caught on the retuned network,
since it moves the arm far above the band (ripple 0.23 dB at tt), and is listed in `signoff/pending`. The whole CI run took 21 minutes
on 8 cores (`.ci/run` 1249 s); a pa run takes 70 to 115 s of CPU on the regrouped core against about 300 s flat.
The CI run of commit f3416a4 on a clean clone, with the same circuits and benches, took 14 minutes (`make test`
821 s), with the same verdicts.

The crossings in `doc/crossings.md` (`make crossings`, 20 minutes on 8 cores) are from commit b9491aa, on the
regrouped extracted core with pa_ctrl in the run. Output power is at least 7.26 dBm and drain efficiency at least
38.3% at every crossing and band edge, H2 at most -37.5 dBc, and the switch sees at most 2.71 V into a 3:1 load
(ff, -40 C, cap wcs, 0.88 V). Standby at ff and 105 C with the low rails is 8.7 uA. Two project rows are missed
there and listed in `signoff/pending`: the switch's off-state current at ff and 105 C, 0.167 mA against 0.1, after
three recorded attempts (design failures, entry 17), and the drain at turn-on at ss, -40 C and the high rails,
1.27 V at 2.4835 GHz against the 1.25 V regression bound.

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
clock edge, the first on the fifth edge after the pins change. The `pa`, `idle` and `staircase` benches run pa_ctrl
itself in Icarus through ngspice's d_cosim, at 250 MHz, with bridges of 200 ps edges at the 1.2 V rail's levels; the
flow takes it through the kit's stock OpenROAD flow to a routed block.

The Verilog-A model (`model/anaverra_pa.va`) solves the Class-E drain for an arbitrary load in closed form: a
sinusoidal output current, the switch on for the gate's duty through Ron with the exact RC solution (so a turn-on
above zero voltage dumps the drain capacitance), and the network's input impedance and transfer at the frequency
from its element values and each coil's loss with TopMetal2's temperature coefficient. Ron rises with the voltage
across the channel and is taken at the switch's current; the turn-off overlap costs I_off^2 t_off^2 / (24 C) a
cycle. Its parameters are fitted at each corner from block runs only (`switch_rc` at three points, `drv_edge`, an AC
run of `load_net`, the detector alone), by `tools/model_fit.py`; the `model` bench compares it with a whole-circuit
`pa` run at the same corner.

## 4. Layout

Three blocks are drawn with the kit's PCells by one klayout.db script each (`layout/*.py`, explicit coordinates;
`make layout` writes the GDS to `build/gds/`, none is committed). Each has its own configuration of kind analog
(`signoff/switch.toml`, `drv_last.toml`, `detector.toml`): DRC in the kit's KLayout deck, LVS, extraction
(capacitance only) and one row on the block alone. `signoff/anaverra.toml` simulates their extracted netlists in
every whole-circuit row; the metal resistance that extraction leaves out is estimated in `circuit/pa_core.spice`
(sheet resistance times squares). The pictures are written from the GDS by `layout/png.py`.

| block | size | drawn as | picture |
|---|---|---|---|
| switch | 112 x 57 um | 4 x 8 cells in four slices (slice 3 the upper two rows, slices 0 to 2 the lower two), a gate tree a slice on Metal3/Metal4 (slice 3 an H of equal length, 59.6 um, to each cell), four gate ports on TopMetal2 on the capacitors' side, drain straps on TopMetal2 and source on TopMetal1, ptap ring and ties | `doc/img/switch.png` |
| drv_last | 230 x 176 um | four slices side by side, each a NAND2 predriver and a multi-finger output stage, drains on Metal2/Metal3, outputs to TopMetal2 at one edge, six 75 um decoupling cmim above and below | `doc/img/drv_last.png` |
| detector | 79 x 77 um | follower and replica halves in A B B A with dummies, each half in its own n-well; 13 mirror units interdigitated around the diode; hold and tap capacitors side by side | `doc/img/detector.png` |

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
`$PDK_ROOT`; `make datasheet` also needs matplotlib. Only the last line of `signoff run`, SIGNOFF PASS, is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.

## 6. Files

The following table lists the folders.

| folder | content |
|---|---|
| `circuit/` | block subcircuits; `coils/` holds generated coil models |
| `layout/` | klayout.db scripts of the drawn blocks, and the picture writer |
| `benches/` | ngspice decks: `pa`, `idle` and block benches; `logic/` holds pa_ctrl's reset test and its bench around the model |
| `rtl/` | pa_ctrl, the mode sequencer (SystemVerilog) |
| `model/` | the Verilog-A model of the PA |
| `flow/` | pa_ctrl through the stock OpenROAD flow, and its timing script |
| `pacalc/` | network and coil calculator |
| `design/` | coil geometries |
| `tools/` | detector calibration, crossing table, the model's fit, bench and sweeps, the datasheet writer |
| `signoff/` | sign-off configurations, the locked limits and the pending list; `crossings/` holds the corners run outside CI |
| `tests/` | pytest tests, own cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, crossing table, the model's sweeps, plots and layout pictures |
