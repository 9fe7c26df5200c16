xor_pulse: the EX-OR's output pulse for a rising and a falling data edge, B 0.5 UI before A
* vdd, vddd, vbn, vbh and the temperature come from the corner (vbn, vbh: the bias cell's
* outputs at IREF = 100 uA, build/work/lay-xor/bias/CORNER).
* The bench solves no operating point: supplies and biases ramp up from zero over 0.5 ns
* (uic). An operating-point search of the EX-OR at ff_hot met NaN in the HBT self-heating
* near zero current, and whether it solved depended on how the MOS fingers were written.
* The data edges come 25 ns later: the npn13G2's thermal time constant is about 5 ns
* (rth 11.3 K/mW x cth 0.43 pJ/K at Nx = 1), and 2 ns after the ramp the pulses read 1.8 ps
* shorter and ICC 12 % lower than with the self-heating settled.
.param tsk=51p tedge=20p tr=0.5n t1=25.4n t2=26.4n

Vcc vcc 0 PWL(0 0 {tr} {vdd})
Vdd vddd 0 PWL(0 0 {tr} {vddd})
Vinj injen 0 PWL(0 0 {tr} {vddd})
Vbn vbn 0 PWL(0 0 {tr} {vbn})
Vbh vbh 0 PWL(0 0 {tr} {vbh})
* L1 reference: one Vbe of an npn13G2 at 0.5 mA (a follower's current) below VCC, own supply
Vccr vccr 0 PWL(0 0 {tr} {vdd})
XQR vccr vccr l1 0 npn13G2 Nx=1
Ir l1 0 PWL(0 0 {tr} 0.5m)
* data D (B, L1) and the delayed copy DD (A, L0): -1 to +1 at t1, back at t2, 20 ps edges
Vd d 0 PWL(0 -1 {t1} -1 {t1+tedge} 1 {t2} 1 {t2+tedge} -1)
Vdd2 dd 0 PWL(0 -1 {t1+tsk} -1 {t1+tsk+tedge} 1 {t2+tsk} 1 {t2+tsk+tedge} -1)
Bap ap 0 V = v(vcc) - 0.125 + 0.125*v(dd)
Ban an 0 V = v(vcc) - 0.125 - 0.125*v(dd)
Bbp bp 0 V = v(l1) - 0.125 + 0.125*v(d)
Bbn bn 0 V = v(l1) - 0.125 - 0.125*v(d)
Xdut vcc vddd 0 ap an bp bn outp outn injen vbn vbh xor
* each output: the T-F/F injection pair's base (about 10 fF) and 8 fF of wire
Cop outp 0 18f
Con outn 0 18f

.control
save outp outn bp bn i(vcc)
tran 0.25p 27n uic
let vo = v(outp) - v(outn)
let vb = v(bp) - v(bn)
meas tran tb1 when vb=0 rise=1 td=25n
meas tran tb2 when vb=0 fall=1 td=25n
meas tran to1 when vo=0 rise=1 td=25n
meas tran to2 when vo=0 fall=1 td=25n
meas tran to3 when vo=0 rise=2 td=25n
meas tran to4 when vo=0 fall=2 td=25n
meas tran icc avg i(vcc) from=25.1n to=27n
let pr = (to2 - to1)*1e12
let pf = (to4 - to3)*1e12
let pa = abs(pr - pf)
let dr = (to1 - tb1)*1e12
let df = (to3 - tb2)*1e12
let ima = -icc*1e3
echo "pulse_rise_ps = $&pr"
echo "pulse_fall_ps = $&pf"
echo "pulse_asym_ps = $&pa"
echo "delay_ps = $&dr"
echo "delay_fall_ps = $&df"
echo "icc_ma = $&ima"
.endc
.end
