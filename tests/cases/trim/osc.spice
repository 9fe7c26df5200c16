* Stand-in clock for tests/trim_test.tcl: f = f0 + k code + q code^2 + g msb (MHz), running
* fast by a exp(-t/tau) after the start; the probe xdut.vbn reads vbn0 + vbnk code.
.param vddd = 1.2
.csparam vdddc = {vddd}
.param c6v = 0 c5v = 0 c4v = 0 c3v = 0 c2v = 0 c1v = 0 c0v = 0 injv = 0
.param code = {(64*c6v + 32*c5v + 16*c4v + 8*c3v + 4*c2v + 2*c1v + c0v)/vddd}
.param msb = {c6v/vddd}
.param fo = {1e6*(f0 + k*code + q*code*code + g*msb)}
* the clock's phase in cycles: fo (t + a tau (1 - exp(-t/tau)))
Bs s 0 V = sin(2*3.141592653589793*fo*(time + a*tau*(1 - exp(-time/tau))))
Bp ckp 0 V = 0.9 + 0.25*v(s)
Bn ckn 0 V = 0.9 - 0.25*v(s)
Rs s 0 1k
* vbn is inner to xdut, as the macro's is
.subckt trim_probe out
Vp vbn 0 {vbn0 + vbnk*code}
Rp vbn out 1k
.ends trim_probe
Xdut probe trim_probe
Rl probe 0 1k
