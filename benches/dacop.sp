Tanlock whole chain: operating point at five codes
.include ../spice/div32.spice
.include ../spice/tanlock.spice
.include ../tests/cases/prbs7.spice
.param vin_pp = 0.04
.include include/chain.spice
.control
set numdgt = 6
foreach c 0 16 32 64 127
  let b6 = floor($c/64) - 2*floor($c/128)
  let b5 = floor($c/32) - 2*floor($c/64)
  let b4 = floor($c/16) - 2*floor($c/32)
  let b3 = floor($c/8) - 2*floor($c/16)
  let b2 = floor($c/4) - 2*floor($c/8)
  let b1 = floor($c/2) - 2*floor($c/4)
  let b0 = $c - 2*floor($c/2)
  let v6 = b6*vdddc
  let v5 = b5*vdddc
  let v4 = b4*vdddc
  let v3 = b3*vdddc
  let v2 = b2*vdddc
  let v1 = b1*vdddc
  let v0 = b0*vdddc
  * alterparam and reset, as the trim passes do, so each operating point starts from the
  * same guess
  alterparam c6v = $&v6
  alterparam c5v = $&v5
  alterparam c4v = $&v4
  alterparam c3v = $&v3
  alterparam c2v = $&v2
  alterparam c1v = $&v1
  alterparam c0v = $&v0
  reset
  setplot const
  let vgc = -1
  * an unsolved operating point is an ngspice error and voids the run, as in the trim passes
  op
  let vgc = v(xdut.xdac.vg)
  let xtmc = v(xdut.xdac.xtm)
  let ckc = v(ckp) - v(ckn)
  echo "vg_c$c = $&vgc"
  echo "xtm_c$c = $&xtmc"
  echo "ck_c$c = $&ckc"
  if vgc > 0
    echo "op_ok_c$c = 1"
  end
  destroy all
end
.endc
.end
