* div32 bench: divide by 32 at 3.5, 4.8995 and 7 GHz
.include ../spice/div32.spice

.param fin=4.8995g
* per-side amplitude at the source bases; the followers pass ~0.97 of it (150 mVpp
* differential at CDP/CDN)
.param vamp=0.0385

* supplies: div32 alone on VCCD and VDDD, so that icc and iddd are its own
Vccd vccd 0 {vdd}
Vdd vddd 0 {vddd}
Vccb vcc 0 {vdd}
Iref 0 iref 100u
Xbias vcc 0 iref vbn vbh vbx bias

* source: a stand-in for the T-F/F's divider followers CDP/CDN (npn13G2, 0.4 mA each),
* bases 125 mV below VCC (centre of L0), so CDP/CDN sit at L1 at every corner
Vbp bp vcc sin(-0.125 {vamp} {fin} 0 0 0)
Vbn bn vcc sin(-0.125 {vamp} {fin} 0 0 180)
Xqp vcc bp cdp 0 npn13G2 Nx=1
Xqn vcc bn cdn 0 npn13G2 Nx=1
Ip cdp 0 0.4m
In cdn 0 0.4m

Xdut vccd vddd 0 cdp cdn out vbn div32
Cl out 0 20f

* bias comes up wrong without a hint (VBH runs away in the op)
.nodeset v(vbh)=0.93 v(vbn)=0.31 v(iref)=0.93
* start each divider on purpose: master latch of every stage unbalanced
.ic v(xdut.xd1.mp)={vdd} v(xdut.xd1.mn)={vdd-0.25}
.ic v(xdut.xd2.mp)={vdd} v(xdut.xd2.mn)={vdd-0.25}
.ic v(xdut.xd3.mp)={vdd} v(xdut.xd3.mn)={vdd-0.25}
.ic v(xdut.xd4.mp)={vdd} v(xdut.xd4.mn)={vdd-0.25}
.ic v(xdut.xd5.mp)={vdd} v(xdut.xd5.mn)={vdd-0.25}

.csparam vdddc={vddd}

.control
set numdgt = 10
let divides = 1
* 4.8995 GHz last, so that its run is the plot written to soa.raw
foreach f 3.5e9 7e9 4.8995e9
  alterparam fin = $f
  reset
  let fv = $f
  let per_in = 1/fv
  let tstep = 0.02*per_in
  let tstop = 12*32*per_in
* 12 output periods; 50 points per input period at most
  tran $&tstep $&tstop 0 $&tstep
  let vh = 0.5*vdddc
  meas tran t1 when v(out)=vh rise=4
  meas tran t2 when v(out)=vh rise=10
  meas tran tf when v(out)=vh fall=4
  let per = (t2-t1)/6
  let fout_mhz = 1e-6/per
  let th = tf - t1
  if th < 0
    let th = th + per
  end
  let duty_pct = 100*th/per
  let vlo = 0.1*vdddc
  let vhi = 0.9*vdddc
* whole edges after the fourth output period (the start can leave a partial edge)
  let tdm = t1 + per/4
  meas tran tr trig v(out) val=$&vlo td=$&tdm rise=1 targ v(out) val=$&vhi td=$&tdm rise=1
  meas tran tfl trig v(out) val=$&vhi td=$&tdm fall=1 targ v(out) val=$&vlo td=$&tdm fall=1
  let trise_ps = tr*1e12
  let tfall_ps = tfl*1e12
  let fmhz = fv/1e6
  let ratio = fmhz/fout_mhz
  if abs(ratio - 32) > 0.01
    let divides = 0
  end
  echo "div32: fin $&fmhz MHz: fout_mhz $&fout_mhz duty_pct $&duty_pct trise_ps $&trise_ps tfall_ps $&tfall_ps"
  if fv < 4e9
    echo "fout_3g5_mhz = $&fout_mhz"
    echo "duty_3g5_pct = $&duty_pct"
  end
  if fv > 6e9
    echo "fout_7g_mhz = $&fout_mhz"
    echo "duty_7g_pct = $&duty_pct"
  end
end
echo "fout_mhz = $&fout_mhz"
echo "duty_pct = $&duty_pct"
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"
meas tran iccm avg i(vccd) from=$&t1 to=$&t2
meas tran idm avg i(vdd) from=$&t1 to=$&t2
let icc_ma = -1e3*iccm
let iddd_ma = -1e3*idm
let vdif = v(cdp)-v(cdn)
meas tran vpp pp vdif from=$&t1 to=$&t2
let vin_mvpp = vpp*1e3
print icc_ma iddd_ma vin_mvpp divides
* the 4.8995 GHz run, for benches/soa.tcl (the post script): the divider's safe-operation figures
set filetype = binary
write soa.raw
.endc
.end
