Tanlock total power, locked to PRBS7 at 40 mVpp
.include ../spice/div32.spice
.include ../spice/tanlock.spice
.include ../tests/cases/prbs7.spice
.param vin_pp = 0.04
.csparam vddc = {vdd}
.include include/chain.spice
.control
save ckp ckn xdut.vbn vcc#branch vddd#branch
.endc
.include include/trim.spice
.control
alter vinj dc = $&vdddc
* the trapezoidal method at a 3 ps maximum step: nearer the gear method at 1 ps than gear at
* 2 ps (at tt, 40 mVpp: DDJ 1.306 against 1.278 and 1.345 ps) at about 80 % of gear 2 ps's cost
option method=trap
tran 1p 45.2n 0 3p
set ui_s = "$&uic"
* supply currents flow out of the sources' + nodes: i(vcc) < 0 while it supplies; VCC x IREF
* counted, the data source's power not
let ptot = -vddc*i(vcc) - vdddc*i(vddd) + vddc*100u
* benches/lockfig.tcl averages it over the lock window and prints the lock figures too, so
* the figure is known to come from a locked run
wrdata power.txt ptot
.endc
.include include/lockout.spice
.end
