Tanlock lock bench: PRBS7 at vin_pp, code from the trim search, lock figures over the window
* Tanlock specification, rows lock_period, lock_phase, ddj (and their _mc samples).
* The trim search (include/trim.spice) reaches the code with injection off; then the lock
* run: 5 ns of logic 0 with the code applied and injection on, PRBS7 from data start
* (tdata = 5 ns) to 40 ns after it. The clock v(ckp) - v(ckn) goes to lock_ck.txt and
* [ui, tdata, tend] to lock_par.txt; benches/lockfig.tcl (the bench's post script) prints
* period_err_pct, phase_drift_ui and ddj_rms_ps as the specification defines them.
* vin_pp comes from the row's `at` (0.04 and 1.0 V differential peak-to-peak at the pins).
* The sign-off supplies the kit's models for the corner and the leaf cells' netlists.
.include ../spice/div32.spice
.include ../spice/tanlock.spice
.include ../tests/cases/prbs7.spice
.include include/chain.spice
.control
save ckp ckn xdut.vbn
.endc
.include include/trim.spice
.control
* injection on, then the lock run to 40 ns after data start (plus 0.2 ns of margin)
alter vinj dc = $&vdddc
tran 1p 45.2n 0 2p
set ui_s = "$&uic"
if $trim_ok = 1
  echo "code = $code_final"
end
.endc
.include include/lockout.spice
.end
