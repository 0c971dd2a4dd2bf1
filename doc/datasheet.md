# anaverra datasheet

2.44 GHz Class-E power amplifier hard macro, IHP SG13G2

## 1. Description

anaverra is a Class-E power amplifier for the 2.4 GHz ISM band. From a 0.8 V drain rail it delivers at least
7 dBm into 50 ohm at typical conditions and at least 5 dBm at every corner, which are the specification's
limits, and it holds its power over 2.400 to 2.4835 GHz, the drain rail and temperature. A DC test mode lets a
production tester measure the output power without an RF instrument.

A CMOS driver on the 1.2 V rail squares the RF input and drives the gate of a single hv NMOS switch through a
coupling capacitor. The gate's mean level comes from a diode-connected replica of the switch, so the low level
tracks the switch threshold. The load network shapes the drain voltage and matches the switch to 50 ohm. It
holds a shunt capacitance C1 at the drain (mostly the switch's output capacitance), a series L2-C2 branch and a
low-pass pi to 50 ohm, whose output arm is a series trap at the second harmonic and whose input capacitor and
series coil filter the third and fifth. A drive activity
detector turns the gate bias off and pulls the gate to VSS when the RF drive stops, so the switch is
never left biased with gain.

A PMOS peak follower on a tap of RFOUT gives VDET, and an equal replica at three times the follower's current
gives VREP. The difference VDET - VREP is proportional to the output amplitude, and the followers' threshold
drift cancels in it to first order. A transmission-gate multiplexer puts either voltage on the TEST pin. The control
logic pa_ctrl sequences the enables of the driver, the gate bias, the detector and the multiplexer from a
control clock.

The core is drawn: the switch, the driver's stages, the gate bias, the detector, the test multiplexer and the load
network's capacitors. The four coils are not part of the drawn core. They are lumped single-pi models with a Q of
10 at 2.44 GHz and 27 C. The runs between the blocks are estimated until the macro places them.

### 1.1 Block diagram

The blocks and their signals are shown below.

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

### 1.2 Layout

The core is drawn with the kit's parametric cells, all but the coils, which are lumped models (no inductance is
extracted). The sizes in the following table are those of the drawn blocks, and the pictures are written from the
GDS of `make layout` by `layout/png.py`. Every figure of this datasheet marked "extracted core" simulates the seven
blocks from their extraction (capacitance only); the metal resistance and the wire loads of the runs between the
blocks are estimated until the macro places them.

| block | size | picture |
|---|---|---|
| switch | 112 x 57 um | ![switch](img/switch.png) |
| drv_last | 230 x 176 um | ![drv_last](img/drv_last.png) |
| detector | 79 x 77 um | ![detector](img/detector.png) |
| gate_bias | 170 x 254 um | ![gate_bias](img/gate_bias.png) |
| drv_front | 19 x 21 um | ![drv_front](img/drv_front.png) |
| test_mux | 37 x 21 um | ![test_mux](img/test_mux.png) |
| load_caps | 246 x 154 um | ![load_caps](img/load_caps.png) |

## 2. Pins and rails

The macro's pins are listed in the following table. The enables between pa_ctrl and the analog core
(DRV_EN[3:0], BIAS_EN[3:0], DET_EN, TM_ON, TM_SEL) are internal.

| pin | type | domain | function |
|---|---|---|---|
| RFIN | input | VDD12 | RF drive, a square wave from 0 to VDD12 at the channel frequency, 50% duty |
| RFOUT | output | VDRAIN | RF output into a 50 ohm load through the pad |
| TEST | analog output | VDD12 | VDET or VREP as a DC voltage for a tester; floats while TEST_EN is low |
| VDRAIN | supply | | drain rail of the switch through the feed coil, 0.72 to 0.88 V |
| VDD12 | supply | | 1.2 V rail of the driver, gate bias, detector, test multiplexer and logic, 1.08 to 1.32 V |
| VSS | ground | | common ground and the switch's source |
| CLK | input | VDD12 | control clock, 50 MHz nominal, up to 250 MHz |
| RST_N | input | VDD12 | asynchronous reset, active low; every enable goes low at once |
| EN | input | VDD12 | enables the amplifier; acts only once PWR has been taken after reset |
| PWR[1:0] | input | VDD12 | output power step, 3 the full step and 0 the least (Section 7.3); taken after two equal synchronised samples |
| TEST_EN | input | VDD12 | connects the test multiplexer to TEST |
| TEST_SEL | input | VDD12 | selects VDET (high) or VREP (low) at TEST |

Logic inputs are asynchronous to CLK and pass a two-stage synchroniser in pa_ctrl.

## 3. Operating conditions

The macro is characterised at the four corners of the following table. The resistor, capacitor and HBT corners
of the kit are worst case (wcs) at the slow corners and best case (bcs) at the fast one.

| corner | process | VDD12, V | VDRAIN, V | temperature, C | passives |
|---|---|---|---|---|---|
| tt | typical | 1.20 | 0.80 | 27 | typical |
| ss_hot | slow | 1.08 | 0.72 | 105 | wcs |
| ss_cold | slow | 1.08 | 0.72 | -40 | wcs |
| ff_cold | fast | 1.32 | 0.88 | -40 | bcs |

The drain rail runs from 0.72 to 0.88 V, the 1.2 V rail from 1.08 to 1.32 V, the temperature from -40 to 105 C
and the input frequency from 2.400 to 2.4835 GHz. Unless a figure says otherwise it is taken at 2.44 GHz and at
the corner's own rails.

The characterisation conditions are given in the next table.

| item | condition |
|---|---|
| RF drive | 50 ohm pulse source, 0 to VDD12, 40 ps edges, 50% duty |
| rails | each through 0.5 ohm and 0.5 nH |
| RFOUT load | 150 fF pad and 50 ohm |
| TEST load | 1 Mohm and 1 pF, the tester's input |
| control inputs | 200 ps edges; CLK at 250 MHz in the whole-circuit bench |
| harmonics and power | Fourier integrals over 20 whole cycles, once the gate bias has settled |

## 4. Electrical characteristics

<!-- generated: run -->
<!-- generated by tools/datasheet.py (make datasheet) from the sign-off run at commit 111e42e; do not edit -->

The figures of this datasheet come from `signoff run signoff/anaverra.toml` at commit 111e42e, at the corners tt, ss_hot, ss_cold, ff_cold. The run's verdict is SIGNOFF PASS.
<!-- end generated -->

The following table gives each figure's least, typical and greatest value. The typical value is taken at tt at
its own rails and 2.44 GHz, or at the single tt condition that the figure names. Figures over mismatch samples
show no typical value. The source column names the netlists that made the figure: the extracted core is the seven
drawn blocks from their extracted netlists (capacitance only, with the core's estimated metal resistance and wire
loads between the blocks) and the coils' lumped models. The sign-off run's own table calls such rows "on the
schematic" because the coils have no layout. A figure that the run did not produce is shown as missing.

<!-- generated: characteristics -->
<!-- generated by tools/datasheet.py (make datasheet) from the sign-off run at commit 111e42e; do not edit -->

| parameter | conditions | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|
| Output power | 2.44 GHz | 7.24 | 10.36 | 12.51 | dBm | >= 7 at tt, >= 5 | extracted core | 111e42e, `pa` |
| Output power at the band edges | 2.400 and 2.4835 GHz | 7.18 | n/a | 12.57 | dBm | >= 5 | extracted core | 111e42e, `pa` |
| Drain efficiency | 2.44 GHz | 38.6 | 49.1 | 58.1 | % | >= 30 at tt, >= 22, stretch >= 40 at tt | extracted core | 111e42e, `pa` |
| Power-added efficiency, both rails' DC power | 2.44 GHz | 12.6 | 18.0 | 22.2 | % | none | extracted core | 111e42e, `pa` |
| Total DC power of both rails | 2.44 GHz | 41.7 | 60.2 | 80.0 | mW | <= 70 at tt | extracted core | 111e42e, `pa` |
| Peak drain voltage | 0.88 V drain rail | 1.64 | 1.94 | 2.14 | V | <= 3.3 | extracted core | 111e42e, `pa` |
| Second harmonic at the load | 2.44 GHz | -48.8 | -47.9 | -37.1 | dBc | <= -30 | extracted core | 111e42e, `pa` |
| Second harmonic at the band edges | 2.400 and 2.4835 GHz | -49.7 | n/a | -34.0 | dBc | <= -30 | extracted core | 111e42e, `pa` |
| Third harmonic at the load | 2.44 GHz | -43.6 | -42.8 | -42.8 | dBc | none | extracted core | 111e42e, `pa` |
| Fifth harmonic at the load | 2.44 GHz | -66.7 | -57.2 | -57.2 | dBc | none | extracted core | 111e42e, `pa` |
| Detector reading error | drain rail 0.72, 0.8 and 0.88 V | 0.01 | 0.01 | 0.40 | dB | <= 1 | extracted core | 111e42e, `pa` |
| Detector reading error, mismatch | 10 samples at tt, 0.72 and 0.88 V | 0.00 | n/a | 0.12 | dB | <= 1 at tt | extracted core | 111e42e, `pa` |
| Detector and mux error, block alone | RFOUT peak 0.55 to 0.95 V | 0.19 | 0.23 | 0.40 | dB | <= 1 | extracted detector, test_mux | 111e42e, `det_transfer` |
| Power change between two 20-cycle windows | 2.44 GHz | 0.000 | 0.002 | 0.026 | dB | <= 0.05 | extracted core | 111e42e, `pa` |
| Switch gate low level | 2.44 GHz | 0.30 | 0.32 | 0.36 | V | none | extracted core | 111e42e, `pa` |
| Switch gate high level | 2.44 GHz | 1.17 | 1.19 | 1.21 | V | none | extracted core | 111e42e, `pa` |
| Drain voltage at turn-on, gate through 0.65 V | 2.44 GHz | 0.94 | 1.10 | 1.17 | V | none | extracted core | 111e42e, `pa` |
| Switch V(D,S) over the run | 0.88 V drain rail | 1.64 | 1.94 | 2.14 | V | <= 3 | extracted core | 111e42e, `pa` |
| Switch V(D,G) over the run | 0.88 V drain rail | 1.29 | 1.60 | 1.89 | V | <= 3 | extracted core | 111e42e, `pa` |
| Output after loss of drive, stopped low | EN high | -163 | -133 | -133 | dBm | <= -40 | extracted core | 111e42e, `idle` |
| Output after loss of drive, stopped high | EN high | -144 | -128 | -128 | dBm | <= -40 | extracted core | 111e42e, `idle` |
| Drain current after loss of drive, stopped low | EN high | 0.000 | 0.000 | 0.000 | mA | <= 1 | extracted core | 111e42e, `idle` |
| Drain current after loss of drive, stopped high | EN high | 0.000 | 0.000 | 0.000 | mA | <= 1 | extracted core | 111e42e, `idle` |
| Switch V(D,S) after loss of drive, stopped low | 0.88 V drain rail | 1.62 | 1.93 | 2.14 | V | <= 3 | extracted core | 111e42e, `idle` |
| Switch V(D,S) after loss of drive, stopped high | 0.88 V drain rail | 1.62 | 1.93 | 2.14 | V | <= 3 | extracted core | 111e42e, `idle` |
| Gate pull-down after loss of drive | gate under 0.2 V | 4.79 | 5.96 | 7.14 | ns | <= 10 | extracted drv_front, drv_last, gate_bias, switch | 111e42e, `bias_check` |
| Gate pull-down, mismatch | 10 samples at tt | 5.75 | n/a | 6.19 | ns | <= 10 at tt | extracted drv_front, drv_last, gate_bias, switch | 111e42e, `bias_check` |
| drv_last 20-80% edge | into Cc and the switch gate | 26.5 | 37.6 | 54.5 | ps | <= 65 | extracted drv_front, drv_last, gate_bias, switch | 111e42e, `drv_edge` |
| Switch off-state current | 3.0 V drain, 0.35 V gate | 0.0000 | 0.0024 | 0.0076 | mA | <= 0.1 | extracted switch | 111e42e, `switch_rc` |
| Power ripple over the band | 2.400 to 2.4835 GHz | 0.16 | 0.19 | 0.26 | dB | <= 1 | model | 111e42e, `model` |
| Model against transistors, output power | 2.44 GHz | 0.08 | 0.17 | 0.29 | dB | <= 0.5 | model | 111e42e, `model` |
| Control logic bench failures | self-checking bench | 0 | 0 | 0 | - | <= 0 at tt | RTL in Icarus | 111e42e, `logic` |
| Control logic outputs unknown after reset | Icarus | 0 | 0 | 0 | - | <= 0 at tt | RTL in Icarus | 111e42e, `logic` |
| Control logic flow violations | routing, DRC, antenna | 0 | 0 | 0 | - | <= 0 at tt | routed logic (OpenROAD) | 111e42e, `flow` |
| Control logic setup slack | slow and fast, 5% derate | 1.810 | 1.810 | 1.810 | ns | >= 0 at tt | routed logic (OpenROAD) | 111e42e, `flow` |
| Control logic hold slack | slow and fast, 5% derate | 0.069 | 0.069 | 0.069 | ns | >= 0 at tt | routed logic (OpenROAD) | 111e42e, `flow` |
<!-- end generated -->

The same figures at each corner are given in the next table. A cell holds the worst value at that corner over
the conditions in the table above, and n/a where the figure is set at other corners alone.

<!-- generated: corners -->
<!-- generated by tools/datasheet.py (make datasheet) from the sign-off run at commit 111e42e; do not edit -->

| parameter | unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Output power | dBm | 10.36 | 7.24 | 9.30 | 12.51 |
| Output power at the band edges | dBm | 10.28 | 7.18 | 9.19 | 12.42 |
| Drain efficiency | % | 49.1 | 38.6 | 52.3 | 58.1 |
| Power-added efficiency, both rails' DC power | % | 18.0 | 12.6 | 19.1 | 22.2 |
| Total DC power of both rails | mW | 60.2 | 41.7 | 44.5 | 80.0 |
| Peak drain voltage | V | 1.94 | 1.64 | 1.89 | 2.14 |
| Second harmonic at the load | dBc | -47.9 | -48.8 | -47.6 | -37.1 |
| Second harmonic at the band edges | dBc | -45.0 | -47.9 | -46.0 | -34.0 |
| Third harmonic at the load | dBc | -42.8 | -42.9 | -43.6 | -43.3 |
| Fifth harmonic at the load | dBc | -57.2 | -65.7 | -66.7 | -57.6 |
| Detector reading error | dB | 0.03 | 0.26 | 0.27 | 0.40 |
| Detector reading error, mismatch | dB | 0.12 | n/a | n/a | n/a |
| Detector and mux error, block alone | dB | 0.23 | 0.40 | 0.21 | 0.19 |
| Power change between two 20-cycle windows | dB | 0.002 | 0.021 | 0.026 | 0.000 |
| Switch gate low level | V | 0.32 | 0.36 | 0.36 | 0.30 |
| Switch gate high level | V | 1.19 | 1.17 | 1.20 | 1.21 |
| Drain voltage at turn-on, gate through 0.65 V | V | 1.10 | 0.94 | 0.97 | 1.17 |
| Switch V(D,S) over the run | V | 1.94 | 1.64 | 1.89 | 2.14 |
| Switch V(D,G) over the run | V | 1.60 | 1.29 | 1.48 | 1.89 |
| Output after loss of drive, stopped low | dBm | -133 | -163 | -150 | -133 |
| Output after loss of drive, stopped high | dBm | -128 | -144 | -134 | -134 |
| Drain current after loss of drive, stopped low | mA | 0.000 | 0.000 | 0.000 | 0.000 |
| Drain current after loss of drive, stopped high | mA | 0.000 | 0.000 | 0.000 | 0.000 |
| Switch V(D,S) after loss of drive, stopped low | V | 1.93 | 1.62 | 1.86 | 2.14 |
| Switch V(D,S) after loss of drive, stopped high | V | 1.93 | 1.62 | 1.86 | 2.14 |
| Gate pull-down after loss of drive | ns | 5.96 | 7.14 | 6.66 | 4.79 |
| Gate pull-down, mismatch | ns | 6.19 | n/a | n/a | n/a |
| drv_last 20-80% edge | ps | 37.6 | 54.5 | 50.4 | 26.5 |
| Switch off-state current | mA | 0.0024 | 0.0076 | 0.0000 | 0.0012 |
| Power ripple over the band | dB | 0.19 | 0.16 | 0.26 | 0.17 |
| Model against transistors, output power | dB | 0.17 | 0.08 | 0.09 | 0.29 |
| Control logic bench failures | - | 0 | n/a | n/a | n/a |
| Control logic outputs unknown after reset | - | 0 | n/a | n/a | n/a |
| Control logic flow violations | - | 0 | n/a | n/a | n/a |
| Control logic setup slack | ns | 1.810 | n/a | n/a | n/a |
| Control logic hold slack | ns | 0.069 | n/a | n/a | n/a |
<!-- end generated -->

## 5. Typical curves

The curves of the Verilog-A model use the parameters fitted to each corner's block simulations. The model is
compared with the whole-circuit run on output power at 2.44 GHz in the characteristics (model against
transistors).

<!-- generated: figure-supply -->
<!-- generated by tools/datasheet.py (make datasheet) from doc/model_sweeps.csv; do not edit -->

![Figure 1](img/model_supply.png)

*Figure 1. Output power and drain efficiency at the full step with both rails moved together from 1.08/0.72 to 1.32/0.88 V at 2.44 GHz and each corner's temperature. From the Verilog-A model, parameters from each corner's block simulations; model_sweeps.csv by tools/model_sweeps.py (make sweeps); drawn by tools/datasheet.py (make datasheet).*
<!-- end generated -->

<!-- generated: figure-band -->
<!-- generated by tools/datasheet.py (make datasheet) from doc/model_sweeps.csv; do not edit -->

![Figure 2](img/model_band.png)

*Figure 2. Output power at the full step from 2.400 to 2.4835 GHz at each corner's rails. From the Verilog-A model, parameters from each corner's block simulations; model_sweeps.csv by tools/model_sweeps.py (make sweeps); drawn by tools/datasheet.py (make datasheet).*
<!-- end generated -->

<!-- generated: figure-temperature -->
<!-- generated by tools/datasheet.py (make datasheet) from doc/model_sweeps.csv; do not edit -->

![Figure 3](img/model_temperature.png)

*Figure 3. Output power and drain efficiency at the full step from -40 to 105 C, tt process, 1.2/0.8 V, 2.44 GHz. From the Verilog-A model, parameters from each corner's block simulations; model_sweeps.csv by tools/model_sweeps.py (make sweeps); drawn by tools/datasheet.py (make datasheet).*
<!-- end generated -->

Figure 4 shows the switch's drain and gate, and the output, in steady state at tt. The network is tuned for
output power at ss_hot and a flat band rather than for exact zero-voltage switching, so the drain is not at zero
when the gate rises (the drain voltage at turn-on is in Section 4).

<!-- generated: figure-waves -->
<!-- generated by tools/datasheet.py (make datasheet) from the sign-off run at commit 111e42e; do not edit -->

![Figure 4](img/pa_waves.png)

*Figure 4. Switch drain-source voltage and gate (top), and RFOUT into 50 ohm (bottom), over three cycles in steady state at tt, 0.8 V, 2.44 GHz. From the extracted core, sign-off run at commit 111e42e, pa run tt; drawn by tools/datasheet.py (make datasheet).*
<!-- end generated -->

<!-- generated: figure-detector -->
<!-- generated by tools/datasheet.py (make datasheet) from the sign-off run at commit 111e42e; do not edit -->

![Figure 5](img/det_reading.png)

*Figure 5. Detector reading, ((V_VDET - V_VREP)/K)^2/100 W, against the simulated output power at every corner and drain rail, with the 1:1 line and +-1 dB. From the extracted core, sign-off run at commit 111e42e, pa runs; drawn by tools/datasheet.py (make datasheet).*
<!-- end generated -->

<!-- generated: figure-harmonics -->
<!-- generated by tools/datasheet.py (make datasheet) from the sign-off run at commit 111e42e; do not edit -->

![Figure 6](img/harmonics.png)

*Figure 6. H2, H3 and H5 at the 50 ohm load at 2.44 GHz and each corner's rails. From the extracted core, sign-off run at commit 111e42e, pa runs; drawn by tools/datasheet.py (make datasheet).*
<!-- end generated -->

Figures 7 and 8 follow the power control of Section 7.4 in the model: the held step chosen again at each point
(solid), and the step chosen at 27 C and 1.2/0.8 V kept while the temperature or the rails move (dashed).

<!-- generated: figure-held-temperature -->
<!-- generated by tools/datasheet.py (make datasheet) from doc/model_sweeps.csv; do not edit -->

![Figure 7](img/model_held_temperature.png)

*Figure 7. Output power (left) and both rails' DC power (right) from -40 to 105 C at each corner's rails: the held step chosen again at each temperature (solid) and the step chosen at 27 C and 1.2/0.8 V kept (dashed). From the Verilog-A model, parameters from each corner's block simulations; model_sweeps.csv by tools/model_sweeps.py (make sweeps); drawn by tools/datasheet.py (make datasheet).*
<!-- end generated -->

<!-- generated: figure-held-supply -->
<!-- generated by tools/datasheet.py (make datasheet) from doc/model_sweeps.csv; do not edit -->

![Figure 8](img/model_held_supply.png)

*Figure 8. Output power (left) and both rails' DC power (right) with both rails moved together from 1.08/0.72 to 1.32/0.88 V at each corner's temperature: the held step chosen again at each point (solid) and the step chosen at 27 C and 1.2/0.8 V kept (dashed). From the Verilog-A model, parameters from each corner's block simulations; model_sweeps.csv by tools/model_sweeps.py (make sweeps); drawn by tools/datasheet.py (make datasheet).*
<!-- end generated -->

## 6. Production test at DC

### 6.1 Principle

With the amplifier running into its 50 ohm load, the tester reads two DC voltages at TEST: VDET, the held peak
of the tapped output, and VREP, the replica's level. Their difference is proportional to the RFOUT amplitude.
One constant K, calibrated once at typical, converts the difference to output power:

P = ((V_VDET - V_VREP) / K)^2 / 100 W

where 100 ohm is twice the 50 ohm load, so (V_VDET - V_VREP) / K is the RFOUT peak amplitude in volts. In dBm
the reading is 10 log10(P / 1 mW). K is negative because VDET falls as the amplitude rises. Its sign does not
matter in the formula.

### 6.2 Sequence

The tester follows these steps.

1. Apply VDD12 and VDRAIN with RST_N low and run CLK at 50 MHz. Every enable is low: the gate is pulled to VSS,
   the driver's output is low, the detector is off and TEST floats.
2. Set PWR[1:0] to 3 (the full step) and release RST_N with EN, TEST_EN and TEST_SEL low.
3. Apply the RF drive at RFIN at the channel frequency and terminate RFOUT in 50 ohm on the load board.
4. Raise TEST_EN, TEST_SEL and EN together. DRV_EN0, DET_EN, TM_ON and TM_SEL rise at the third rising edge of
   CLK, and BIAS_EN0 with every slice of the step at the fourth (Section 7.1). Wait for the gate bias and the detector to settle, then read
   V(TEST) as V_VDET.
5. Lower TEST_SEL. TM_SEL falls at the third rising edge. Wait for TEST to settle, then read V(TEST) as V_VREP.
6. Lower EN and TEST_EN. The amplifier stops in the order of Section 7.1 and TEST floats again.
7. Compute P from the two reads with the formula of Section 6.1 and the K of Section 6.3.

The whole-circuit bench reads VDET 37 ns after BIAS_EN rises and VREP 7.5 ns after TM_SEL falls, with a
250 MHz control clock. A tester should wait at least 1 us after each change. That wait must be checked against
the settling times of the following table, which the sign-off run's benches measured.

<!-- generated: timing -->
<!-- generated by tools/datasheet.py (make datasheet) from the sign-off run at commit 111e42e; do not edit -->

| time, ns | figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Gate bias settled after the enable, worst slice | `bias_check` settle_ns | 10.1 | 13.0 | 13.0 | 7.7 |
| Detector started after DET_EN, no RF | `det_transfer` start_ns | 26.3 | 27.3 | 26.6 | 25.6 |
| TEST settled after TM_SEL changes | `mux_check` settle_ns | 8.0 | 9.0 | 13.8 | 7.6 |
| BIAS_EN after DRV_EN, 250 MHz control clock | `pa` bias_lag_ns | 4.0 | 4.0 | 4.0 | 4.0 |
| DRV_EN after BIAS_EN falls, 250 MHz control clock | `pa` drv_lag_ns | 4.0 | 4.0 | 4.0 | 4.0 |
<!-- end generated -->

The tester's input must load TEST no more than the characterised 1 Mohm and 1 pF, because the detector's hold
node and the multiplexer's transmission gates have a finite output resistance.

### 6.3 Calibration

K is the detector's gain from the RFOUT peak amplitude to V_VDET - V_VREP, taken from the whole-circuit run at
tt, 0.8 V and 2.44 GHz on the extracted core. Its value is given below.

<!-- generated: calibration -->
<!-- generated by tools/datasheet.py (make datasheet) from the sign-off run at commit 111e42e; do not edit -->

K = -0.3507 V/V, the value in the run's pa deck and in benches/det_cal.inc, made by `make det-cal` (`signoff sim signoff/anaverra.toml pa --corner tt --at vdrain=0.8 --at fin=2.44e9 --samples 0 --out build/det_cal`).
<!-- end generated -->

### 6.4 Accuracy

The detector error is |10 log10(P_detector / P_simulated)|, where P_simulated is the output power of the same
run. The specification allows 1.0 dB over the drain rail at every corner after the one-point calibration at
typical. The error at each corner and drain rail, and the worst of the fixed-seed mismatch samples at tt, is
given in the next table (extracted core, `pa` runs of the sign-off run).

<!-- generated: detector-error -->
<!-- generated by tools/datasheet.py (make datasheet) from the sign-off run at commit 111e42e; do not edit -->

| corner | 0.72 V | 0.8 V | 0.88 V |
|---|---|---|---|
| tt | 0.03 | 0.01 | 0.03 |
| ss_hot | 0.26 | 0.24 | 0.23 |
| ss_cold | 0.22 | 0.25 | 0.27 |
| ff_cold | 0.24 | 0.30 | 0.40 |
| tt, worst of the mismatch samples | 0.12 | n/a | 0.11 |
<!-- end generated -->

### 6.5 Detector floor

With no output power, V_VDET - V_VREP is not zero but a small offset, the detector floor. The following table
gives it in millivolts and as the output power that the formula of Section 6.1 turns it into. A reading that
converts to less than the floor's power is treated as no output, and not as a low output power.

<!-- generated: floor -->
<!-- generated by tools/datasheet.py (make datasheet) from the sign-off run at commit 111e42e; do not edit -->

| corner | floor, mV | floor, dBm | from |
|---|---|---|---|
| tt | -86.4 | -2.2 | `det_transfer` run tt |
| ss_hot | -88.8 | -1.9 | `det_transfer` run ss_hot |
| ss_cold | -84.4 | -2.4 | `det_transfer` run ss_cold |
| ff_cold | -87.8 | -2.0 | `det_transfer` run ff_cold |
<!-- end generated -->

## 7. Enable sequence and device stress

### 7.1 Enable sequence

pa_ctrl registers every enable. The inputs EN, TEST_EN, TEST_SEL and PWR pass a two-stage synchroniser, so an
enable changes at a fixed rising edge of CLK after its input, as the following table gives. PWR is taken after two
equal synchronised samples, and EN acts only once a step has been taken after reset. The times are the
latest at the nominal 50 MHz and at the highest control clock, 250 MHz; the earliest is one period less.

| input change | output | rising edge of CLK | 50 MHz, ns | 250 MHz, ns |
|---|---|---|---|---|
| EN rises, PWR taken | DRV_EN0 and DET_EN rise | 3rd | 60 | 12 |
| EN rises, PWR taken | BIAS_EN0 and the step's slices 1 to 3 (drive and bias enables) rise | 4th | 80 | 16 |
| RST_N rises with EN high and PWR set | DRV_EN0 and DET_EN rise | 5th | 100 | 20 |
| RST_N rises with EN high and PWR set | BIAS_EN0 and the step's slices rise | 6th | 120 | 24 |
| EN falls | BIAS_EN0 and slices 1 to 3 (drive and bias enables) fall | 3rd | 60 | 12 |
| EN falls | DRV_EN0 and DET_EN fall | 4th | 80 | 16 |
| PWR changes, EN high | the first slice of the change (drive and bias enables together) | 5th | 100 | 20 |
| PWR changes by more than one step, EN high | each further slice | one edge each | 20 | 4 |
| TEST_EN changes | TM_ON follows | 3rd | 60 | 12 |
| TEST_SEL changes | TM_SEL follows | 3rd | 60 | 12 |
| RST_N falls | every enable falls | none (asynchronous) | | |

No BIAS_EN is high while DRV_EN0 is low, and each slice's drive and bias enables change on the same edge, so a
gate is biased only while its driver runs. If the RF drive
stops while EN is high, the drive activity detector turns the bias off and pulls the gate under 0.2 V. The time
that takes, the output and the drain current that remain are in the characteristics (loss of drive).

### 7.2 Switch stress

The switch is an sg13_hv_nmos of 0.45 um gate length. Its model card sets VDS_MAX, VGD_MAX and VGS_MAX to
3.0 V, and the SG13G2 Process Specification (Section 2.4, HV-NMOS) states its 3.3 V rating for gate lengths of
0.6 um and more. The 3.0 V figure is therefore taken as the switch's rating. The sign-off run holds V(D,S) and
V(D,G) of the switch to it over the whole run, enable and disable included, at the 0.88 V drain rail, and after
a loss of drive (Section 4). The specification's own limit on the peak drain voltage, 3.3 V, is looser.

The same model card sets VDB_MAX = 1.6 V for the drain-to-bulk junction. This is not taken as binding. The
switch's bulk is at VSS, so V(D,B) equals V(D,S), and the Class-E relations put the ideal drain peak at 3.56
times the drain rail. The card's figure contradicts the process specification's junction figures, whose
breakdown voltage of the hv n+ to p-well junction (BVNPWhv) is 12 V (SG13G2 Process Specification, Section 2.4).

The sg13_lv devices are rated 1.6 V on their model card, so none of them connects to the switch's drain. The
driver's last stage reaches the gate only through the coupling capacitor, the gate's pull-downs are hv devices,
and the detector's follower sees RFOUT through its tap capacitor.

### 7.3 Power steps

PWR[1:0] adds switch slices of 7, 3, 6 and 16 cells (cumulative 7, 10, 16 and 32): 3 is the full step, every
figure of the other sections, and 0 the least. The following table is from one `staircase` run a corner at the
corner's own rails, PWR stepped from 3 down to 0 and back up, each step measured over 20 cycles at least 30 ns
after its slice's enable edge, with pa_ctrl in the run. It gives each step's output, drain efficiency, the split
of the DC power between the drain rail and the 1.2 V rail, and the detector's estimate of the step (Section 6.1).

<!-- generated: steps -->
<!-- generated by tools/datasheet.py (make datasheet) from the sign-off run at commit 111e42e; do not edit -->

| corner | step | output, dBm | drain efficiency, % | drain rail, mW | 1.2 V rail, mW | total DC, mW | detector estimate, dBm |
|---|---|---|---|---|---|---|---|
| tt | 3 | 10.36 | 49.1 | 22.1 | 38.0 | 60.2 | 10.41 |
| tt | 2 | 8.24 | 39.6 | 16.8 | 20.9 | 37.7 | 8.29 |
| tt | 1 | 5.95 | 31.0 | 12.7 | 14.4 | 27.1 | 6.08 |
| tt | 0 | 3.73 | 24.3 | 9.7 | 11.0 | 20.7 | 4.08 |
| ss_hot | 3 | 7.24 | 38.6 | 13.7 | 28.0 | 41.7 | 7.55 |
| ss_hot | 2 | 4.29 | 28.6 | 9.4 | 15.6 | 25.0 | 4.79 |
| ss_hot | 1 | 1.49 | 21.2 | 6.7 | 10.7 | 17.4 | 2.53 |
| ss_hot | 0 | -1.00 | 16.0 | 5.0 | 8.2 | 13.1 | 0.94 |
| ss_cold | 3 | 9.31 | 52.3 | 16.3 | 28.2 | 44.5 | 9.56 |
| ss_cold | 2 | 7.05 | 41.9 | 12.1 | 15.7 | 27.8 | 7.24 |
| ss_cold | 1 | 4.66 | 32.6 | 9.0 | 10.8 | 19.8 | 4.94 |
| ss_cold | 0 | 2.36 | 25.2 | 6.8 | 8.2 | 15.0 | 2.85 |
| ff_cold | 3 | 12.51 | 58.1 | 30.7 | 49.4 | 80.0 | 12.14 |
| ff_cold | 2 | 11.05 | 50.3 | 25.4 | 27.2 | 52.5 | 10.80 |
| ff_cold | 1 | 9.36 | 42.0 | 20.5 | 18.7 | 39.2 | 9.13 |
| ff_cold | 0 | 7.52 | 34.3 | 16.5 | 14.3 | 30.8 | 7.34 |

From the extracted core, `staircase` runs of the sign-off run at commit 111e42e, down pass.
<!-- end generated -->

A change of PWR moves the first slice at the fifth rising edge of CLK (Section 7.1) and each slice's drive and
bias enables together. Into a 3:1 load at 315 degrees and 0.88 V (`vswr`, ff_cold, sign-off run), the switch sees
at most 2.78 V V(D,S) and 2.68 V V(D,G) when slice 3 comes back in.

### 7.4 Power control

A controller outside the macro can hold the least step whose output the detector reads at a threshold T or
over. It reads the detector through the test mode while the amplifier runs:

1. With EN high at the running step, raise TEST_EN with TEST_SEL low, wait for TEST after TM_SEL turns (the
   table below), and read V(TEST) once as V_VREP.
2. Raise TEST_SEL, wait, and read V(TEST) as V_VDET at the running step.
3. Compute the estimate P from the two reads and K with the formula of Section 6.1.
4. To choose the held step, start at the full step and move down one step while the step below reads T or
   more: set PWR one step lower, wait (the table below), read V_VDET, and go back up one step if P is under T.
   The full step is held when even its own P is under T.
5. Re-read V_VDET at the running step at the read interval. If P falls under T - h, move up one step, wait and
   read again.

The read interval must be short enough that the rails and the temperature move less between two reads than the
moves of the last table below. The second table gives, at each corner, the step that the model holds at 27 C and
1.2/0.8 V, and the temperatures (at the corner's own rails) and drain rails (at the corner's own temperature, the
1.2 V rail moving with the drain rail) over which that step, kept, gives 5 dBm or more. The last table gives, at
each step, the least move of the drain rail or of the temperature from a point where the step's output reaches T
to one where it is under 5 dBm: a step held at T survives any smaller move between two reads. Both are from the
model.

<!-- generated: power-control -->
<!-- generated by tools/datasheet.py (make datasheet) from the sign-off run at commit 111e42e; do not edit -->

T = 7.5 dBm and h = 0.5 dB (benches/power_control.inc), so a step is left once its estimate is under 7 dBm; K = -0.3507 V/V (Section 6.3).

| wait from the pin change | rule, latest | 50 MHz, ns | 250 MHz, ns | source |
|---|---|---|---|---|
| PWR changed by 1 step | 5 clock periods + 30 ns | 130 | 50 | step_settle row; worst 12.1 ns, `staircase`, extracted core, commit 111e42e |
| PWR changed by 3 steps | 7 clock periods + 30 ns | 170 | 58 | step_settle row; worst 12.1 ns, `staircase`, extracted core, commit 111e42e |
| TEST_SEL turned (TM_SEL, the mux) | 3 clock periods + 20 ns | 80 | 32 | mux_settle row; worst 13.8 ns, `mux_check`, extracted test_mux, commit 111e42e |

| corner | step held at 27 C, 1.2/0.8 V | temperature held over, C (corner's rails) | drain rail held over, V (corner's temperature; the 1.2 V rail with it) |
|---|---|---|---|
| tt | 2 | -40 (path's end) to 105 (path's end) | 0.72 (path's end) to 0.88 (path's end) |
| ss_hot | 3 | -40 (path's end) to 105 (path's end) | 0.72 (path's end) to 0.88 (path's end) |
| ss_cold | 3 | -40 (path's end) to 105 (path's end) | 0.72 (path's end) to 0.88 (path's end) |
| ff_cold | 2 | -40 (path's end) to 105 (path's end) | 0.72 (path's end) to 0.88 (path's end) |

Output at least 5 dBm with the step frozen where it was chosen; from the Verilog-A model, parameters from each corner's block simulations; model_sweeps.csv by tools/model_sweeps.py (make sweeps), frozen_temp and frozen_supply rows.

| corner | step | drain rail's move covered, V (corner's temperature; the 1.2 V rail with it) | temperature's move covered, C (corner's rails) |
|---|---|---|---|
| tt | 3 | any (never under 5 dBm on the path) | any (never under 5 dBm on the path) |
| tt | 2 | any (never under 5 dBm on the path) | any (never under 5 dBm on the path) |
| tt | 1 | never chosen: under T | 64.6 C |
| tt | 0 | never chosen: under T | never chosen: under T |
| ss_hot | 3 | any (never under 5 dBm on the path) | any (never under 5 dBm on the path) |
| ss_hot | 2 | never chosen: under T | 100 C |
| ss_hot | 1 | never chosen: under T | never chosen: under T |
| ss_hot | 0 | never chosen: under T | never chosen: under T |
| ss_cold | 3 | any (never under 5 dBm on the path) | any (never under 5 dBm on the path) |
| ss_cold | 2 | any (never under 5 dBm on the path) | never chosen: under T |
| ss_cold | 1 | 0.153 V | never chosen: under T |
| ss_cold | 0 | never chosen: under T | never chosen: under T |
| ff_cold | 3 | any (never under 5 dBm on the path) | any (never under 5 dBm on the path) |
| ff_cold | 2 | any (never under 5 dBm on the path) | any (never under 5 dBm on the path) |
| ff_cold | 1 | any (never under 5 dBm on the path) | 76.9 C |
| ff_cold | 0 | never chosen: under T | never chosen: under T |

At each step, the least move from a point where the step's output is 7.5 dBm (T) or more to one where it is under 5 dBm; from the Verilog-A model, parameters from each corner's block simulations; model_sweeps.csv by tools/model_sweeps.py (make sweeps), supply and temp rows.
<!-- end generated -->

The held step at each corner (from the sign-off run's `staircase` runs) and at the corner crossings (from the
corner-crossings table, `make crossings`) is given in the next table, with its split of the two rails' power.
Its drain efficiency is given beside the full step's.

<!-- generated: held-step -->
<!-- generated by tools/datasheet.py (make datasheet) from the sign-off run at commit 111e42e; do not edit -->

| corner | held step | output, dBm | drain efficiency, % | full step's drain efficiency, % | drain rail, mW | 1.2 V rail, mW | total DC, mW | source |
|---|---|---|---|---|---|---|---|---|
| tt | 2 | 8.24 | 39.6 | 49.1 | 16.8 | 20.9 | 37.7 | extracted core, sign-off run at commit 111e42e |
| ss_hot | 3 | 7.24 | 38.6 | 38.6 | 13.7 | 28.0 | 41.7 | extracted core, sign-off run at commit 111e42e |
| ss_cold | 3 | 9.31 | 52.3 | 52.3 | 16.3 | 28.2 | 44.5 | extracted core, sign-off run at commit 111e42e |
| ff_cold | 1 | 9.36 | 42.0 | 58.1 | 20.5 | 18.7 | 39.2 | extracted core, sign-off run at commit 111e42e |
| x_ff_cap_wcs | 0 | 7.84 | 35.7 | 58.3 | 17.0 | 15.0 | 32.0 | extracted core, `make crossings` at commit e2ee666, the staircase at commit 20295a8 |
| x_ff_hot | 3 | 8.33 | 41.7 | 41.7 | 16.3 | 32.8 | 49.1 | extracted core, `make crossings` at commit e2ee666, the staircase at commit 20295a8 |
| x_fs | 3 | 7.89 | 40.6 | 40.6 | 15.1 | 31.1 | 46.2 | extracted core, `make crossings` at commit e2ee666, the staircase at commit 20295a8 |
| x_sf | 3 | 7.60 | 39.7 | 39.7 | 14.5 | 30.6 | 45.1 | extracted core, `make crossings` at commit e2ee666, the staircase at commit 20295a8 |
| x_ss_cap_bcs | 3 | 7.21 | 38.1 | 38.1 | 13.8 | 28.0 | 41.8 | extracted core, `make crossings` at commit e2ee666, the staircase at commit 20295a8 |
| x_ss_cold_hi | 1 | 8.39 | 38.2 | 56.2 | 18.1 | 17.6 | 35.7 | extracted core, `make crossings` at commit e2ee666, the staircase at commit 20295a8 |
| x_ss_res_bcs | 3 | 7.27 | 38.5 | 38.5 | 13.8 | 29.3 | 43.1 | extracted core, `make crossings` at commit e2ee666, the staircase at commit 20295a8 |

The specification's stretch row on drain efficiency (40% at tt) judges the full step, PWR = 3; the held step's efficiency is printed beside it and is not judged by it.
<!-- end generated -->

## 8. Not characterised

The following are not characterised, and no figure in this datasheet covers them.

- Load mismatch. Every figure is into 50 ohm with the 150 fF pad. Output power, efficiency and switch stress into
  a mismatched antenna are not simulated.
- ESD. The macro carries no ESD protection of its own and none was simulated. RFIN, RFOUT and TEST rely on the
  chip's pad ring.
- Ageing. Hot-carrier and bias-temperature degradation of the switch and the driver are not simulated, and the
  3.0 V rating is a model-card figure without a lifetime statement.
- Noise and spurious output beyond the fifth harmonic. ngspice has no periodic noise analysis, and no spectrum
  beyond H5 was taken.
- Drawn coils. The coils are lumped models with a stated Q. Their layout, coupling and the metal resistance of
  the drawn core are estimates.
- Silicon. Every figure is from simulation.

## 9. Sources of the figures

Every figure in Sections 4 to 6 is generated by `make datasheet` (`tools/datasheet.py`) from a sign-off run
folder (`RUN`, build/signoff/anaverra by default), from the model's sweep table of `make sweeps` and from the
detector calibration of `make det-cal`. Each generated block names its run and commit, and each curve's
caption says whether it comes from the model, the schematic or the extracted core. The corner crossings run
outside CI are recorded in the corner-crossings table (`make crossings`); only their held step is repeated here
(Section 7.4), with the commit of their runs. T and h come from the power-control include
(`benches/power_control.inc`).
