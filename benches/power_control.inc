* ---------------------------------------------------------------------------
* power_control.inc  held-step threshold and hysteresis of the controller
* ---------------------------------------------------------------------------
* T: the lowest detector estimate that holds a step. A held step's output is at
* least T less the detector's 0.5 dB error row, so T = 7 + 0.5 keeps it at 7 dBm at tt
* and over 5 dBm everywhere; a lower T lets a step under 7 dBm that reads 0.5 dB high be
* held. The staircase at commit 4f2b2fa (extracted core, each corner at its own rails)
* holds step 2 at tt (8.23 dBm), the full step at ss_hot and ss_cold (7.19, 9.26 dBm) and
* step 1 at ff_cold (9.35 dBm), with errors of 0.37 dB or less at 5 dBm or more.
.csparam t_hold_dbm=7.5
* h: the held step is left for the step above once its estimate falls under T - h. An
* output under 5 dBm reads under 5 + 0.5 dBm, under T - h for h up to 2 dB (the same runs
* read every step under 5 dBm at 4.91 dBm or less); h of one detector error (0.5 dB) keeps a
* held step from toggling, and its output at 6.5 dBm or more until the step up.
.csparam h_hyst_db=0.5
