Tanlock start phase: the lock bench, data start moved by dstart UI
.include ../spice/div32.spice
.include ../spice/tanlock.spice
.include ../tests/cases/prbs7.spice
.param vin_pp = 0.04
.include include/chain.spice
* the data start, after chain.spice's 5 ns (the later .param is the one ngspice keeps);
* benches/lockfig.tcl reads the clock phase against it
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
