* Trim search of the transistor benches (Tanlock specification, Definitions: "code that
* calibration reaches"): injection off, binary search from the MSB, each decision on the
* simulated free-running frequency, then the neighbouring code and the nearer of the two,
* as the calibration logic decides. Included by the benches before their own control block.
*
* The deck provides (benches/include/chain.spice): sources VC6..VC0 (CODE bits, 0 or
* VDDD) whose values are the parameters c6v..c0v, VINJ (parameter injv), nodes ckp and ckn
* of the clock, and `.csparam vdddc = {vddd}`.
* Each pass sets the code bits with `alterparam` and `reset`, so every pass solves its
* operating point from the same start (after an `alter`, the operating point of a pass
* depended on the one before and failed at ff_cold: docs/failures.md). The sign-off keeps a
* run's mismatch sample across `reset`; each pass prints v(xdut.vbn), which depends on the
* bias mismatch (a new draw moves it by millivolts), and trim_ok becomes 0 if it moves by
* more than 1 uV from the first pass (R7). The final code stays applied (parameters and
* a last `reset`) for the deck's own runs.
*
* Leaves (ngspice variables): code_final, ffr_mhz (free-running frequency at code_final),
* fstep_mhz (frequency of code_final + 1 less that of code_final, or of code_final less
* code_final - 1 at the top code), trim_ok (1 when every pass kept the mismatch probe).
.control
* ten digits in $& strings, so values carried in variables keep their precision
set numdgt = 10
set target_mhz = 4899.5
set code = 0
set trim_ok = 1
set vbn_first = 0
alterparam injv = 0
* passes 1-7: binary search; 8: the search result; 9: its neighbour; 10: applies the
* nearer of the two, with no simulation
foreach step 1 2 3 4 5 6 7 8 9 10
  if $step <= 7
    let trial = $code + 2^(7 - $step)
  end
  if $step = 8
    let trial = $code
  end
  if $step = 9
    if $code < 127
      let trial = $code + 1
    else
      let trial = $code - 1
    end
    set neighbour = "$&trial"
  end
  if $step = 10
    let d8 = abs($f8 - $target_mhz)
    let d9 = abs($f9 - $target_mhz)
    if d9 < d8
      let trial = $neighbour
      set ffr_mhz = $f9
    else
      let trial = $code
      set ffr_mhz = $f8
    end
    if $neighbour > $code
      let fs = $f9 - $f8
    else
      let fs = $f8 - $f9
    end
    set fstep_mhz = "$&fs"
  end
  let b6 = floor(trial/64) - 2*floor(trial/128)
  let b5 = floor(trial/32) - 2*floor(trial/64)
  let b4 = floor(trial/16) - 2*floor(trial/32)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b0 = trial - 2*floor(trial/2)
  let v6 = b6*vdddc
  let v5 = b5*vdddc
  let v4 = b4*vdddc
  let v3 = b3*vdddc
  let v2 = b2*vdddc
  let v1 = b1*vdddc
  let v0 = b0*vdddc
  alterparam c6v = $&v6
  alterparam c5v = $&v5
  alterparam c4v = $&v4
  alterparam c3v = $&v3
  alterparam c2v = $&v2
  alterparam c1v = $&v1
  alterparam c0v = $&v0
  reset
  set trial = "$&trial"
  if $step < 10
    tran 1p 7n
    meas tran ta when v(ckp)=v(ckn) rise=1 td=2n
    meas tran tb when v(ckp)=v(ckn) rise=17 td=2n
    meas tran vbnp find v(xdut.vbn) at=0
    let f = 16/(tb - ta)/1e6
    if $step = 1
      set vbn_first = "$&vbnp"
    end
    let moved = abs(vbnp - $vbn_first)
    if moved > 1e-6
      set trim_ok = 0
    end
    echo "trim: pass $step code $trial f_mhz $&f vbn_v $&vbnp"
    if $step <= 7
      if f <= $target_mhz
        set code = $trial
      end
    end
    if $step = 8
      set f8 = "$&f"
    end
    if $step = 9
      set f9 = "$&f"
    end
  else
    set code_final = $trial
  end
end
echo "trim: final code $code_final f_mhz $ffr_mhz step_mhz $fstep_mhz ok $trim_ok"
.endc
