* Tap phase of interp10 from two operating points

* Tail reference, one unit of a tail's size fed from an ideal source until the bias joins the block
.param iref = 1.25u
Iref 0 VBN {iref}
.param vref = 0.9
.param amp = 0.4
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 {vref}
Vsin SIN 0 {vref + amp}
Vcos COS 0 {vref}
Vsinb SINB 0 {vref - amp}
Vsub VSUB 0 0

Xref VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=4.0

* Solver
* KLU halves the time of each operating point of the extracted block, which takes the gmin steps.
.option klu

Xdut VDD VSS VSUB VREF VBN SIN COS SINB QS0 QS1 QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QC8 QC9
+ TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9 interp10

.control
* Weigh each tap by sine, with SIN at VREF + A and COS at VREF
op
set sines = ( )
foreach tap TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9
  let weight = (v($tap) - 0.9) / 0.4
  set sines = ( $sines "$&weight" )
end

* Weigh it by cosine, with COS at VREF + A and SIN and SINB at VREF
alter Vsin dc = 0.9
alter Vcos dc = 1.3
alter Vsinb dc = 0.9
op

* Print each tap's phase against 9 k degrees, and 90 + 9 k on string C
set ideal = 9
set index = 1
foreach tap TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9
  if $tap eq TC1
    set ideal = 99
  end
  let cosine = (v($tap) - 0.9) / 0.4
  let sine = $sines[$index]
  let phase = 180 / pi * atan(cosine / sine)
  if sine < 0
    let phase = phase + 180
  end
  let error = phase - $ideal
  echo "phase_err_deg = $&error"
  let next = $ideal + 9
  set ideal = "$&next"
  let after = $index + 1
  set index = "$&after"
end
.endc
.end
