Tanlock dac: output currents, LSB and DNL

Vcc   vcc  0 {vdd}
Vdd   vddd 0 {vddd}
* separate ammeter so icc counts the dac alone (bias has its own share)
Vcca  vcc  vccd 0
Iref  vcc  iref 100u
Xb    vcc 0 iref vbn vbh vbx bias
* code bits, 0 or VDDD, set by alter in the loops
Vc6 c6 0 0
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
* outputs held at a voltage; current into the dac = -i(V)
Vtm tm 0 0.45
Vhm hm 0 0.45
Vts ts 0 0.45
Vhs hs 0 0.45
Vti ti 0 0.45
Xd vccd vddd 0 c6 c5 c4 c3 c2 c1 c0 tm hm ts hs ti vbn dac

.control
* results live in the const plot: it is visible from every later op plot
setplot const
let vh = 0
let code = 0
let cc = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let b6 = 0
let iv = vector(20)
let itm = vector(128)
let ihm = vector(128)
let its = vector(128)
let ihs = vector(128)
let iti = vector(128)
let icc_ma = 0
let iddd_ua = 0
let vg_v = 0
let vref_v = 0
let xtm_v = 0
let nb1_v = 0
let vbn_v = 0
let k = 0
let j = 0
let n = 0
let vo = 0

* VDDD level for the code bits
op
let const.vh[0] = v(vddd)

* ---- code 64 at 0.45 V: supply currents and internal levels ----
alter Vc6 dc=$&vh
op
let const.icc_ma[0] = i(Vcca)*1e3
let const.iddd_ua[0] = -i(Vdd)*1e6
let const.vg_v[0] = v(xd.vg)
let const.vref_v[0] = v(xd.vref)
let const.xtm_v[0] = v(xd.xtm)
* the reference copy's drain against the bias diode it copies (R13)
let const.nb1_v[0] = v(xd.nb1)
let const.vbn_v[0] = v(vbn)

* ---- codes 0 and 127 at 0.25 V and 0.8 V (index: out*4 + codeidx*2 + vidx) ----
let j = 0
while j < 2
  let cc = 127*j
  let n = cc
  let b0 = vh*(n - 2*floor(n/2))
  let n = floor(n/2)
  let b1 = vh*(n - 2*floor(n/2))
  let n = floor(n/2)
  let b2 = vh*(n - 2*floor(n/2))
  let n = floor(n/2)
  let b3 = vh*(n - 2*floor(n/2))
  let n = floor(n/2)
  let b4 = vh*(n - 2*floor(n/2))
  let n = floor(n/2)
  let b5 = vh*(n - 2*floor(n/2))
  let n = floor(n/2)
  let b6 = vh*(n - 2*floor(n/2))
  let n = floor(n/2)
  alter Vc0 dc=$&b0
  alter Vc1 dc=$&b1
  alter Vc2 dc=$&b2
  alter Vc3 dc=$&b3
  alter Vc4 dc=$&b4
  alter Vc5 dc=$&b5
  alter Vc6 dc=$&b6
  let k = 0
  while k < 2
    let vo = 0.25 + 0.55*k
    alter Vtm dc=$&vo
    alter Vhm dc=$&vo
    alter Vts dc=$&vo
    alter Vhs dc=$&vo
    alter Vti dc=$&vo
    op
    let const.iv[0 + 2*j + k] = -i(Vtm)
    let const.iv[4 + 2*j + k] = -i(Vhm)
    let const.iv[8 + 2*j + k] = -i(Vts)
    let const.iv[12 + 2*j + k] = -i(Vhs)
    let const.iv[16 + 2*j + k] = -i(Vti)
    let k = k + 1
  end
  let j = j + 1
end

* ---- all 128 codes at 0.45 V ----
alter Vtm dc=0.45
alter Vhm dc=0.45
alter Vts dc=0.45
alter Vhs dc=0.45
alter Vti dc=0.45
let cc = 0
while cc < 128
  let n = cc
  let b0 = vh*(n - 2*floor(n/2))
  let n = floor(n/2)
  let b1 = vh*(n - 2*floor(n/2))
  let n = floor(n/2)
  let b2 = vh*(n - 2*floor(n/2))
  let n = floor(n/2)
  let b3 = vh*(n - 2*floor(n/2))
  let n = floor(n/2)
  let b4 = vh*(n - 2*floor(n/2))
  let n = floor(n/2)
  let b5 = vh*(n - 2*floor(n/2))
  let n = floor(n/2)
  let b6 = vh*(n - 2*floor(n/2))
  let n = floor(n/2)
  alter Vc0 dc=$&b0
  alter Vc1 dc=$&b1
  alter Vc2 dc=$&b2
  alter Vc3 dc=$&b3
  alter Vc4 dc=$&b4
  alter Vc5 dc=$&b5
  alter Vc6 dc=$&b6
  op
  let const.itm[cc] = -i(Vtm)
  let const.ihm[cc] = -i(Vhm)
  let const.its[cc] = -i(Vts)
  let const.ihs[cc] = -i(Vhs)
  let const.iti[cc] = -i(Vti)
  let cc = cc + 1
end

* ---- figures ----
setplot const
let tailm_c0_i025_ua = iv[0]*1e6
let tailm_c0_i080_ua = iv[1]*1e6
let tailm_c127_i025_ua = iv[2]*1e6
let tailm_c127_i080_ua = iv[3]*1e6
let holdm_c0_i025_ua = iv[4]*1e6
let holdm_c0_i080_ua = iv[5]*1e6
let holdm_c127_i025_ua = iv[6]*1e6
let holdm_c127_i080_ua = iv[7]*1e6
let tails_c0_i025_ua = iv[8]*1e6
let tails_c0_i080_ua = iv[9]*1e6
let tails_c127_i025_ua = iv[10]*1e6
let tails_c127_i080_ua = iv[11]*1e6
let holds_c0_i025_ua = iv[12]*1e6
let holds_c0_i080_ua = iv[13]*1e6
let holds_c127_i025_ua = iv[14]*1e6
let holds_c127_i080_ua = iv[15]*1e6
let tinj_c0_i025_ua = iv[16]*1e6
let tinj_c0_i080_ua = iv[17]*1e6
let tinj_c127_i025_ua = iv[18]*1e6
let tinj_c127_i080_ua = iv[19]*1e6
* deviation: current at 0.25 V against that at 0.8 V, percent
let dv = vector(10)
let m = 0
while m < 10
  let dv[m] = 100*(iv[2*m] - iv[2*m+1])/iv[2*m+1]
  let m = m + 1
end
let tailm_c0_dev_pct = dv[0]
let tailm_c127_dev_pct = dv[1]
let holdm_c0_dev_pct = dv[2]
let holdm_c127_dev_pct = dv[3]
let tails_c0_dev_pct = dv[4]
let tails_c127_dev_pct = dv[5]
let holds_c0_dev_pct = dv[6]
let holds_c127_dev_pct = dv[7]
let tinj_c0_dev_pct = dv[8]
let tinj_c127_dev_pct = dv[9]
let dev_worst_pct = vecmax(abs(dv))
* LSB from the master read output's end points; DNL of each steered output against its own end-point LSB
let lsb_ua = (itm[127] - itm[0])/127*1e6
let dl = vector(127)
let dnl_worst_lsb = 0
let step_min_lsb = 1
let m = 0
while m < 127
  let dl[m] = (itm[m+1] - itm[m])/(itm[127] - itm[0])*127 - 1
  let m = m + 1
end
let dnl_worst_lsb = vecmax(abs(dl))
let step_min_lsb = vecmin(dl) + 1
let m = 0
while m < 127
  let dl[m] = (ihm[m+1] - ihm[m])/(ihm[127] - ihm[0])*127 - 1
  let m = m + 1
end
let dnl_worst_lsb = max(dnl_worst_lsb, vecmax(abs(dl)))
let step_min_lsb = min(step_min_lsb, vecmin(dl) + 1)
let m = 0
while m < 127
  let dl[m] = (its[m+1] - its[m])/(its[127] - its[0])*127 - 1
  let m = m + 1
end
let dnl_worst_lsb = max(dnl_worst_lsb, vecmax(abs(dl)))
let step_min_lsb = min(step_min_lsb, vecmin(dl) + 1)
let m = 0
while m < 127
  let dl[m] = (ihs[m+1] - ihs[m])/(ihs[127] - ihs[0])*127 - 1
  let m = m + 1
end
let dnl_worst_lsb = max(dnl_worst_lsb, vecmax(abs(dl)))
let step_min_lsb = min(step_min_lsb, vecmin(dl) + 1)
* per-latch total (read + hold) at 0.45 V: constant over code (R2); the injection tail
let latchm_c0_ma = (itm[0] + ihm[0])*1e3
let latchm_c127_ma = (itm[127] + ihm[127])*1e3
let latchs_c0_ma = (its[0] + ihs[0])*1e3
let latchs_c127_ma = (its[127] + ihs[127])*1e3
let tinj_c0_ma = iti[0]*1e3
let tinj_c127_ma = iti[127]*1e3
let tinj_over_tail_c64 = iti[64]/itm[64]
let mismatch_ms_pct = 100*(its[127] - itm[127])/itm[127]
let fullscale_ma = (itm[127] + ihm[127] + its[127] + ihs[127] + iti[127])*1e3

print tailm_c0_i025_ua tailm_c0_i080_ua tailm_c127_i025_ua tailm_c127_i080_ua
print holdm_c0_i025_ua holdm_c0_i080_ua holdm_c127_i025_ua holdm_c127_i080_ua
print tails_c0_i025_ua tails_c0_i080_ua tails_c127_i025_ua tails_c127_i080_ua
print holds_c0_i025_ua holds_c0_i080_ua holds_c127_i025_ua holds_c127_i080_ua
print tinj_c0_i025_ua tinj_c0_i080_ua tinj_c127_i025_ua tinj_c127_i080_ua
print tailm_c0_dev_pct tailm_c127_dev_pct holdm_c0_dev_pct holdm_c127_dev_pct
print tails_c0_dev_pct tails_c127_dev_pct holds_c0_dev_pct holds_c127_dev_pct
print tinj_c0_dev_pct tinj_c127_dev_pct dev_worst_pct
print lsb_ua dnl_worst_lsb step_min_lsb
print latchm_c0_ma latchm_c127_ma latchs_c0_ma latchs_c127_ma tinj_c0_ma tinj_c127_ma
print tinj_over_tail_c64 mismatch_ms_pct fullscale_ma
print icc_ma iddd_ua vg_v vref_v xtm_v nb1_v vbn_v
.endc
.end
