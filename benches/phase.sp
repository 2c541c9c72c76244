* Tap phase of interp10 from a small-signal analysis at 1 Hz

* Supplies and reference
.param vref = 0.9
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsub VSUB 0 0
Vref VREF 0 {vref}

* Quadrature inputs
* SIN, COS and SINB carry 0 deg, 90 deg and 180 deg. The strings are linear and their capacitance does not
* count at 1 Hz, so each tap's phase equals the one that two operating points at VREF + A would give. The
* inputs rest 150 mV below VREF, where every comparator is low and the operating point converges at once.
.param rest = {vref - 0.15}
Vsin SIN 0 dc {rest} ac 1 0
Vcos COS 0 dc {rest} ac 1 90
Vsinb SINB 0 dc {rest} ac 1 180

* Start with every output low
.nodeset v(QS0)=0 v(QS1)=0 v(QS2)=0 v(QS3)=0 v(QS4)=0 v(QS5)=0 v(QS6)=0 v(QS7)=0 v(QS8)=0 v(QS9)=0
+ v(QC0)=0 v(QC1)=0 v(QC2)=0 v(QC3)=0 v(QC4)=0 v(QC5)=0 v(QC6)=0 v(QC7)=0 v(QC8)=0 v(QC9)=0

* Solver
.option klu

Xdut VDD VSS VSUB VREF SIN COS SINB QS0 QS1 QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QC8 QC9
+ TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9 RBIAS interp10

.control
ac lin 1 1 1

* Print each tap's phase against 9 k degrees, and 90 + 9 k on string C
set ideal = 9
foreach tap TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9
  if $tap eq TC1
    set ideal = 99
  end
  let error = 180 / pi * ph(v($tap)) - $ideal
  echo "phase_err_deg = $&error"
  let next = $ideal + 9
  set ideal = "$&next"
end
.endc
.end
