.param ui = 102.0512p
.param tdata = 5n
* CODE and INJEN take their values from parameters, so that both `alter` (trim passes, no
* reset) and `alterparam` + `reset` (detune: a new bit rate) reach them
.param c6v = 0 c5v = 0 c4v = 0 c3v = 0 c2v = 0 c1v = 0 c0v = 0 injv = 0
.csparam vdddc = {vddd}
.csparam uic = {ui}
.csparam tdatac = {tdata}
VCC  vcc  0 {vdd}
VDDD vddd 0 {vddd}
* IREF: 100 uA into the macro's IREF pin, ideal
IIREF 0 iref 100u
* PRBS7, 50 ohm a side, DC-coupled, common mode vdd - 0.4 V, 30 ps 20-80 % edges;
* logic 0 until tdata; vin_pp from the including deck, which also includes
* tests/cases/prbs7.spice
Xsrc dinp dinn prbs7_src ui={ui} tdata={tdata} vin_pp={vin_pp} vcc={vdd}
Xdut vcc vddd 0 dinp dinn iref ckp ckn ckdiv c6 c5 c4 c3 c2 c1 c0 injen tanlock
* clock load 50 fF a side; CKDIV drives 20 fF (the calibration logic's input and wire)
CLP ckp 0 50f
CLN ckn 0 50f
CLD ckdiv 0 20f
VC6 c6 0 {c6v}
VC5 c5 0 {c5v}
VC4 c4 0 {c4v}
VC3 c3 0 {c3v}
VC2 c2 0 {c2v}
VC1 c1 0 {c1v}
VC0 c0 0 {c0v}
VINJ injen 0 {injv}
* The T-F/F's defined imbalance at time zero, the same in every run: from the balanced
* operating point, 0.5 mA drawn from the master latch's MP node for 50 ps at t = 0 (the
* node by its flattened name). An .ic on the latch nodes instead left the operating point
* unsolved at 1 Vpp (doc/failures.md).
* (The start-up and soa benches set 1 uA for 10 ps through these parameters.)
.param kick = 0.5m kickr = 10p kickw = 50p
IKICK xdut.xtff.mp 0 PULSE(0 {kick} 0 {kickr} {kickr} {kickw} 1)
