Tanlock dac: phase margin of each feedback loop
* code from the row's `at` (0 and 127)
.csparam codec = {code}
VCC  vcc  0 {vdd}
VDDD vddd 0 {vddd}
IIREF 0 iref 100u
Xb vcc 0 iref vbn vbh vbx bias
Xd vcc vddd 0 c6 c5 c4 c3 c2 c1 c0 tm hm ts hs ti vbn dac
* the T-F/F whose tails the DAC feeds: its npn cascodes are the outputs' loads
Xt vcc 0 ep en tm hm ts hs ti ckp ckn cdp cdn vbn vbh tff
* Injection pair's bases balanced at the mean of the EX-OR's idle levels (VCC - 1.13 V and
* VCC - 0.88 V, whole-chain operating point at ff_cold): TINJ's emitter node then presents
* 1/gm of the whole 0.1 mA, as in the idle state, but neither side sits at the ~1 nA of the
* idle off side, where the HBT self-heating model stalls the operating point (this netlist
* failed gmin and source stepping at tt, code 0, with the idle levels; solved at once so)
VEP ep 0 {vdd - 1.005}
VEN en 0 {vdd - 1.005}
* loads as in spice/tanlock.spice: wire on the tails, clock load, divider input wire
CwTM tm 0 15f
CwHM hm 0 15f
CwTS ts 0 15f
CwHS hs 0 15f
CwTI ti 0 15f
CLP ckp 0 50f
CLN ckn 0 50f
CwDP cdp 0 10f
CwDN cdn 0 10f
* code bits, 0 or VDDD
VC6 c6 0 {vddd*(floor(code/64) - 2*floor(code/128))}
VC5 c5 0 {vddd*(floor(code/32) - 2*floor(code/64))}
VC4 c4 0 {vddd*(floor(code/16) - 2*floor(code/32))}
VC3 c3 0 {vddd*(floor(code/8) - 2*floor(code/16))}
VC2 c2 0 {vddd*(floor(code/4) - 2*floor(code/8))}
VC1 c1 0 {vddd*(floor(code/2) - 2*floor(code/4))}
VC0 c0 0 {vddd*(code - 2*floor(code/2))}
* current injections, one per loop, into its gate line
IIvg 0 xd.vg   dc 0 ac 0
IIr  0 xd.gr   dc 0 ac 0
IItm 0 xd.gtm  dc 0 ac 0
IIhm 0 xd.ghm  dc 0 ac 0
IIts 0 xd.gts  dc 0 ac 0
IIhs 0 xd.ghs  dc 0 ac 0
IIi  0 xd.gi   dc 0 ac 0
.control
set numdgt = 6
setplot const
let pm_least = 1000
let k = 1
op
echo "stability: code $&codec xr $&v(xd.xr) xtm $&v(xd.xtm) vg $&v(xd.vg)"
set all_ok = 1
* loops: vg (the unit gate line: the replica's diode loop), r (the replica's drain
* regulator), tm hm ts hs i (the output regulators); gate line and driver of each
set nl = ( vg r tm hm ts hs i )
set gl = ( xd.vg xd.gr xd.gtm xd.ghm xd.gts xd.ghs xd.gi )
set ol = ( xd.vgo xd.or xd.otm xd.ohm xd.ots xd.ohs xd.oi )
* Tian's method: each loop is broken in AC at its 0 V probe VPRx in cells/dac.sch, where its
* amplifier drives its gate line (+ side on the gate line gx, - side on the driver ox): a
* voltage injection in the probe, then a current injection into the gate line, both loads in
* place, DC closed. T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(ox)/v(gx),
* Ti = i(VPRx)/(1 - i(VPRx)).
while k <= 7
  set kk = "$&k"
  set lp = $nl[$kk]
  set gx = $gl[$kk]
  set ox = $ol[$kk]
  alter v.xd.vpr$lp acmag = 1
  ac dec 20 10 10g
  let tv = -v($ox)/v($gx)
  set pv = $curplot
  alter v.xd.vpr$lp acmag = 0
  alter ii$lp acmag = 1
  ac dec 20 10 10g
  alter ii$lp acmag = 0
  let ia = i(v.xd.vpr$lp)
  let ti = ia/(1 - ia)
  let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let t0_db = tdb[0]
  let fu = -1
  let ph1 = 0
  let ph2 = 0
  * the margin: 180 deg plus the phase of T where |T| falls through 1; a loop with no such
  * crossing, or with T < 1 at low frequency, prints no margin and the least is not printed
  meas ac fu when tdb=0 fall=1
  meas ac ph1 find tph when tdb=0 fall=1
  meas ac ph2 find tph when tdb=0 cross=last
  if fu < 0
    echo "stability: loop $lp has no unity-gain crossing (T at 10 Hz $&t0_db dB)"
    set all_ok = 0
  else
    if t0_db < 0
      echo "stability: loop $lp has T below 1 at 10 Hz ($&t0_db dB)"
      set all_ok = 0
    end
    let pm = 180 + min(ph1, ph2)
    let fu_mhz = fu/1e6
    echo "pm_deg_$lp = $&pm"
    echo "fu_mhz_$lp = $&fu_mhz"
    echo "t0_db_$lp = $&t0_db"
    let const.pm_least = min(const.pm_least, pm)
  end
  let const.k = const.k + 1
end
if $all_ok = 1
  echo "phase_margin_deg = $&const.pm_least"
end
.endc
.end
