* det_cal.inc  detector calibration constant K (placeholder)
.csparam kdet=0.3
