* Power-up of interp10's bias from 0 V

* Supply ramp
* VDD ramps cleanly from 0 V to the corner's supply in 10 us and then holds.
.param ramp = 10u
Vdd VDD 0 dc {vdd} PWL(0 0 {ramp} {vdd})
Vss VSS 0 0
Vsub VSUB 0 0

* Reference and inputs, all present from time zero
* The inputs rest 150 mV below VREF, where every comparator is low.
.param vref = 0.9
.param rest = {vref - 0.15}
Vref VREF 0 {vref}
Vsin SIN 0 {rest}
Vcos COS 0 {rest}
Vsinb SINB 0 {rest}

* Start with every output low
.nodeset v(QS0)=0 v(QS1)=0 v(QS2)=0 v(QS3)=0 v(QS4)=0 v(QS5)=0 v(QS6)=0 v(QS7)=0 v(QS8)=0 v(QS9)=0
+ v(QC0)=0 v(QC1)=0 v(QC2)=0 v(QC3)=0 v(QC4)=0 v(QC5)=0 v(QC6)=0 v(QC7)=0 v(QC8)=0 v(QC9)=0

* Solver
.option klu

* Run length and reading time
* The bias is read 2 us after the ramp ends, and the run stops ten steps later.
.csparam stop = 12.1u
.csparam reading = 12u

Xdut VDD VSS VSUB VREF SIN COS SINB QS0 QS1 QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QC8 QC9
+ TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9 RBIAS interp10

.control
* Read the running bias at the operating point
op
let rbias = v(RBIAS)
set rbias_op = "$&rbias"

* Power up from 0 V on every node
* Bound the step at 10 ns. Without the start-up's injection device the bias starts through junction leakage, at a
* time that depends on the step (section "Bias and current" of "concord-taps architecture").
save RBIAS VDD
tran 10n $&stop 0 10n uic
meas tran rbias_12us_v find v(RBIAS) at=$&reading

* Print the ratio, or 0 when the operating point itself holds no bias current
* An operating point below 1 uV across the resistor is a bias that never runs, so its row must fail
* and not void the run on a division by zero.
let rbias_op_v = $rbias_op
let running = rbias_op_v gt 1u
let ratio = running * rbias_12us_v / (rbias_op_v + (1 - running))
echo "rbias_op_v = $&rbias_op_v"
echo "ibias_ratio = $&ratio"

* Find the supply at which the bias first reaches half its operating-point value
* VDD never falls, so the lowest VDD among the points at or above half is the VDD of the first of them.
* A bias that never gets there, or never runs, prints 10 V, which no supply reaches.
let never = 10
let reached = running * (v(RBIAS) ge rbias_op_v / 2)
let start_vdd = vecmin(reached * v(VDD) + (1 - reached) * never)
echo "start_vdd = $&start_vdd"
.endc
.end
