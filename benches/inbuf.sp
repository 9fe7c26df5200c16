* inbuf bench: gain, bandwidth and limiting at 40 mVpp and 1 Vpp
* vpp: differential peak-to-peak at the pins (the open-circuit swing is twice it); tedge:
* 0-100 %, 30 ps 20-80 %; vcm: the source's common mode (50 ohm a side, DC-coupled)
.param vcc={vdd} vpp=0.04 ui=102.0512p tedge=50p td0=100p
.param vcm='vcc-0.4'

Vcc vcc 0 {vcc}
Vccb vccb 0 {vcc}
Iref 0 iref 100u
Xb vccb 0 iref vbn vbh vbx bias
Xd vcc 0 inp inn outp outn vbn vbh inbuf

* 2 UI pulses: 50 % to 50 % width = pw + tedge = 2 UI, period 4 UI. Vbp/Vbn cancel the pulses'
* first level until td0 - tedge, so the operating point (and each HBT's self-heating) starts balanced,
* as in a DC-balanced stream; a long run of one level leaves a thermal offset (tau ~5 ns).
Vsp sp spa dc 0 ac 0.5 pulse({-vpp/2} {vpp/2} {td0} {tedge} {tedge} {2*ui-tedge} {4*ui})
Vbp spa 0 dc {vcm} pulse({vcm+vpp/2} {vcm} {td0-2*tedge} {tedge} {tedge} 1 2)
Vsn sn sna dc 0 ac -0.5 pulse({vpp/2} {-vpp/2} {td0} {tedge} {tedge} {2*ui-tedge} {4*ui})
Vbn sna 0 dc {vcm} pulse({vcm-vpp/2} {vcm} {td0-2*tedge} {tedge} {tedge} 1 2)
Rsp sp inp 50
Rsn sn inn 50
* load: 40 fF per output (two CML pair bases plus wire)
Clp outp 0 40f
Cln outn 0 40f

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) i(vcc)
save xd.c1p xd.c1n xd.c2p xd.c2n xd.c3p xd.c3n xd.c4p xd.c4n xd.t1 xd.t2 xd.t3 xd.t4
* ---- operating point and small signal (zero differential input)
op
let icc = -i(vcc)*1e3
echo "icc_op_ma = $&icc"
ac dec 40 10meg 60g
let g = vdb(outp,outn) - vdb(inp,inn)
meas ac gain_db find g at=100meg
let g3 = gain_db - 3
meas ac bw_hz when g=g3 fall=1
let bw_ghz = bw_hz/1e9
print gain_db bw_ghz
* ---- 40 mVpp, 2 UI pulses
* input edge k (k=0,1,..) crosses zero at td0 + tedge/2 + k*2UI (edges 8 and 9 after 1.7 ns are timed); levels sampled 1.75 UI after edges 10 and 11
tran 0.5p 2.6n
meas tran icc_tr avg i(vcc) from=1.0n to=2.6n
let icc_ma = -icc_tr*1e3
let th = 125e-12 + 21.75*102.0512e-12
let tl = 125e-12 + 23.75*102.0512e-12
meas tran hp find v(outp) at=$&th
meas tran hn find v(outn) at=$&th
meas tran lp find v(outp) at=$&tl
meas tran ln find v(outn) at=$&tl
let out_high_v = (hp + ln)/2
let out_low_v = (hn + lp)/2
let out_swing_mv = ((hp - lp) + (ln - hn))/2*1e3
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
meas tran dly_r trig vid val=0 td=1.7n rise=1 targ vod val=0 td=1.7n rise=1
meas tran dly_f trig vid val=0 td=1.7n fall=1 targ vod val=0 td=1.7n fall=1
let delay_ps = (dly_r + dly_f)/2*1e12
let duty_err_ps = (dly_r - dly_f)*1e12
* 20-80 % of the differential output swing (2*swing pp)
let v80 = 0.6*out_swing_mv*1e-3
let v20 = -v80
meas tran tr1 when vod=$&v20 td=1.7n rise=1
meas tran tr2 when vod=$&v80 td=1.7n rise=1
meas tran tf1 when vod=$&v80 td=1.7n fall=1
meas tran tf2 when vod=$&v20 td=1.7n fall=1
let rise_ps = (tr2-tr1)*1e12
let fall_ps = (tf2-tf1)*1e12
print icc_ma out_swing_mv out_high_v out_low_v delay_ps duty_err_ps rise_ps fall_ps
* ---- 1 Vpp: swing, and the sign of the output in every bit (no phase reversal)
alterparam vpp=1.0
reset
tran 0.5p 2.6n
let th = 125e-12 + 21.75*102.0512e-12
let tl = 125e-12 + 23.75*102.0512e-12
meas tran hp find v(outp) at=$&th
meas tran hn find v(outn) at=$&th
meas tran lp find v(outp) at=$&tl
meas tran ln find v(outn) at=$&tl
let out_swing_1v_mv = ((hp - lp) + (ln - hn))/2*1e3
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
meas tran dly_r trig vid val=0 td=1.7n rise=1 targ vod val=0 td=1.7n rise=1
meas tran dly_f trig vid val=0 td=1.7n fall=1 targ vod val=0 td=1.7n fall=1
let delay_1v_ps = (dly_r + dly_f)/2*1e12
let duty_err_1v_ps = (dly_r - dly_f)*1e12
* worst output of the right sign over the second half of each bit pair, edges 1..11:
* v_right_min_mv > 0 means no phase reversal
let vright_min = 1
let k = 1
while k < 12
  let ta = 125e-12 + (2*k + 1)*102.0512e-12
  let tb = ta + 0.9*102.0512e-12
  meas tran vmx max vod from=$&ta to=$&tb
  meas tran vmn min vod from=$&ta to=$&tb
  if k % 2 = 1
    let v = -vmx
  else
    let v = vmn
  end
  if v < vright_min
    let vright_min = v
  end
  let k = k + 1
end
let v_right_min_mv = vright_min*1e3
let no_reversal = 0
if v_right_min_mv > 0
  let no_reversal = 1
end
print out_swing_1v_mv delay_1v_ps duty_err_1v_ps v_right_min_mv no_reversal
* safe operation at 1 Vpp (headroom limits of the HBTs): the largest
* base-collector forward bias V(b) - V(c) and V(c) - V(e) of each stage's pair over the run
let bcs = vector(4)
let ces = vector(4)
let bcs[0] = vecmax(v(inp) - v(xd.c1n))
let x = vecmax(v(inn) - v(xd.c1p))
if x > bcs[0]
  let bcs[0] = x
end
let bcs[1] = vecmax(v(xd.c1p) - v(xd.c2n))
let x = vecmax(v(xd.c1n) - v(xd.c2p))
if x > bcs[1]
  let bcs[1] = x
end
let bcs[2] = vecmax(v(xd.c2p) - v(xd.c3n))
let x = vecmax(v(xd.c2n) - v(xd.c3p))
if x > bcs[2]
  let bcs[2] = x
end
let bcs[3] = vecmax(v(xd.c3p) - v(xd.c4n))
let x = vecmax(v(xd.c3n) - v(xd.c4p))
if x > bcs[3]
  let bcs[3] = x
end
let ces[0] = vecmax(v(xd.c1n) - v(xd.t1))
let x = vecmax(v(xd.c1p) - v(xd.t1))
if x > ces[0]
  let ces[0] = x
end
let ces[1] = vecmax(v(xd.c2n) - v(xd.t2))
let x = vecmax(v(xd.c2p) - v(xd.t2))
if x > ces[1]
  let ces[1] = x
end
let ces[2] = vecmax(v(xd.c3n) - v(xd.t3))
let x = vecmax(v(xd.c3p) - v(xd.t3))
if x > ces[2]
  let ces[2] = x
end
let ces[3] = vecmax(v(xd.c4n) - v(xd.t4))
let x = vecmax(v(xd.c4p) - v(xd.t4))
if x > ces[3]
  let ces[3] = x
end
let vbc_s1_1v_v = bcs[0]
let vbc_s2_1v_v = bcs[1]
let vbc_s3_1v_v = bcs[2]
let vbc_s4_1v_v = bcs[3]
let vbc_max_1v_v = vecmax(bcs)
let vce_max_1v_v = vecmax(ces)
print vbc_s1_1v_v vbc_s2_1v_v vbc_s3_1v_v vbc_s4_1v_v vbc_max_1v_v vce_max_1v_v
.endc
.end
