Tanlock lock bench with INJEN stepped as the calibration raises it
.include ../spice/div32.spice
.include ../spice/tanlock.spice
.include ../tests/cases/prbs7.spice
* vin_pp and inj_lead (how long before data start INJEN rises) come from the row's `at`
.include include/chain.spice
.csparam leadc = {inj_lead}
.control
save ckp ckn ckdiv injen xdut.vbn xdut.vbx
.endc
.include include/trim.spice
.control
* the trim search leaves injection off; the run starts from the operating point at INJEN = 0
* and INJEN rises from 0 to VDDD in 60 ps at data start less inj_lead, as cal drives it at done
let tstepc = tdatac - leadc
* a variable, not a vector: the tran below starts a plot of its own
set tstep_s = "$&tstepc"
alter @vinj[pulse] = [ 0 $&vdddc $tstep_s 60p 60p 1 2 ]
option method=trap
tran 1p 45.2n 0 3p
set ui_s = "$&uic"
if $trim_ok = 1
  echo "code = $code_final"
end
* INJEN's edge, its half-VDDD crossing, for lockfig.tcl's lock time
let vinjh = v(injen) - vdddc/2
meas tran tinj when vinjh=0 rise=1
set tinj_s = "$&tinj"
* the bias lines at the edge and their least value over the 20 ns after it: VBN (the DAC's
* reference, the other blocks' tails) and VBX (the EX-OR's switched tails alone)
let thi = $tstep_s + 20n
meas tran vbn_at find v(xdut.vbn) at=$tstep_s
meas tran vbx_at find v(xdut.vbx) at=$tstep_s
meas tran vbn_lo min v(xdut.vbn) from=$tstep_s to=$&thi
meas tran vbx_lo min v(xdut.vbx) from=$tstep_s to=$&thi
let vbn_dip = (vbn_at - vbn_lo)*1e3
let vbx_dip = (vbx_at - vbx_lo)*1e3
let vbx_off = (vbx_at - vbn_at)*1e3
echo "vbn_dip_mv = $&vbn_dip"
echo "vbx_dip_mv = $&vbx_dip"
echo "vbx_minus_vbn_mv = $&vbx_off"
.endc
.include include/lockout.spice
.control
* lockout.spice leaves a plot of its own, so that ipar is its own scale
setplot new
compose ipar values $tinj_s
if $trim_ok = 1
  wrdata lock_inj.txt ipar
end
.endc
.end
