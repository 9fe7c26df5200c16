Tanlock tff alone: free-running frequency with ideal tails at codes 0, 64 and 127
* Three copies of the T-F/F, one per code, in one transient. Per latch 1 mA total, read share
* a = (457 x 100 uA/88 + code x LSB) / 1 mA as cells/dac.sch steers it, LSB = 100 uA/88 x 1.915/1.5:
* 0.5193, 0.6122, 0.7036.
.param ilat = 1m
.param ufix = {100u/88}
.param lsb = {100u/88*1.915/1.5}
.param ar0 = {457*ufix/ilat} ar64 = {(457*ufix + 64*lsb)/ilat} ar127 = {(457*ufix + 127*lsb)/ilat}
* Supply, tails and the idle inputs ramp up together over 0.5 ns from zero (uic): no operating
* point is solved. The extracted T-F/F's operating point failed at tt twice, each time after a
* small change of the tails (HBT self-heating at near-zero current, doc/failures.md); the
* ramp starts the same circuit without that solve. Figures from 2 ns after the ramp.
VCC vcc 0 PWL(0 0 0.5n {vdd})
* EX-OR output at rest (injection off), L1 levels that follow VCC: INN high, so TINJ flows
* into the slave's read tail through QI2
* 0.2 V apart, not the EX-OR's 0.25 V: the off injection device then keeps about 50 nA
* (0.05 % of TINJ), without which the extracted cell found no operating point at tt
* (HBT self-heating at near-zero current; doc/failures.md)
VINP inp 0 PWL(0 0 0.5n {vdd - 1.05})
VINN inn 0 PWL(0 0 0.5n {vdd - 0.85})
* VBN is not used inside tff. VBH: the voltage of the bias cell's M7 diode at 100 uA, copied by
* an ideal buffer (the diode itself on VBH left the extracted tff's operating point unsolved at
* tt and ff_hot: NaN in the HBT temperature limiting, gmin and source stepping failed)
VVBN vbn 0 0.75
IVBH vcc vbhd 100u
XMVBH vbhd vbhd 0 0 sg13_hv_nmos w=20u l=1u ng=2 m=1
EVBH vbh 0 vbhd 0 1
Xc0 vcc 0 inp inn tm0 hm0 ts0 hs0 ti0 ckp0 ckn0 cdp0 cdn0 vbn vbh tff
Xc64 vcc 0 inp inn tm64 hm64 ts64 hs64 ti64 ckp64 ckn64 cdp64 cdn64 vbn vbh tff
Xc127 vcc 0 inp inn tm127 hm127 ts127 hs127 ti127 ckp127 ckn127 cdp127 cdn127 vbn vbh tff
* ideal DAC: read and hold tails per latch, and TINJ 0.1 mA (all sink)
ITM0 tm0 0 PWL(0 0 0.5n {ar0*ilat})
IHM0 hm0 0 PWL(0 0 0.5n {(1 - ar0)*ilat})
ITS0 ts0 0 PWL(0 0 0.5n {ar0*ilat})
IHS0 hs0 0 PWL(0 0 0.5n {(1 - ar0)*ilat})
ITI0 ti0 0 PWL(0 0 0.5n 0.1m)
ITM64 tm64 0 PWL(0 0 0.5n {ar64*ilat})
IHM64 hm64 0 PWL(0 0 0.5n {(1 - ar64)*ilat})
ITS64 ts64 0 PWL(0 0 0.5n {ar64*ilat})
IHS64 hs64 0 PWL(0 0 0.5n {(1 - ar64)*ilat})
ITI64 ti64 0 PWL(0 0 0.5n 0.1m)
ITM127 tm127 0 PWL(0 0 0.5n {ar127*ilat})
IHM127 hm127 0 PWL(0 0 0.5n {(1 - ar127)*ilat})
ITS127 ts127 0 PWL(0 0 0.5n {ar127*ilat})
IHS127 hs127 0 PWL(0 0 0.5n {(1 - ar127)*ilat})
ITI127 ti127 0 PWL(0 0 0.5n 0.1m)
* loads: clock 50 fF a side, divider input (div32's first div2 and wire) about 20 fF a side
CLP0 ckp0 0 50f
CLN0 ckn0 0 50f
CDP0 cdp0 0 20f
CDN0 cdn0 0 20f
CLP64 ckp64 0 50f
CLN64 ckn64 0 50f
CDP64 cdp64 0 20f
CDN64 cdn64 0 20f
CLP127 ckp127 0 50f
CLN127 ckn127 0 50f
CDP127 cdp127 0 20f
CDN127 cdn127 0 20f
* defined start, as the whole-chain benches: 0.5 mA from the master node MP for 50 ps
IK0 xc0.mp 0 PULSE(0 0.5m 0 10p 10p 50p 1)
IK64 xc64.mp 0 PULSE(0 0.5m 0 10p 10p 50p 1)
IK127 xc127.mp 0 PULSE(0 0.5m 0 10p 10p 50p 1)
.control
set num_threads=1
save ckp0 ckn0 ckp64 ckn64 ckp127 ckn127
* 0.5 ns ramp, 2 ns to settle, then 16 cycles: 8.5 ns covers down to 2.7 GHz
tran 1p 8.5n uic
let d0 = v(ckp0) - v(ckn0)
let d64 = v(ckp64) - v(ckn64)
let d127 = v(ckp127) - v(ckn127)
meas tran a0 when d0=0 rise=1 td=2.5n
meas tran b0 when d0=0 rise=17 td=2.5n
meas tran a64 when d64=0 rise=1 td=2.5n
meas tran b64 when d64=0 rise=17 td=2.5n
meas tran a127 when d127=0 rise=1 td=2.5n
meas tran b127 when d127=0 rise=17 td=2.5n
let f0 = 16/(b0 - a0)/1e6
let f64 = 16/(b64 - a64)/1e6
let f127 = 16/(b127 - a127)/1e6
echo "f_code0_mhz = $&f0"
echo "f_code64_mhz = $&f64"
echo "f_code127_mhz = $&f127"
.endc
.end
