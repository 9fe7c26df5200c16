Tanlock safe operation: the whole macro, injection on
.include ../spice/div32.spice
.include ../spice/tanlock.spice
.include ../tests/cases/prbs7.spice
.include include/chain.spice
* code and vin_pp from the row's `at`
.csparam codec = {code}
* Static swing (R2, R13): the oscillating T-F/F never rests (its outputs swing about half
* the static swing at 4.9 GHz, RC-limited), so each latch is held at rest in a transient of
* its own: the other latch's collectors, which drive its read pair, are pulled 0.4 V apart
* through 1 ohm; its hold pair then latches the same way, and its whole tail (read, hold and,
* in the latch that holds it in the EX-OR's idle state, the injection tail) flows through one
* load. A forced operating point did not converge (gmin and source stepping, tt), so the
* pull ramps in over 50 ps after the macro's own operating point: the slave's collectors
* from tfs, the master's from tfm (1 s: never, in the main run).
.param tfs = 1 tfm = 1
VGS gs 0 PWL(0 0 {tfs} 0 {tfs + 50p} 1 {tfs + 1.3n} 1 {tfs + 1.35n} 0)
VGM gm 0 PWL(0 0 {tfm} 0 {tfm + 50p} 1)
BFS1 xdut.xtff.sp 0 I = v(gs)*(v(xdut.xtff.sp) - {vdd - 0.05})
BFS2 xdut.xtff.sn 0 I = v(gs)*(v(xdut.xtff.sn) - {vdd - 0.45})
BFM1 xdut.xtff.mp 0 I = v(gm)*(v(xdut.xtff.mp) - {vdd - 0.05})
BFM2 xdut.xtff.mn 0 I = v(gm)*(v(xdut.xtff.mn) - {vdd - 0.45})
.control
set numdgt = 10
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
alterparam injv = $&vdddc
* start-up imbalance: 1 uA for 10 ps, as the start-up bench's, not the lock benches' 0.5 mA kick
alterparam kick = 1u
alterparam kickr = 1p
alterparam kickw = 9p
reset
* 5 ns of logic 0, then 8 ns of PRBS7 (78 bits; CKDIV toggles about twice); soa.raw for
* benches/soa.tcl, the post script, which reads it with the run folder's netlists
tran 1p 13n 0 2p
set filetype = binary
write soa.raw
* static swing of each latch at rest (mV): the master held 0.2-1.5 ns, the slave 1.6-3 ns,
* each read over the last 0.2 ns of its hold (data idle: tdata = 5 ns)
alterparam tfs = 0.2n
alterparam tfm = 1.6n
reset
* a 1 ps maximum step: at 2 ps the hand-over from the slave's pull to the master's stopped
* the run at fast MOS with wcs passives, 85 C, code 0 (make crossings, doc/failures.md)
tran 0.5p 3n 0 1p
let dm = v(xdut.xtff.mp) - v(xdut.xtff.mn)
let ds = v(xdut.xtff.sp) - v(xdut.xtff.sn)
meas tran dm1 avg dm from=1.3n to=1.5n
meas tran ds1 avg ds from=2.8n to=3n
meas tran dmpp pp dm from=1.3n to=1.5n
meas tran dspp pp ds from=2.8n to=3n
let swm = abs(dm1)*1e3
let sws = abs(ds1)*1e3
let rip = dmpp*1e3
if dspp*1e3 > rip
  let rip = dspp*1e3
end
echo "soa: static swing, master $&swm mV, slave $&sws mV (one latch holds the injection tail); ripple over the reading $&rip mV"
let swmin = swm
let swmax = sws
if sws < swm
  let swmin = sws
  let swmax = swm
end
if rip < 1
  echo "swing_min_mv = $&swmin"
  echo "swing_max_mv = $&swmax"
end
.endc
.end
