Tanlock DAC coverage at codes 0, 64 and 127
.include ../spice/div32.spice
.include ../spice/tanlock.spice
.include ../tests/cases/prbs7.spice
.param vin_pp = 0.04
.include include/chain.spice
.control
save ckp ckn
foreach c 0 64 127
  * code 64 (MSB alone) is printed for the datasheet's tuning curve, with no row
  set v6 = "$&vdddc"
  set v = 0
  set name = f_code64_mhz
  if $c = 0
    set v6 = 0
    set name = f_code0_mhz
  end
  if $c = 127
    set v = "$&vdddc"
    set name = f_code127_mhz
  end
  alterparam c6v = $v6
  alterparam c5v = $v
  alterparam c4v = $v
  alterparam c3v = $v
  alterparam c2v = $v
  alterparam c1v = $v
  alterparam c0v = $v
  reset
  * each reading as the trim search's: 16 cycles from the first rising crossing after 2 ns,
  * trapezoidal at 2 ps; 8.2 ns covers down to 2.7 GHz
  option method=trap
  tran 2p 8.2n
  meas tran ta when v(ckp)=v(ckn) rise=1 td=2n
  meas tran tb when v(ckp)=v(ckn) rise=17 td=2n
  let f = 16/(tb - ta)/1e6
  echo "$name = $&f"
end
.endc
.end
