Tanlock start-phase bench: the lock bench with the data start moved by dstart UI
* Design review R1: the data's start phase against the free-running clock swept over 2 UI in
* 8 steps at tt (make startphase: dstart = 0, 0.25, ... 1.75 from the bench's `at`). Otherwise
* the lock bench (benches/lock.sp): the trim search reaches the code with injection off; then
* injection on, 40 mVpp PRBS7 from data start tdata = 5 ns + dstart UI to 40 ns after it; the
* clock and [ui, tdata, tend] go to lock_ck.txt and lock_par.txt for benches/lockfig.tcl,
* which reads the clock phase against this data start.
* The sign-off supplies the kit's models for the corner and the leaf cells' netlists.
.include ../spice/div32.spice
.include ../spice/tanlock.spice
.include ../tests/cases/prbs7.spice
.param vin_pp = 0.04
.include include/chain.spice
* the data start, after chain.spice's 5 ns (the later .param is the one ngspice keeps)
.param dstartui = {dstart}
.param tdata = {5n + dstartui*ui}
.control
save ckp ckn xdut.vbn
.endc
.include include/trim.spice
.control
alter vinj dc = $&vdddc
* the trapezoidal method at a 3 ps maximum step: nearer the gear method at 1 ps than gear at
* 2 ps (at tt, 40 mVpp: DDJ 1.306 against 1.278 and 1.345 ps) at about 80 % of gear 2 ps's cost
option method=trap
tran 1p 45.6n 0 3p
set ui_s = "$&uic"
if $trim_ok = 1
  echo "code = $code_final"
  echo "tdata_s = $&tdatac"
end
.endc
.include include/lockout.spice
.end
