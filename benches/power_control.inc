* ---------------------------------------------------------------------------
* power_control.inc  held-step threshold and hysteresis of the controller
* ---------------------------------------------------------------------------
* T: the lowest detector estimate that holds a step. A held step's output is at
* least T less the detector's 0.5 dB error row, so T = 7 + 0.5 keeps it at 7 dBm at tt
.csparam t_hold_dbm=7.5
* h: the held step is left for the step above once its estimate falls under T - h
.csparam h_hyst_db=0.5
