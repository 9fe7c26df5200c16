Tanlock trim check: secant against binary trim search
.include ../spice/div32.spice
.include ../spice/tanlock.spice
.include ../tests/cases/prbs7.spice
.param vin_pp = 0.04
.include include/chain.spice
.control
save ckp ckn xdut.vbn
.endc
.include include/trim_binary.spice
.include include/trim.spice
.control
let code_diff = $code_final - $bin_code_final
echo "code_binary = $bin_code_final"
echo "code_secant = $code_final"
echo "code_diff = $&code_diff"
echo "passes_binary = $bin_sims"
echo "passes_secant = $trim_sims"
echo "f_binary_mhz = $bin_ffr_mhz"
echo "f_secant_mhz = $ffr_mhz"
echo "step_binary_mhz = $bin_fstep_mhz"
echo "step_secant_mhz = $fstep_mhz"
echo "ok_binary = $bin_trim_ok"
echo "ok_secant = $trim_ok"
.endc
.end
