Tanlock power-up of the bias cell and the DAC: how long until the tails settle
* VCC, VDDD and IREF ramp from 0 in 1 ns; code 64 (CODE6 follows VDDD, as cal's reset gives);
* the DAC's outputs held at 0.45 V (the T-F/F's tail nodes), ramped with the supplies
Vcc   vcc  0 PWL(0 0 1n {vdd})
Vdd   vddd 0 PWL(0 0 1n {vddd})
Iref  vcc  iref PWL(0 0 1n 100u)
Xb    vcc 0 iref vbn vbh vbx bias
Vc6 c6 0 PWL(0 0 1n {vddd})
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vtm tm 0 PWL(0 0 1n 0.45)
Vhm hm 0 PWL(0 0 1n 0.45)
Vts ts 0 PWL(0 0 1n 0.45)
Vhs hs 0 PWL(0 0 1n 0.45)
Vti ti 0 PWL(0 0 1n 0.45)
Xd vcc vddd 0 c6 c5 c4 c3 c2 c1 c0 tm hm ts hs ti vbn dac
.control
set numdgt = 10
save xd.vg vbn vbx i(Vtm) i(Vhm) i(Vts) i(Vhs) i(Vti)
* from the all-zero state (no operating point): 10 us, 2 ns at most a step
tran 0.2n 10u 0 2n uic
* each line's final value at 10 us; its settling time, from the ramp's end (1 ns), is the last
* time that it lies 1 % or more off that value, and its fine settling time the same at 0.1 %
* (an LSB of the DAC is 0.24 % of the read tail at code 64); the drift over the run's last
* 2 us shows how settled that final value is
let vg = v(xd.vg)
let vn = v(vbn)
let vx = v(vbx)
let itm = -i(Vtm)
let ihm = -i(Vhm)
let its = -i(Vts)
let ihs = -i(Vhs)
let iti = -i(Vti)
let st = vector(8)
let sf = vector(8)
let dr = vector(8)
let nm = 0
foreach sig vg vn vx itm ihm its ihs iti
  meas tran fin find $sig at=10u
  meas tran fin8 find $sig at=8u
  let err = abs($sig/fin - 1) - 0.01
  meas tran tlast when err=0 cross=last
  let s1 = (tlast - 1n)*1e6
  let err = abs($sig/fin - 1) - 0.001
  meas tran tlastf when err=0 cross=last
  let s2 = (tlastf - 1n)*1e6
  let sf[nm] = s2
  let d1 = abs(fin8/fin - 1)*100
  let st[nm] = s1
  let dr[nm] = d1
  echo "powerup: $sig final $&fin, within 1 % for good $&s1 us after the ramp, within 0.1 % $&s2 us, drift 8-10 us $&d1 %"
  let nm = nm + 1
end
* the latest of the five tails, and the largest drift
let tails = st[3]
let tailsf = sf[3]
let drmax = dr[0]
let k = 3
while k < 8
  if st[k] > tails
    let tails = st[k]
  end
  if sf[k] > tailsf
    let tailsf = sf[k]
  end
  let k = k + 1
end
let k = 1
while k < 8
  if dr[k] > drmax
    let drmax = dr[k]
  end
  let k = k + 1
end
let s1 = st[0]
echo "vg_settle_us = $&s1"
let s1 = st[1]
echo "vbn_settle_us = $&s1"
let s1 = st[2]
echo "vbx_settle_us = $&s1"
echo "tails_settle_us = $&tails"
echo "tails_settle_fine_us = $&tailsf"
echo "final_drift_pct = $&drmax"
.endc
.end
