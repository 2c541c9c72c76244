* Power-up of interp10's bias from 0 V, under the supply square

* Supply ramp and square
* VDD ramps from 0 V to the corner's supply in 10 us. The square begins 1.3 ns after the ramp, halfway
* up its first rising edge, so VDD leaves the ramp's end with the square's own slope and never steps.
* The source repeats its last four segments, one period, from the first high point to the end.
.param ramp = 10u
.param half_swing = 50m period = 50n edge = 2n delay = 1.3n
.param square_t1 = {ramp + delay + edge / 2}
.param square_t2 = {square_t1 + period / 2 - edge}
.param square_t3 = {square_t2 + edge}
.param square_t4 = {square_t3 + period / 2 - edge}
.param square_t5 = {square_t4 + edge}
Vdd VDD 0 dc {vdd} PWL(0 0 {ramp} {vdd} {ramp + delay} {vdd} {square_t1} {vdd + half_swing}
+ {square_t2} {vdd + half_swing} {square_t3} {vdd - half_swing} {square_t4} {vdd - half_swing}
+ {square_t5} {vdd + half_swing}) r={square_t1}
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
* Skip the devices whose voltages stand still, which saves a fifth of the run and moves the ratio by about 0.1 %.
.option klu bypass=1

* Run length and the window of the mean, twenty whole periods of the square
.csparam stop = 50u
.csparam window_start = 49u

Xdut VDD VSS VSUB VREF SIN COS SINB QS0 QS1 QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QC8 QC9
+ TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9 RBIAS interp10

.control
* Read the running bias at the operating point
op
let rbias = v(RBIAS)
set rbias_op = "$&rbias"

* Power up from 0 V on every node
* ngspice shortens its step after each corner of the square, so each of the 800 periods takes about 22
* time points and a run of the block takes about 2.5 minutes on the schematic. The 100 ns step bound
* thins only the ramp's points.
save RBIAS VDD
tran 100n $&stop 0 uic
meas tran rbias_50us_v avg v(RBIAS) from=$&window_start to=$&stop

* Print the ratio, or 0 when the operating point itself holds no bias current
* An operating point below 1 uV across the resistor is a bias that never runs, so its row must fail
* and not void the run on a division by zero.
let rbias_op_v = $rbias_op
let running = rbias_op_v gt 1u
let ratio = running * rbias_50us_v / (rbias_op_v + (1 - running))
echo "rbias_op_v = $&rbias_op_v"
echo "ibias_ratio = $&ratio"
.endc
.end
