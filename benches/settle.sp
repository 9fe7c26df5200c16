Tanlock settle: free-running frequency after a code step
.include include/models_tt.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/tff.spice
.include ../build/netlist/dac.spice
.param tstep = 10n
* code bits before (a) and after (b) the step, 0 or 1; control block sets b per run. Each run
* starts from the DC point at code 64, the first trial of the search, so every search step
* starts from a settled code.
.param a6 = 1 a5 = 0 a4 = 0 a3 = 0 a2 = 0 a1 = 0 a0 = 0
.param b6 = 1 b5 = 1 b4 = 0 b3 = 0 b2 = 0 b1 = 0 b0 = 0
VCC  vcc  0 {vdd}
VDDD vddd 0 {vddd}
* IREF: 100 uA into the bias IREF pin, ideal
IIREF 0 iref 100u
Xb vcc 0 iref vbn vbh vbx bias
Xd vcc vddd 0 c6 c5 c4 c3 c2 c1 c0 tm hm ts hs ti vbn dac
Xt vcc 0 inp inn tm hm ts hs ti ckp ckn cdp cdn vbn vbh tff
* injection off: the EX-OR output at rest, INP low, INN high (L1 levels at tt)
VINP inp 0 1.40
VINN inn 0 1.65
* loads: clock 50 fF a side, divider input 30 fF a side
CLP ckp 0 50f
CLN ckn 0 50f
CDP cdp 0 30f
CDN cdn 0 30f
* CODE bits: a -> b at tstep, 20 ps edges, 0 / VDDD
VC6 c6 0 PWL(0 {a6*vddd} {tstep} {a6*vddd} {tstep+20p} {b6*vddd})
VC5 c5 0 PWL(0 {a5*vddd} {tstep} {a5*vddd} {tstep+20p} {b5*vddd})
VC4 c4 0 PWL(0 {a4*vddd} {tstep} {a4*vddd} {tstep+20p} {b4*vddd})
VC3 c3 0 PWL(0 {a3*vddd} {tstep} {a3*vddd} {tstep+20p} {b3*vddd})
VC2 c2 0 PWL(0 {a2*vddd} {tstep} {a2*vddd} {tstep+20p} {b2*vddd})
VC1 c1 0 PWL(0 {a1*vddd} {tstep} {a1*vddd} {tstep+20p} {b1*vddd})
VC0 c0 0 PWL(0 {a0*vddd} {tstep} {a0*vddd} {tstep+20p} {b0*vddd})
* The T-F/F's defined imbalance at time zero: master followers 120 mV apart (CDP, CDN are
* top-level nets here, so v(cdp), not v(xt.cdp), which ngspice would ignore)
.ic v(cdp) = 1.70 v(cdn) = 1.58
.options method=gear reltol=1e-4 rshunt=1e9
.control
set num_threads=1
set numdgt = 10
save ckp ckn tm hm
* run 1: 64 -> 96 (bit 5 rises), the netlist's b; run 2: 64 -> 32 (bit 6 falls, bit 5 rises)
foreach k 1 2
  set dir = up
  if $k = 2
    set dir = dn
    alterparam b6 = 0
    alterparam b5 = 1
    reset
  end
  * max 1 ps: gear-2 phase error makes the mean frequency read low by ~h^2 (at tt the settled
  * 64 -> 96 value moves by +5.2 MHz from 2 ps to 1 ps and +1.4 MHz from 1 ps to 0.5 ps, so at
  * 1 ps it is ~1.8 MHz, 0.03 %, below the h -> 0 value). The err figures are differences
  * inside one run, where that bias cancels: 2, 1 and 0.5 ps give them within 0.02 MHz.
  * Crossings are interpolated between points 1 ps apart; 2 MHz is 20 ps over a 50 ns window
  * and 1.3 ps over 16 cycles.
  tran 1p 272n
  * vectors live in the current plot, so these are made anew after each tran
  * tst: step time, as tstep (not "ts", the slave tail net); tol: the requirement, within
  * 2 MHz of the final value 100 ns after a step (calibration waits 104 ns after each code
  * change, then counts the divided clock for about 5 us)
  let tst = 10e-9
  let tol = 2e6
  let vd = v(ckp) - v(ckn)
  * settled: mean over step + 160..260 ns
  * period from 16 cycles, then the largest whole number of cycles that fits
  meas tran na when vd=0 rise=1 td=170n > /dev/null
  meas tran n16 when vd=0 rise=17 td=170n > /dev/null
  let per = (n16 - na)/16
  let ncyc = floor((100e-9 - 2*per)/per)
  meas tran nb when vd=0 rise=$&ncyc td=170n > /dev/null
  let fset = (ncyc - 1)/(nb - na)
  * 100 ns after the step: mean over step + 100..150 ns, whole cycles
  meas tran wa when vd=0 rise=1 td=110n > /dev/null
  let nw = floor((50e-9 - 2*per)/per)
  meas tran wb when vd=0 rise=$&nw td=110n > /dev/null
  let f100 = (nw - 1)/(wb - wa)
  * before the step: 5..10 ns at code 64
  meas tran pa when vd=0 rise=1 td=5n > /dev/null
  let np = floor((5e-9 - 2*per)/per)
  meas tran pb when vd=0 rise=$&np td=5n > /dev/null
  let fpre = (np - 1)/(pb - pa)
  let err = (f100 - fset)/1e6
  * 16-cycle mean every 1 ns from the step to step + 240 ns; settle time = end of the
  * last window that is off by more than 2 MHz, less the step time
  let tlast = tst
  let j = 0
  while j < 240
    let t0 = tst + j*1e-9
    meas tran c1 when vd=0 rise=1 td=$&t0 > /dev/null
    meas tran c17 when vd=0 rise=17 td=$&t0 > /dev/null
    let fc = 16/(c17 - c1)
    if abs(fc - fset) > tol
      let tlast = c17
    end
    let j = j + 1
  end
  let tset = (tlast - tst)*1e9
  let fset_mhz = fset/1e6
  let f100_mhz = f100/1e6
  let fpre_mhz = fpre/1e6
  echo "settle_{$dir}_pre_mhz = $&fpre_mhz"
  echo "settle_{$dir}_mhz = $&fset_mhz"
  echo "settle_{$dir}_100_mhz = $&f100_mhz"
  echo "settle_{$dir}_err_mhz = $&err"
  echo "settle_{$dir}_ns = $&tset"
end
.endc
.end
