* This comment stays above .control: with .control on the first line of an included file,
* ngspice-45 drops every $ substitution in the block (if $x reads "if").
.control
* ten digits in $& strings, so values carried in variables keep their precision
set numdgt = 10
set target_mhz = 4899.5
set trim_ok = 1
set vbn_first = 0
alterparam injv = 0
* the search's state lives in the const plot, made before the first tran: vectors made by
* let after a tran live in that tran's plot and vanish at the next
setplot const
* readings by code, MHz (-1: none), their cycles (16, 8; 0: none) and whether the code ran
* to 8.2 ns
let tr_f = vector(128)*0 - 1
let tr_n = vector(128)*0
let tr_long = vector(128)*0
* the bracket: lo, the largest code read at or below the target, hi, the smallest read
* above it (-1 and 128 while unknown); the two latest readings (1 the older, 2 the latest)
let tr_lo = -1
let tr_hi = 128
let tr_c1 = -1
let tr_f1 = 0
let tr_c2 = -1
let tr_f2 = 0
* state: 0 searching, 1 reading the pair, 2 pair read, 3 stopped at the limit
let tr_state = 0
let tr_reads = 0
let tr_sims = 0
let tr_limit = 12
let tr_vbn0 = 0
let tr_moved = 0
* the pair: lower and upper code; the search's result and its neighbour
let tr_pl = 0
let tr_pu = 0
let tr_res = 0
let tr_nb = 0
* the pass: code, cycles needed, stop time (ns), its reading, cycles got, run again
let tr_code = 0
let tr_need = 8
let tr_len = 5.5
let tr_fr = 0
let tr_got = 0
let tr_again = 0
let tr_coarse = 0
let tr_k = 0
let tr_s = 0
* one pass a slot at most; the limit of 12 simulations ends the search first
foreach tr_slot 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  if tr_state < 2
    * the next code to read (-1: none)
    let tr_code = -1
    if tr_state = 0
      * passes 1 and 2 read codes 32 and 96 coarsely; each later pass the secant of the two
      * latest readings to the target, rounded and clamped into lo+1..hi-1, or the bracket's
      * midpoint when those two readings do not rise with code
      let tr_need = 8
      if tr_reads = 0
        let tr_code = 32
      end
      if tr_reads = 1
        let tr_code = 96
      end
      if tr_reads < 2
        let tr_coarse = 1
      end
      if tr_reads >= 2
        let tr_s = (tr_f2 - tr_f1)/(tr_c2 - tr_c1)
        if tr_s > 0
          let tr_code = floor(tr_c2 + ($target_mhz - tr_f2)/tr_s + 0.5)
        else
          let tr_code = floor((tr_lo + tr_hi)/2)
        end
        if tr_code < tr_lo + 1
          let tr_code = tr_lo + 1
        end
        if tr_code > tr_hi - 1
          let tr_code = tr_hi - 1
        end
      end
    end
    if tr_state = 1
      * a pair code still without a 16-cycle reading that has not yet run to 8.2 ns (a code
      * is simulated normally once: the same code, mismatch and reset give the same reading)
      let tr_need = 16
      set tr_c = "$&tr_pu"
      if tr_n[$tr_c] < 16 & tr_long[$tr_c] = 0
        let tr_code = tr_pu
      end
      set tr_c = "$&tr_pl"
      if tr_n[$tr_c] < 16 & tr_long[$tr_c] = 0
        let tr_code = tr_pl
      end
      if tr_code < 0
        let tr_state = 2
      end
    end
    if tr_code >= 0 & tr_sims >= tr_limit
      let tr_state = 3
      let tr_code = -1
    end
    if tr_code >= 0
      * the pass: the code's bits onto VC6..VC0, then 5.5 ns, or 8.2 ns at once for a
      * 16-cycle reading where 5.5 ns gave 8 cycles
      set tr_c = "$&tr_code"
      let tr_k = tr_n[$tr_c]
      let tr_len = 5.5
      if tr_need = 16 & tr_k = 8
        let tr_len = 8.2
      end
      let tr_b6 = floor(tr_code/64) - 2*floor(tr_code/128)
      let tr_b5 = floor(tr_code/32) - 2*floor(tr_code/64)
      let tr_b4 = floor(tr_code/16) - 2*floor(tr_code/32)
      let tr_b3 = floor(tr_code/8) - 2*floor(tr_code/16)
      let tr_b2 = floor(tr_code/4) - 2*floor(tr_code/8)
      let tr_b1 = floor(tr_code/2) - 2*floor(tr_code/4)
      let tr_b0 = tr_code - 2*floor(tr_code/2)
      let tr_v6 = tr_b6*vdddc
      let tr_v5 = tr_b5*vdddc
      let tr_v4 = tr_b4*vdddc
      let tr_v3 = tr_b3*vdddc
      let tr_v2 = tr_b2*vdddc
      let tr_v1 = tr_b1*vdddc
      let tr_v0 = tr_b0*vdddc
      * alterparam and reset, not alter: an alter made the next operating point fail at ff_cold
      alterparam c6v = $&tr_v6
      alterparam c5v = $&tr_v5
      alterparam c4v = $&tr_v4
      alterparam c3v = $&tr_v3
      alterparam c2v = $&tr_v2
      alterparam c1v = $&tr_v1
      alterparam c0v = $&tr_v0
      reset
      * a normal reading is the freerun definition's, 16 cycles from the first rising
      * crossing after 2 ns; trapezoidal at 2 ps, whose phase error equals the gear method's
      * at 1 ps. A failed operating point or transient is an ngspice error, which voids the
      * whole run under the sign-off.
      option method=trap
      let tr_again = 1
      foreach tr_try 1 2 3
        if tr_again = 1
          let tr_again = 0
          if tr_coarse = 1
            tran 4p 3.6n
          else
            if tr_len > 8
              tran 2p 8.2n
            else
              tran 2p 5.5n
            end
          end
          let tr_sims = tr_sims + 1
          meas tran vbnp find v(xdut.vbn) at=0
          if tr_coarse = 1
            * the coarse reading: 8 cycles after 1 ns, or a normal pass next; at 4 ps to 3.6 ns
            * it costs about half a pass but reads some MHz high, so it only aims the secant:
            * it neither moves the bracket nor counts as the code's reading, and a code read
            * coarsely is read again if the search comes back to it
            meas tran ta when v(ckp)=v(ckn) rise=1 td=1n
            * a failed meas keeps the vector's old value: tb is cleared before each
            let tb = 0
            meas tran tb when v(ckp)=v(ckn) rise=9 td=1n
            if tb > 0
              let tr_fr = 8/(tb - ta)/1e6
              let tr_got = 8
            else
              let tr_fr = 0
              let tr_got = 0
            end
          else
            meas tran ta when v(ckp)=v(ckn) rise=1 td=2n
            let tb = 0
            meas tran tb when v(ckp)=v(ckn) rise=17 td=2n
            if tb > 0
              let tr_fr = 16/(tb - ta)/1e6
              let tr_got = 16
            else
              * fewer than 17 rising crossings (f < 4857 MHz): the first 8 cycles, enough for
              * a search decision and a secant step; they read a few MHz high (the frequency
              * still drifts after the start), so only 16-cycle readings choose the code and
              * give the step
              let tb = 0
              meas tran tb when v(ckp)=v(ckn) rise=9 td=2n
              if tb > 0
                let tr_fr = 8/(tb - ta)/1e6
                let tr_got = 8
              else
                let tr_fr = 0
                let tr_got = 0
              end
            end
          end
          if tr_sims = 1
            let tr_vbn0 = vbnp
            set vbn_first = "$&vbnp"
          end
          * the sign-off keeps the mismatch sample across reset; the probe moving by 1 uV
          * means it did not (R7)
          let tr_moved = abs(vbnp - tr_vbn0)
          if tr_moved > 1e-6
            set trim_ok = 0
          end
          if tr_coarse = 1
            * too few crossings by 3.6 ns (f < 3.1 GHz): a normal pass, inside the limit
            if tr_got = 0
              let tr_coarse = 0
              if tr_sims < tr_limit
                let tr_again = 1
              else
                let tr_state = 3
              end
            end
          else
            * too few cycles at 5.5 ns: once more to 8.2 ns (17 crossings down to 2.7 GHz),
            * inside the limit
            if tr_got < tr_need & tr_len < 8
              if tr_sims < tr_limit
                let tr_len = 8.2
                let tr_again = 1
              else
                let tr_state = 3
              end
            end
          end
        end
      end
      let tr_reads = tr_reads + 1
      set tr_p = "$&tr_reads"
      if tr_coarse = 1
        echo "trim: pass $tr_p code $tr_c f_mhz $&tr_fr vbn_v $&vbnp coarse"
      else
        let tr_f[$tr_c] = tr_fr
        let tr_n[$tr_c] = tr_got
        if tr_len > 8
          let tr_long[$tr_c] = 1
        end
        echo "trim: pass $tr_p code $tr_c f_mhz $&tr_fr vbn_v $&vbnp"
      end
      if tr_state = 0
        * the bracket, from normal readings only (one outside it only feeds the secant)
        if tr_code > tr_lo & tr_code < tr_hi & tr_coarse = 0
          if tr_fr <= $target_mhz
            let tr_lo = tr_code
          else
            let tr_hi = tr_code
          end
        end
        let tr_c1 = tr_c2
        let tr_f1 = tr_f2
        let tr_c2 = tr_code
        let tr_f2 = tr_fr
        * the bracket closed: its pair, when hi = lo + 1, or lo = 127 (pair 126/127), or
        * hi = 0 (pair 0/1); both codes of the pair then get 16-cycle readings
        if tr_lo = 127
          let tr_state = 1
          let tr_pl = 126
          let tr_pu = 127
          let tr_res = 127
          let tr_nb = 126
        end
        if tr_hi = 0
          let tr_state = 1
          let tr_pl = 0
          let tr_pu = 1
          let tr_res = 0
          let tr_nb = 1
        end
        if tr_hi = tr_lo + 1 & tr_lo >= 0 & tr_hi <= 127
          let tr_state = 1
          let tr_pl = tr_lo
          let tr_pu = tr_hi
          let tr_res = tr_lo
          let tr_nb = tr_hi
        end
      end
      let tr_coarse = 0
    end
  end
end
* the code kept: the nearer of the pair to the target, both at 16 cycles (a tie keeps the
* bracket's lower end, or 127 when lo = 127); on a rising f(code) that is the binary
* search's code: the same decision (f at or below the target goes low) and the same pair.
* At the limit: the latest reading's code, with trim_ok = 0.
if tr_state = 2
  set tr_c = "$&tr_res"
  let tr_dres = abs(tr_f[$tr_c] - $target_mhz)
  set tr_c = "$&tr_nb"
  let tr_dnb = abs(tr_f[$tr_c] - $target_mhz)
  let tr_code = tr_res
  if tr_dnb < tr_dres
    let tr_code = tr_nb
  end
  set tr_c = "$&tr_pu"
  let tr_fu = tr_f[$tr_c]
  let tr_nu = tr_n[$tr_c]
  set tr_c = "$&tr_pl"
  let tr_fl = tr_f[$tr_c]
  let tr_nl = tr_n[$tr_c]
  let tr_s = tr_fu - tr_fl
  if tr_nu < 16 | tr_nl < 16
    set trim_ok = 0
    echo "trim: stopped: no 16-cycle reading of code $&tr_pl or $&tr_pu by 8.2 ns"
  end
else
  set trim_ok = 0
  let tr_code = tr_c2
  let tr_s = 0
  echo "trim: stopped: the limit of $&tr_limit simulations, bracket $&tr_lo to $&tr_hi"
end
set tr_c = "$&tr_code"
let tr_fr = tr_f[$tr_c]
let tr_b6 = floor(tr_code/64) - 2*floor(tr_code/128)
let tr_b5 = floor(tr_code/32) - 2*floor(tr_code/64)
let tr_b4 = floor(tr_code/16) - 2*floor(tr_code/32)
let tr_b3 = floor(tr_code/8) - 2*floor(tr_code/16)
let tr_b2 = floor(tr_code/4) - 2*floor(tr_code/8)
let tr_b1 = floor(tr_code/2) - 2*floor(tr_code/4)
let tr_b0 = tr_code - 2*floor(tr_code/2)
let tr_v6 = tr_b6*vdddc
let tr_v5 = tr_b5*vdddc
let tr_v4 = tr_b4*vdddc
let tr_v3 = tr_b3*vdddc
let tr_v2 = tr_b2*vdddc
let tr_v1 = tr_b1*vdddc
let tr_v0 = tr_b0*vdddc
alterparam c6v = $&tr_v6
alterparam c5v = $&tr_v5
alterparam c4v = $&tr_v4
alterparam c3v = $&tr_v3
alterparam c2v = $&tr_v2
alterparam c1v = $&tr_v1
alterparam c0v = $&tr_v0
reset
option method=gear
set code_final = "$&tr_code"
set ffr_mhz = "$&tr_fr"
set fstep_mhz = "$&tr_s"
set trim_sims = "$&tr_sims"
echo "trim: $trim_sims simulations, $&tr_reads passes"
echo "trim: final code $code_final f_mhz $ffr_mhz step_mhz $fstep_mhz ok $trim_ok"
.endc
