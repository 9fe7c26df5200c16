Tanlock detune: lock with the bit rate offset by detune_mhz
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
* the bit rate 2 x (f_fr + detune_mhz), f_fr the trim search's reading at its code, then
* injection on; a new bit rate needs alterparam ui and reset, and the code stays in the
* parameters c6v..c0v
let uinew = 1/(2*($ffr_mhz + detunec)*1e6)
set ui_s = "$&uinew"
alterparam ui = $ui_s
alterparam injv = $&vdddc
reset
* the trapezoidal method at a 3 ps maximum step: nearer the gear method at 1 ps than gear at
* 2 ps (at tt, 40 mVpp: DDJ 1.306 against 1.278 and 1.345 ps) at about 80 % of gear 2 ps's cost
option method=trap
tran 1p 45.2n 0 3p
* the mismatch sample kept across reset: the probe against the trim passes'; nothing is
* printed if it moved (R7)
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
