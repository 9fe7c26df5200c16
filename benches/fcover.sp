Tanlock DAC coverage: free-running frequency at codes 0 and 127, injection off
* The first measure of the principal risk (Tanlock architecture, Frequency plan): whether
* the code range covers 4.8995 GHz at every corner. Prints f_code0_mhz and f_code127_mhz,
* each the mean frequency over 16 cycles after 2 ns of settling, as fosc_mhz is measured.
* No row of the specification reads it; it is run by hand at each corner (README).
* The sign-off supplies the kit's models for the corner and the leaf cells' netlists.
.include ../spice/div32.spice
.include ../spice/tanlock.spice
.include ../tests/cases/prbs7.spice
.param vin_pp = 0.04
.include include/chain.spice
.control
save ckp ckn
foreach c 0 127
  if $c = 0
    set v = 0
    set name = f_code0_mhz
  else
    set v = "$&vdddc"
    set name = f_code127_mhz
  end
  alter vc6 dc = $v
  alter vc5 dc = $v
  alter vc4 dc = $v
  alter vc3 dc = $v
  alter vc2 dc = $v
  alter vc1 dc = $v
  alter vc0 dc = $v
  tran 1p 9n
  meas tran ta when v(ckp)=v(ckn) rise=1 td=2n
  meas tran tb when v(ckp)=v(ckn) rise=17 td=2n
  let f = 16/(tb - ta)/1e6
  echo "$name = $&f"
end
.endc
.end
