* Tap phase of both strings from a small-signal analysis at 1 Hz, on their extraction with wire resistance

* Substrate
Vsub VSUB 0 0

* Quadrature inputs
* SIN, COS and SINB carry 0 deg, 90 deg and 180 deg at the level that the phase bench gives them. The strings
* are linear and their capacitance does not count at 1 Hz, so each tap's phase equals the one that two operating
* points would give.
.param rest = 0.75
Vsin SIN 0 dc {rest} ac 1 0
Vcos COS 0 dc {rest} ac 1 90
Vsinb SINB 0 dc {rest} ac 1 180

* Solver
.option klu

Xdut SIN COS SINB TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9 VSUB strings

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
