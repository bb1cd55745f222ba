*------------------------------------------------------------------------------
* peak_detector.sp  Differentiating peak detector
*------------------------------------------------------------------------------
.subckt peak_detector SWT SWB BLANK PEAK IBIAS VDD VSS
.ends peak_detector
