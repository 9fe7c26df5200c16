* This comment stays above .control: with .control on the first line of an included file,
* ngspice-45 drops every $ substitution in the block (if $x reads "if").
.control
* ten digits in $& strings, so values carried in variables keep their precision
set numdgt = 10
* names of its own (bin_*, echo lines "trim_binary:"), so that include/trim.spice can run
* in the same deck
set bin_target_mhz = 4899.5
set bin_code = 0
set bin_trim_ok = 1
set bin_vbn_first = 0
set bin_sims = 0
alterparam injv = 0
* readings by code (-1: not measured); pass 8 and 9 reuse a reading of passes 1-7
setplot const
let bin_fread = vector(128)*0 - 1
* passes 1-7: binary search; 8: the search result; 9: its neighbour; 10: applies the
* nearer of the two, with no simulation
foreach bin_step 1 2 3 4 5 6 7 8 9 10
  if $bin_step <= 7
    let bin_trial = $bin_code + 2^(7 - $bin_step)
  end
  if $bin_step = 8
    let bin_trial = $bin_code
  end
  if $bin_step = 9
    if $bin_code < 127
      let bin_trial = $bin_code + 1
    else
      let bin_trial = $bin_code - 1
    end
    set bin_neighbour = "$&bin_trial"
  end
  if $bin_step = 10
    let bin_d8 = abs($bin_f8 - $bin_target_mhz)
    let bin_d9 = abs($bin_f9 - $bin_target_mhz)
    if bin_d9 < bin_d8
      let bin_trial = $bin_neighbour
      set bin_ffr_mhz = $bin_f9
    else
      let bin_trial = $bin_code
      set bin_ffr_mhz = $bin_f8
    end
    if $bin_neighbour > $bin_code
      let bin_fs = $bin_f9 - $bin_f8
    else
      let bin_fs = $bin_f8 - $bin_f9
    end
    set bin_fstep_mhz = "$&bin_fs"
  end
  set bin_trial = "$&bin_trial"
  if $bin_step < 10
    * a code measured once is not simulated again: the same code, mismatch and reset give
    * the same reading
    let bin_known = bin_fread[$bin_trial]
    if bin_known > 0
      let bin_f = bin_known
      echo "trim_binary: pass $bin_step code $bin_trial f_mhz $&bin_f (reading of an earlier pass)"
    else
      let bin_b6 = floor(bin_trial/64) - 2*floor(bin_trial/128)
      let bin_b5 = floor(bin_trial/32) - 2*floor(bin_trial/64)
      let bin_b4 = floor(bin_trial/16) - 2*floor(bin_trial/32)
      let bin_b3 = floor(bin_trial/8) - 2*floor(bin_trial/16)
      let bin_b2 = floor(bin_trial/4) - 2*floor(bin_trial/8)
      let bin_b1 = floor(bin_trial/2) - 2*floor(bin_trial/4)
      let bin_b0 = bin_trial - 2*floor(bin_trial/2)
      let bin_v6 = bin_b6*vdddc
      let bin_v5 = bin_b5*vdddc
      let bin_v4 = bin_b4*vdddc
      let bin_v3 = bin_b3*vdddc
      let bin_v2 = bin_b2*vdddc
      let bin_v1 = bin_b1*vdddc
      let bin_v0 = bin_b0*vdddc
      * alterparam and reset, not alter: an alter made the next operating point fail at
      * ff_cold (doc/failures.md)
      alterparam c6v = $&bin_v6
      alterparam c5v = $&bin_v5
      alterparam c4v = $&bin_v4
      alterparam c3v = $&bin_v3
      alterparam c2v = $&bin_v2
      alterparam c1v = $&bin_v1
      alterparam c0v = $&bin_v0
      reset
      * the freerun definition's reading, 16 cycles from the first rising crossing after
      * 2 ns, trapezoidal at 2 ps: its phase error (w h)^2/12 equals the gear method's at
      * 1 ps, (w h)^2/3; the two read within 0.32 MHz of each other at codes 0, 64 and 127
      * at ss_cold and ff_cold, at half the cost. A failed operating point or transient is
      * an ngspice error, which voids the whole run under the sign-off.
      option method=trap
      tran 2p 5.5n
      let bin_nsim = $bin_sims + 1
      set bin_sims = "$&bin_nsim"
      meas tran bin_vbnp find v(xdut.vbn) at=0
      meas tran bin_ta when v(ckp)=v(ckn) rise=1 td=2n
      let bin_tb = 0
      meas tran bin_tb when v(ckp)=v(ckn) rise=17 td=2n
      if bin_tb > 0
        let bin_f = 16/(bin_tb - bin_ta)/1e6
      else
        * fewer than 17 rising crossings by 5.5 ns: f < 17/3.5 ns = 4857 MHz, below the
        * target; a search pass needs no more, passes 8 and 9 run again to 8.2 ns
        * (17 cycles down to 2.7 GHz)
        let bin_f = 0
        if $bin_step >= 8
          tran 2p 8.2n
          let bin_nsim = $bin_sims + 1
          set bin_sims = "$&bin_nsim"
          * the probe again: the 5.5 ns run's vectors stay in its own plot (without this
          * the probe check below raised an ngspice error after every 8.2 ns run)
          meas tran bin_vbnp find v(xdut.vbn) at=0
          meas tran bin_ta when v(ckp)=v(ckn) rise=1 td=2n
          let bin_tb = 0
          meas tran bin_tb when v(ckp)=v(ckn) rise=17 td=2n
          let bin_f = 16/(bin_tb - bin_ta)/1e6
        end
      end
      if $bin_step = 1
        set bin_vbn_first = "$&bin_vbnp"
      end
      * the sign-off keeps the mismatch sample across reset; the probe moving by 1 uV
      * between passes means it did not (R7)
      let bin_moved = abs(bin_vbnp - $bin_vbn_first)
      if bin_moved > 1e-6
        set bin_trim_ok = 0
      end
      let bin_fread[$bin_trial] = bin_f
      echo "trim_binary: pass $bin_step code $bin_trial f_mhz $&bin_f vbn_v $&bin_vbnp"
    end
    if $bin_step <= 7
      if bin_f <= $bin_target_mhz
        set bin_code = $bin_trial
      end
    end
    if $bin_step = 8
      set bin_f8 = "$&bin_f"
    end
    if $bin_step = 9
      set bin_f9 = "$&bin_f"
    end
  else
    let bin_b6 = floor(bin_trial/64) - 2*floor(bin_trial/128)
    let bin_b5 = floor(bin_trial/32) - 2*floor(bin_trial/64)
    let bin_b4 = floor(bin_trial/16) - 2*floor(bin_trial/32)
    let bin_b3 = floor(bin_trial/8) - 2*floor(bin_trial/16)
    let bin_b2 = floor(bin_trial/4) - 2*floor(bin_trial/8)
    let bin_b1 = floor(bin_trial/2) - 2*floor(bin_trial/4)
    let bin_b0 = bin_trial - 2*floor(bin_trial/2)
    let bin_v6 = bin_b6*vdddc
    let bin_v5 = bin_b5*vdddc
    let bin_v4 = bin_b4*vdddc
    let bin_v3 = bin_b3*vdddc
    let bin_v2 = bin_b2*vdddc
    let bin_v1 = bin_b1*vdddc
    let bin_v0 = bin_b0*vdddc
    * applied only for a deck that sets bin_apply before including this (bench trimcheck
    * does not: include/trim.spice follows); the deck's own runs then go back to gear
    if $?bin_apply
      alterparam c6v = $&bin_v6
      alterparam c5v = $&bin_v5
      alterparam c4v = $&bin_v4
      alterparam c3v = $&bin_v3
      alterparam c2v = $&bin_v2
      alterparam c1v = $&bin_v1
      alterparam c0v = $&bin_v0
      reset
      option method=gear
    end
    set bin_code_final = $bin_trial
  end
end
echo "trim_binary: final code $bin_code_final f_mhz $bin_ffr_mhz step_mhz $bin_fstep_mhz ok $bin_trim_ok sims $bin_sims"
.endc
