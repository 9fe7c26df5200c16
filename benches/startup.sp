Tanlock start-up after a 1 uA, 10 ps imbalance
.include ../spice/div32.spice
.include ../spice/tanlock.spice
.include ../tests/cases/prbs7.spice
.param vin_pp = 0.04
.include include/chain.spice
.csparam codec = {code}
.control
set numdgt = 10
save ckp ckn
let b6 = floor(codec/64) - 2*floor(codec/128)
let b5 = floor(codec/32) - 2*floor(codec/64)
let b4 = floor(codec/16) - 2*floor(codec/32)
let b3 = floor(codec/8) - 2*floor(codec/16)
let b2 = floor(codec/4) - 2*floor(codec/8)
let b1 = floor(codec/2) - 2*floor(codec/4)
let b0 = codec - 2*floor(codec/2)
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
* injection off; from the solved operating point, 1 uA for 10 ps (1 ps edges, 9 ps flat)
* into the master latch node MP at t = 0
alterparam injv = 0
alterparam kick = 1u
alterparam kickr = 1p
alterparam kickw = 9p
reset
tran 2p 20n
let vd = v(ckp) - v(ckn)
meas tran vmax max vd from=18n to=20n
meas tran vmin min vd from=18n to=20n
* the final swing: peak-to-peak over the last 2 ns
let pp = vmax - vmin
echo "startup: code $&codec final swing $&pp V"
* under 5 mV: no oscillation, no figure. The kick alone moves a latch node by about 0.1 mV
* (10 fC into some 100 fF), and a T-F/F that settles to a static state leaves max - min near
* zero, so 5 mV is far above both and below any sustained oscillation (the smallest seen,
* code 127 at ff_hot on the drawn core, saturates at 47.5 mV).
if pp > 0.005
  * t_osc: from the pulse's start until |vd| first reaches 90 % of half the final swing
  let thr = 0.45*pp
  let avd = abs(vd)
  meas tran tosc when avd=thr cross=1
  let tns = tosc*1e9
  echo "t_osc_ns = $&tns"
  let ppmv = pp*1e3
  echo "swing_final_mv = $&ppmv"
end
.endc
.end
