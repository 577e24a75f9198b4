* ----------------------------------------------------------------------------
* se_timer.spice: replica-biased sense-enable delay with trim
* ----------------------------------------------------------------------------

.subckt se_timer START EN COPYIN BIASEN WEL TRIM0 TRIM1 TRIM2 SE CUT ROWEN VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* The bias runs from the start of the high phase until SE fires in a read,
* or until the rows are enabled in a write, where no SE follows.
xbias  BIASEN STOP VBN VDD VSS  delay_bias
xstop1 WEL ROWEN WRDONEN VDD VSS  nand2
xstop2 SE SEB VDD VSS             inv
xstop3 SEB WRDONEN STOP VDD VSS   nand2

* ----------------------------------------------------------------------------
* Starved stage and trim loads
* ----------------------------------------------------------------------------

xstage  START EN RAMP VBN VDD VSS  delay_stage

* Code k turns loads on by pulling their sources low. Loads are only ever
* added as the code rises, so the delay is monotonic in the code whatever
* the mismatch. The first step is three loads, because at code 0 the row is
* still rising and its split grows slowly.
xcap1a RAMP THERM1B VSS  trim_cap
xcap1b RAMP THERM1B VSS  trim_cap
xcap1c RAMP THERM1B VSS  trim_cap
xcap2  RAMP THERM2B VSS  trim_cap
xcap3  RAMP THERM3B VSS  trim_cap
xcap4  RAMP THERM4B VSS  trim_cap
xcap5  RAMP THERM5B VSS  trim_cap
xcap6  RAMP THERM6B VSS  trim_cap
xcap7  RAMP THERM7B VSS  trim_cap

xdriver  RAMP SE VDD VSS  se_driver

* CUT ends the word line. Its driver trips with SE's but carries only four
* predecode gates, so its edge leads SE's and the row falls within the cut
* budget even at ss.
xcutdrv  RAMP CUT VDD VSS  cut_driver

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
* Rise-only copy of the code-0 path, for the row enable
* ----------------------------------------------------------------------------

* The copy starts from the dummy predecode line, as the dummy word line does,
* so the rows' own predecode, row gate and driver stand against the dummy
* row's in the timer path. Its ramp sees as many loads as the timer's ramp
* and the same two driver inputs.
* ROWEN falls only when COPYIN falls; the rows themselves fall from the
* predecoded lines.
xcopy   COPYIN BIASEN RAMPC VBN VDD VSS  delay_stage

xcload1  RAMPC VDD VSS  trim_cap
xcload2  RAMPC VDD VSS  trim_cap
xcload3  RAMPC VDD VSS  trim_cap
xcload4  RAMPC VDD VSS  trim_cap
xcload5  RAMPC VDD VSS  trim_cap
xcload6  RAMPC VDD VSS  trim_cap
xcload7  RAMPC VDD VSS  trim_cap
xcload8  RAMPC VDD VSS  trim_cap

* One load on, and one fewer off, holds the rows back so that SE's decision
* at code 0 comes as the selected row starts to open.
xcextra  RAMPC VSS VSS  trim_cap

xcdriver  RAMPC ROWEN VDD VSS  se_driver
xcdummy   RAMPC CUTC VDD VSS   cut_driver

.ends se_timer
