# anaverra

anaverra is a 2.44 GHz Class-E power amplifier hard macro in IHP SG13G2 for an industrial wireless sensor chip.
It delivers at least 7 dBm into 50 ohm from a 0.8 V drain rail over the 2.4 GHz ISM band, supply and
temperature, and has a DC test mode: a peak detector and its replica, read at a test pin by a production tester.
Every block is a transistor-level ngspice subcircuit on the kit's models; the switch, the driver's last stages and
the detector are drawn with the kit's PCells and signed off on their extracted netlists; the coils are generated
single-pi models outside the drawn core.

## 1. Block diagram

The driver squares the 50 ohm RF input and drives the switch gate through a coupling capacitor; the gate's
mean is set by a replica of the switch. The load network shapes the drain voltage, traps the second harmonic,
filters the third and fifth, and matches to 50 ohm.

```
            VDD12 (1.2 V)                                          VDRAIN (0.8 V)
              |                                                       |  Cdec
RFIN --[drv_front]--[drv_last]--+-- Cc --+ GATE                   coil_feed (L1, 3.9 nH)
 50 ohm  NAND(DRV_EN)  taper    |        |                            |
                         activity   gate_bias: replica bias,    DRAIN -+- L2 -- C2 -+- Lm -+-- RFOUT --> pad, 50 ohm
                         detector   BIAS_EN, hv pull-down          |    C1         Cp     Cm
                                                             [switch: 32 x sg13_hv_nmos]  Lt (trap near 4.9 GHz)
                                                                   VSS                    |
               detector: PMOS peak follower + hold C -> VDET --+                         VSS
                         replica follower at 3 x current -> VREP --+--[test_mux]-- TEST (tester at DC)

CLK RST_N EN TEST_EN TEST_SEL --[pa_ctrl]--> DRV_EN BIAS_EN DET_EN TM_ON TM_SEL
```

The blocks are listed in the following table.

| block | file | ports |
|---|---|---|
| driver front | `circuit/drv_front.spice` | IN EN OUT VDD12 VSS |
| driver last stages | `circuit/drv_last.spice` | IN OUT VDD12 VSS |
| gate bias | `circuit/gate_bias.spice` | DRV GATE BIAS_EN VDD12 VSS |
| switch | `circuit/switch.spice` | D G S |
| load network | `circuit/load_net.spice` (coils in `circuit/coils/`) | DRAIN OUT VDRAIN VSS |
| detector | `circuit/detector.spice` | RFOUT VDET VREP DET_EN VDD12 VSS |
| test mux | `circuit/test_mux.spice` | VDET VREP TEST TM_ON TM_SEL VDD12 VSS |
| analog top | `circuit/pa_core.spice` | RFIN RFOUT TEST VDRAIN VDD12 VSS DRV_EN BIAS_EN DET_EN TM_ON TM_SEL |
| control logic | `rtl/pa_ctrl.sv` | clk rst_n en test_en test_sel to drv_en bias_en det_en tm_on tm_sel |

## 2. Results

The figures below are from `signoff run signoff/anaverra.toml` on commit 71ae602, the CI run on a clean clone.
pa_ctrl acts in every whole-circuit run: it runs in Icarus through d_cosim and drives the enables. The
transistor figures are on the extracted core: the switch, drv_last and the detector are simulated from their
extracted netlists (capacitance only, with pa_core's estimated metal resistance), while drv_front, gate_bias,
load_net and test_mux are simulated from their schematics; signoff labels such rows "on the schematic" because
four blocks have no layout. The model rows come from the `model` bench, the Verilog-A model with parameters
fitted to each corner's block runs. Each corner runs at its own rails (tt 1.2/0.8 V 27 C, ss_hot 1.08/0.72 V
105 C, ss_cold 1.08/0.72 V -40 C, ff_cold 1.32/0.88 V -40 C) and at 2.44 GHz unless a row says otherwise; the
peak voltages are at the 0.88 V drain rail.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| output power, dBm | >= 7 at tt, >= 5 | 10.00 | 6.31 | 8.66 | 12.57 | extracted core, `pa` |
| drain efficiency, % | >= 30 at tt, >= 22 | 46.8 | 34.8 | 46.9 | 57.6 | extracted core, `pa` |
| peak drain voltage at 0.88 V, V | <= 3.3 | 2.03 | 1.81 | 2.12 | 2.16 | extracted core, `pa` |
| second harmonic at the load, dBc | <= -30 | -46.8 | -40.5 | -40.6 | -40.9 | extracted core, `pa` |
| detector error, worst of 0.72/0.8/0.88 V, dB | <= 1.0 | 0.012 | 0.21 | 0.24 | 0.43 | extracted core, `pa` |
| detector error, 10 mismatch samples at 0.72 and 0.88 V, dB | <= 1.0 | 0.12 | | | | extracted core, `pa` |
| total DC power, mW | <= 70 at tt | 61.9 | | | | extracted core, `pa` |
| output after loss of drive, dBm | <= -40 | -134 | -143 | -136 | -129 | extracted core, `idle` |
| power ripple over the band, dB | <= 1.0 | 0.37 | 0.38 | 0.44 | 0.24 | model, `model` |
| model against transistors, dB | <= 0.5 | 0.012 | 0.19 | 0.27 | 0.11 | model and extracted core, `model` |
| stretch: drain efficiency at tt, % | >= 40 | 46.8 | | | | extracted core, `pa` |

The logic and its flow are judged once (`logic` and `flow`, same run), as the next table gives.

| figure | limit | value | source |
|---|---|---|---|
| failed checks of the self-checking bench around the model | 0 | 0 | pa_ctrl in Icarus through d_cosim, the compiled model, `logic` |
| outputs unknown after reset | 0 | 0 | pa_ctrl in Icarus, `logic` |
| routing DRC and antenna violations | 0 | 0 | the stock OpenROAD flow, routed pa_ctrl, `flow` |
| worst setup slack at slow and fast, 5% derate, ns | >= 0 | 1.919 | OpenSTA on the routed netlist and parasitics, `flow` |
| worst hold slack at slow and fast, 5% derate, ns | >= 0 | 0.066 | OpenSTA on the routed netlist and parasitics, `flow` |

The flow's block is 722 um2 of cells in an 80 x 80 um core, at a 4.0 ns clock (250 MHz, the top of the control
clock's range). The project's own rows, from the same run, are in the next table.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| output power at 2.400 / 2.4835 GHz, dBm | >= 5 | 10.14 / 9.81 | 6.50 / 6.05 | 8.88 / 8.37 | 12.66 / 12.43 | extracted core, `pa` |
| second harmonic at the band edges, worst, dBc | <= -30 | -44.6 | -38.1 | -37.9 | -39.1 | extracted core, `pa` |
| settling between two 20-cycle windows, dB | <= 0.05 | 0.000 | 0.002 | 0.001 | 0.000 | extracted core, `pa` |
| switch V(D,S) over the run at 0.88 V, V | <= 3.0 | 2.03 | 1.81 | 2.12 | 2.16 | extracted core, `pa` |
| switch V(D,G) over the run at 0.88 V, V | <= 3.0 | 1.82 | 1.42 | 1.74 | 1.98 | extracted core, `pa` |
| switch V(D,S) after loss of drive at 0.88 V, low / high, V | <= 3.0 | 2.27 / 2.02 | 1.88 / 1.78 | 2.36 / 2.08 | 2.52 / 2.55 | extracted core, `idle` |
| output after the drive stops high, dBm | <= -40 | -133 | -134 | -129 | -120 | extracted core, `idle` |
| drain current after loss of drive, low / high, mA | <= 1 | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 | extracted core, `idle` |
| drv_last 20-80% edge in the driver chain, ps | <= 65 | 40.3 | 61.0 | 58.9 | 28.6 | drv_last extracted, `drv_edge` |
| gate pull-down after loss of drive, ns | <= 10 | 3.22 | 4.52 | 4.33 | 2.38 | drv_last and switch extracted, `bias_check` |
| gate pull-down, 10 mismatch samples at tt, ns | <= 10 | 3.26 | | | | drv_last and switch extracted, `bias_check` |
| switch current at 0.35 V gate and 3 V drain, mA | <= 0.1 | 0.002 | 0.008 | 0.000 | 0.001 | extracted switch, `switch_rc` |
| detector and mux error over 0.55-0.95 V peak, dB | <= 1.0 | 0.14 | 0.25 | 0.05 | 0.37 | extracted detector, `det_transfer` |
| detector floor with no output, read through the formula, dBm | <= 0 | -2.2 | -1.8 | -1.2 | -2.0 | extracted detector, `det_transfer` |
| TEST settling after TM_SEL turns, to 1 mV, ns | <= 20 | 8.3 | 9.3 | 13.9 | 7.9 | schematic test_mux, `mux_check` |

Printed without a row, same run, at 2.44 GHz: H3 and H5 at the load -29.1 and -27.0 dBc at tt (-30.2 and -25.0 dBc
at ff_cold); power-added efficiency with both rails' DC power in the denominator 16.1% at tt (10.4 to 21.4% over
the corners); gate levels 0.31 to 1.20 V at tt; drain at 0.85 V when the gate crosses 0.65 V at tt (0.55 to
0.95 V over the corners: the network is tuned for power at ss_hot and a flat band, not for zero-voltage
switching); BIAS_EN 4.0 ns after DRV_EN and DRV_EN 4.0 ns after BIAS_EN falls at every corner; switch Ron 1.53 ohm
and Coss 1.46 pF at tt (extracted); the driver chain's 1.2 V power 38.0 mW at tt. The model's curves over the
drain rail, the band and temperature are in `doc/model_sweeps.csv` (`make sweeps` on that run's fits) and in the
datasheet, `doc/datasheet.md`, whose tables and plots `make datasheet` writes from that run.

The drawn blocks' own configurations (`signoff/switch.toml`, `drv_last.toml`, `detector.toml`) sign them off
alone, each ending SIGNOFF PASS in that CI run: DRC, LVS and one row each (switch_off as above; drv_last's edge
from ideal 50 ps ramps into Cc and the drawn switch, 26.1 to 53.4 ps; the detector's own error without the mux,
0.06 to 0.24 dB). The four planted faults are caught: the drawn switch's gate left open (LVS), the hold-node
resistor ten times too long (pulldown), the trap coil instantiated from the L-network coil's line (ripple) and
BIAS_EN raised with DRV_EN in pa_ctrl (logic_bench). The whole CI run took 87 minutes on 8 cores (`make test`
5230 s), against the 30 minutes aimed at: a pa run on the extracted core takes about 6 minutes with pa_ctrl in the
run, and the model's fault reruns the model bench at every corner.

The crossings (ff hot at the low rails, slow cold at the high rails, passives against transistors, sf and fs) are
run outside CI by `make crossings` into `doc/crossings.md` (commit 4fef56a, before pa_ctrl was in the run): every
row holds there but the switch's off-state current at ff and 105 C, 0.167 mA against 0.1 (listed in
`signoff/pending`); the estimated metal resistance costs 0.11 dB of output power at tt and ss_hot, and the
schematics alone give 10.07 and 6.32 dBm against 9.99 and 6.31 dBm on the extracted core. Items not met are
listed in `signoff/pending`, which CI prints.

## 3. Design

The switch is 32 unit cells of 10 fingers (W 2880 um, L 0.45 um), each an instance of its own because the
model gives every instance a fixed gate resistance. Its gate swings about 0.95 V through Cc (17.9 pF). The gate
mean comes from a diode-connected replica of the switch fed from the 1.2 V rail, so the low level tracks the
switch's threshold and the high level stays near 1.2 V at the slow corners. A switched-capacitor pump clocked by
the driver output (a 50 fF bucket charged to the 1.2 V rail while DRV is high and emptied into a leaky hold node
while it is low) needs both phases of the drive, so a drive that stops low or high turns the bias off and pulls
the gate and the bias node to ground: within 4.6 ns of a stop low (`bias_check`), and with no drain current
left after a stop high (`idle` with stop_high = 1).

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
clears every enable at once and is released on the clock; EN, TEST_EN and TEST_SEL pass two-stage synchronisers.
EN rising sets DRV_EN and DET_EN, and BIAS_EN one clock later; EN falling clears BIAS_EN first and DRV_EN and
DET_EN one clock later. The `pa` and `idle` benches run pa_ctrl itself in Icarus through ngspice's d_cosim, at
250 MHz, with bridges of 200 ps edges at the 1.2 V rail's levels; the flow takes it through the kit's stock
OpenROAD flow to a routed block.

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
| switch | 110 x 55 um | 4 x 8 cells, H-tree gate feed of equal length (59.6 um) to every cell on Metal3/Metal4, drain straps on TopMetal2 and source on TopMetal1, ptap ring and ties | `doc/img/switch.png` |
| drv_last | 230 x 175 um | multi-finger output stage, drains on Metal2/Metal3, six 75 um decoupling cmim beside it, output on 12.8 um Metal3 | `doc/img/drv_last.png` |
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
