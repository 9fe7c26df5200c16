Tanlock free-running frequency at the trimmed code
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
* the trim search's reading at the code it reached is the figure; nothing is printed when a
* trim pass moved the mismatch probe (R7), so the row then fails for a missing figure.
* step_mhz: the frequency step to the next code at that code (R9).
if $trim_ok = 1
  echo "fosc_mhz = $ffr_mhz"
  echo "step_mhz = $fstep_mhz"
  echo "code = $code_final"
end
.endc
.end
