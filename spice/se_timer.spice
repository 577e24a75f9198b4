* ----------------------------------------------------------------------------
* se_timer.spice: replica-biased sense-enable delay with trim
* ----------------------------------------------------------------------------

.subckt se_timer START EN TRIM0 TRIM1 TRIM2 SE VDD VSS

* ----------------------------------------------------------------------------
* Bias and starved stage
* ----------------------------------------------------------------------------

xbias   EN SE VBN VDD VSS          delay_bias
xstage  START EN RAMP VBN VDD VSS  delay_stage

* ----------------------------------------------------------------------------
* Trim loads
* ----------------------------------------------------------------------------

* Code k switches k equal loads onto RAMP. Loads are only ever added as the
* code rises, so the delay is monotonic in the code whatever the mismatch.
xswitch1  RAMP LOAD1 THERM1 THERM1B VDD VSS  tgate
xswitch2  RAMP LOAD2 THERM2 THERM2B VDD VSS  tgate
xswitch3  RAMP LOAD3 THERM3 THERM3B VDD VSS  tgate
xswitch4  RAMP LOAD4 THERM4 THERM4B VDD VSS  tgate
xswitch5  RAMP LOAD5 THERM5 THERM5B VDD VSS  tgate
xswitch6  RAMP LOAD6 THERM6 THERM6B VDD VSS  tgate
xswitch7  RAMP LOAD7 THERM7 THERM7B VDD VSS  tgate

xcap1  LOAD1 VSS  trim_cap
xcap2  LOAD2 VSS  trim_cap
xcap3  LOAD3 VSS  trim_cap
xcap4  LOAD4 VSS  trim_cap
xcap5  LOAD5 VSS  trim_cap
xcap6  LOAD6 VSS  trim_cap
xcap7  LOAD7 VSS  trim_cap

* ----------------------------------------------------------------------------
* Thermometer decode of TRIM
* ----------------------------------------------------------------------------

xinv0  TRIM0 TRIM0B VDD VSS  inv
xinv1  TRIM1 TRIM1B VDD VSS  inv
xinv2  TRIM2 TRIM2B VDD VSS  inv

xand01  TRIM0  TRIM1  AND01B VDD VSS  nand2
xor01   TRIM0B TRIM1B OR01   VDD VSS  nand2

xtherm1  TRIM0B TRIM1B TRIM2B THERM1 VDD VSS  nand3
xtherm2  TRIM1B TRIM2B THERM2 VDD VSS         nand2
xtherm3  TRIM2B AND01B THERM3 VDD VSS         nand2
xtherm4  TRIM2B THERM4 VDD VSS                inv
xtherm5  TRIM2  OR01   THERM5B VDD VSS        nand2
xtherm6  TRIM2  TRIM1  THERM6B VDD VSS        nand2
xtherm7  TRIM0  TRIM1  TRIM2 THERM7B VDD VSS  nand3

xcomp1  THERM1  THERM1B VDD VSS  inv
xcomp2  THERM2  THERM2B VDD VSS  inv
xcomp3  THERM3  THERM3B VDD VSS  inv
xcomp4  THERM4  THERM4B VDD VSS  inv
xcomp5  THERM5B THERM5  VDD VSS  inv
xcomp6  THERM6B THERM6  VDD VSS  inv
xcomp7  THERM7B THERM7  VDD VSS  inv

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

xdriver  RAMP SE VDD VSS  se_driver

.ends se_timer
