Tanlock free-running frequency: injection off, at the code that the trim search reaches
* Tanlock specification, rows freerun and freerun_mc: fosc_mhz, the mean frequency over
* 16 cycles after 2 ns of settling with INJEN = 0, at the code that calibration reaches
* (the trim search of include/trim.spice, which measures exactly that at every pass).
* Also printed: code (the code reached) and step_mhz, the frequency step to the next code
* at that code (R9: 7-20 MHz). Nothing is printed when a trim pass moved the mismatch
* probe (R7), so the row then fails for a missing figure.
* The sign-off supplies the kit's models for the corner and the leaf cells' netlists.
.include ../spice/div32.spice
.include ../spice/tanlock.spice
.include ../tests/cases/prbs7.spice
.param vin_pp = 0.04
.include include/chain.spice
.control
save ckp ckn xdut.vbn
.endc
.include include/trim.spice
.control
if $trim_ok = 1
  echo "fosc_mhz = $ffr_mhz"
  echo "step_mhz = $fstep_mhz"
  echo "code = $code_final"
end
.endc
.end
