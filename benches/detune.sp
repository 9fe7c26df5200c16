Tanlock locking range: lock with the bit rate offset by detune_mhz at the clock
* Tanlock specification, rows detune_period and detune_phase: the trim search reaches the
* code and measures the free-running frequency f_fr at it (INJEN = 0); the bit rate is
* then set to 2 x (f_fr + detune_mhz), injection enabled, and the lock run and its figures
* are those of the lock bench, with the UI of that bit rate. 40 mVpp.
* The new bit rate needs `alterparam ui` and `reset`; the code is carried across in the
* parameters c6v..c0v (include/trim.spice), and the run keeps its mismatch across reset:
* the mismatch probe v(xdut.vbn) is compared with the trim passes' and the bench prints
* nothing if it moved (R7).
* Its post script (benches/detunefig.tcl) prints the lock figures and runs the phase model
* at the same corner, code and detuning: model_err_ui (row model_match).
* The sign-off supplies the kit's models for the corner and the leaf cells' netlists.
.include ../spice/div32.spice
.include ../spice/tanlock.spice
.include ../tests/cases/prbs7.spice
.param vin_pp = 0.04
.csparam detunec = {detune_mhz}
.include include/chain.spice
.control
save ckp ckn xdut.vbn
.endc
.include include/trim.spice
.control
let uinew = 1/(2*($ffr_mhz + detunec)*1e6)
set ui_s = "$&uinew"
alterparam ui = $ui_s
alterparam injv = $&vdddc
reset
* the trapezoidal method at a 3 ps maximum step: nearer the gear method at 1 ps than gear at
* 2 ps (at tt, 40 mVpp: DDJ 1.306 against 1.278 and 1.345 ps) at about 80 % of gear 2 ps's cost
option method=trap
tran 1p 45.2n 0 3p
meas tran vbnr find v(xdut.vbn) at=0
let moved = abs(vbnr - $vbn_first)
if moved > 1e-6
  set trim_ok = 0
end
echo "detune: f_fr $ffr_mhz MHz, UI $ui_s s, mismatch kept $trim_ok"
if $trim_ok = 1
  echo "ffr_mhz = $ffr_mhz"
end
.endc
.include include/lockout.spice
.end
