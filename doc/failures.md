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
