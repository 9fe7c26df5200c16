Tanlock lock bench: PRBS7 at vin_pp
.include ../spice/div32.spice
.include ../spice/tanlock.spice
.include ../tests/cases/prbs7.spice
* vin_pp comes from the row's `at`
.include include/chain.spice
.control
save ckp ckn ckdiv xdut.vbn
.endc
.include include/trim.spice
.control
* injection on: 5 ns of logic 0 at the code reached, PRBS7 from data start (tdata = 5 ns)
* to 40 ns after it, plus 0.2 ns of margin
alter vinj dc = $&vdddc
* the trapezoidal method at a 3 ps maximum step: nearer the gear method at 1 ps than gear at
* 2 ps (at tt, 40 mVpp: DDJ 1.306 against 1.278 and 1.345 ps) at about 80 % of gear 2 ps's cost
option method=trap
tran 1p 45.2n 0 3p
set ui_s = "$&uic"
* the code reached, the trim search's free-running reading there (injection off) and the
* step to the next code
if $trim_ok = 1
  echo "code = $code_final"
  echo "fosc_mhz = $ffr_mhz"
  echo "step_mhz = $fstep_mhz"
end
* CKDIV against half of VDDD (its CMOS threshold), for the divided clock's frequency over
* the window (lockfig.tcl: ckdiv_mhz)
let vdiv = v(ckdiv) - vdddc/2
wrdata lock_div.txt vdiv
.endc
.include include/lockout.spice
.end
