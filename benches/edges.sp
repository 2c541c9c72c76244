* Order, spacing and supply current of interp10's forty edges at 300 kHz

* Supplies and reference
.param vref = 0.9
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsub VSUB 0 0
Vref VREF 0 {vref}

* Quadrature inputs from ideal sources, three periods
* SIN = VREF + A sin, COS = VREF + A cos and SINB = VREF - A sin. Each edge lags its tap's crossing by 25 to
* 37 degrees, so the edges of the second period reach into the third.
.param amp = 0.4 freq = 300k periods = 3
Vsin SIN 0 SIN({vref} {amp} {freq} 0 0 0)
Vcos COS 0 SIN({vref} {amp} {freq} 0 0 90)
Vsinb SINB 0 SIN({vref} {-amp} {freq} 0 0 0)

* Solver, tolerance and largest time step
* Keep reltol at 1e-4. An edge comes from a slow first stage, and the default tolerance lets its time move with
* the time step: at 1e-3 edges moved by up to 0.8 degree between a 2 ns and a 10 ns ceiling, and at 3e-4 with a
* 10 ns ceiling they lay up to 0.75 degree from a run at 1e-5 with a 1 ns ceiling. At 1e-4 every edge lies
* within 0.05 degree of that run, with a 20 ns ceiling or a 50 ns one alike, because the tolerance and not the
* ceiling then sets the step. A run takes about 3,100 time points.
.option klu reltol=1e-4
.param max_step_ns = 20
.csparam max_step = {max_step_ns * 1e-9}
.csparam stop = {periods / freq}
.csparam period = {1 / freq}
.csparam half = {vdd / 2}

* Start each output in its state at time zero
* At time zero SIN stands at VREF and rises, so QS0 is low and every other tap is above VREF. Set the outputs
* so, because the extracted block's operating point can fail without the hint, as the sweep's did on some
* mismatch samples. No edge of the first period is judged, so a wrong start settles before it counts.
.nodeset v(QS0)=0 v(QS1)={vdd} v(QS2)={vdd} v(QS3)={vdd} v(QS4)={vdd} v(QS5)={vdd} v(QS6)={vdd} v(QS7)={vdd}
+ v(QS8)={vdd} v(QS9)={vdd} v(QC0)={vdd} v(QC1)={vdd} v(QC2)={vdd} v(QC3)={vdd} v(QC4)={vdd} v(QC5)={vdd}
+ v(QC6)={vdd} v(QC7)={vdd} v(QC8)={vdd} v(QC9)={vdd}

Xdut VDD VSS VSUB VREF SIN COS SINB QS0 QS1 QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QC8 QC9
+ TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9 RBIAS interp10

.control
* The judged period
* An edge is where an output crosses VDD/2, at the time found by linear interpolation between two time points.
* t0 is the first rising edge of QS0 at or after the end of the first period (the end itself if QS0 never rises
* again). The period's edges are those at or after t0 - period/80 and before t0 + period - period/80: one
* period that starts half an edge spacing before QS0's rising edge, so that neither QS0's edge at t0 nor its
* next one at t0 + period sits on a boundary.
*
* The expected edges, in order of time from t0, and their ideal places
* Tap k of a string crosses VREF 9 k degrees ahead of its string's first node, string C 90 degrees ahead of
* string S, and each output is high while its tap is above VREF. Edge number j of the sequence below belongs
* 9 j degrees after QS0's rising edge: QS0 rising; QC9 to QC0 falling; QS9 to QS0 falling; QC9 to QC0 rising;
* QS9 to QS1 rising.
*
* The figures
* in_order: the length of the longest common subsequence of the expected sequence and of the observed one,
*   both taken over the edges that occur exactly once in the period; an edge that occurs twice or more, or not
*   at all, never counts, and of two edges at the same time only one can count. It is 40 for the expected
*   sequence alone.
* idd_ua: the mean current drawn from VDD over the period, in uA, positive when VDD supplies it.
* gap_min_deg: the smallest spacing between two successive edges of the period, every occurrence of every
*   output counted, in degrees at the input frequency; 360 when the period holds fewer than two edges.
* edge_err_deg: for each expected edge in the order above, its first occurrence in the period, in degrees after
*   t0, less 9 j degrees; 360 for an edge that does not occur in the period. QS0's rising edge reads 0.
set outs = ( QS0 QS1 QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QC8 QC9 )
set order = ( QS0 QC9 QC8 QC7 QC6 QC5 QC4 QC3 QC2 QC1 QC0 QS9 QS8 QS7 QS6 QS5 QS4 QS3 QS2 QS1 QS0
+ QC9 QC8 QC7 QC6 QC5 QC4 QC3 QC2 QC1 QC0 QS9 QS8 QS7 QS6 QS5 QS4 QS3 QS2 QS1 )
set rises = ( 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
save $outs vdd#branch
tran 1n $&stop 0 $&max_step

let n = length(time)
let ta = time[0,n-2]
let tb = time[1,n-1]

* Find t0 and the period's window
let out = v(QS0)
let oa = out[0,n-2]
let ob = out[1,n-1]
let cross = ta + (half - oa) / (ob - oa + (ob eq oa)) * (tb - ta)
let hits = (oa lt half) * (ob ge half) * (cross ge period)
let t0 = vecmin(hits * cross + (1 - hits) * 1e3)
if t0 gt stop
  let t0 = period
end
let begin = t0 - period / 80
let finish = begin + period

* Count each expected edge in the period, and keep its first time
* A count is the mean of a 0/1 vector times its length, rounded, because the product carries rounding error.
let counts = vector(40) * 0
let firsts = vector(40) * 0 + 1e3
let index = 0
foreach out $order
  let next = index + 1
  set position = "$&next"
  set at = "$&index"
  let wave = v($out)
  let oa = wave[0,n-2]
  let ob = wave[1,n-1]
  let cross = ta + (half - oa) / (ob - oa + (ob eq oa)) * (tb - ta)
  if $rises[$position] eq 1
    let hits = (oa lt half) * (ob ge half)
  else
    let hits = (oa ge half) * (ob lt half)
  end
  let hits = hits * (cross ge begin) * (cross lt finish)
  let counts[$at] = floor(mean(hits) * length(hits) + 0.5)
  let firsts[$at] = vecmin(hits * cross + (1 - hits) * 1e3)
  let index = next
end

* List every edge of the period, then find the smallest spacing of any two
* The spacing of two successive edges is the least distance from any edge to any other. The padding entries
* after the listed edges lie 1000 s apart, far from every edge.
let total = floor(mean(counts) * length(counts) + 0.5)
let ids = vector(total + 1)
let edges = 1e3 + 1e3 * ids
let listed = 0
let index = 0
foreach out $order
  let next = index + 1
  set position = "$&next"
  let wave = v($out)
  let oa = wave[0,n-2]
  let ob = wave[1,n-1]
  let cross = ta + (half - oa) / (ob - oa + (ob eq oa)) * (tb - ta)
  if $rises[$position] eq 1
    let hits = (oa lt half) * (ob ge half)
  else
    let hits = (oa ge half) * (ob lt half)
  end
  let hits = hits * (cross ge begin) * (cross lt finish)
  let left = floor(mean(hits) * length(hits) + 0.5)
  let rest = hits * cross + (1 - hits) * 1e3
  while left gt 0
    let first = vecmin(rest)
    set at = "$&listed"
    let edges[$at] = first
    let rest = rest + (rest le first) * 1e3
    let listed = listed + 1
    let left = left - 1
  end
  let index = next
end
let gap = period
let index = 0
while index lt total
  set at = "$&index"
  let nearest = vecmin(abs(edges - edges[$at]) + (ids eq index) * 1e3)
  let gap = nearest lt gap ? nearest : gap
  let index = index + 1
end
let gap_min = gap / period * 360

* Count the edges in order: the most once-only edges whose times strictly rise with their places
* longest[j] is the most such edges that end with edge j, so the largest of them is the longest common
* subsequence of the two sequences.
let once = counts eq 1
let places = vector(40)
let longest = vector(40) * 0
let index = 0
while index lt 40
  set at = "$&index"
  let before = (places lt index) * once * (firsts lt firsts[$at])
  let longest[$at] = once[$at] * (1 + vecmax(before * longest))
  let index = index + 1
end
let in_order = vecmax(longest)

* Mean VDD current over the period, trapezoidal, from the time points inside the window
let supply = -i(Vdd)
let ia = supply[0,n-2]
let ib = supply[1,n-1]
let low = ta * (ta ge begin) + begin * (ta lt begin)
let high = tb * (tb le finish) + finish * (tb gt finish)
let span = (high - low) * (high gt low)
let covered = mean(span) * length(span)
let charge = mean((ia + ib) / 2 * span) * length(span)
let idd = covered gt 0 ? charge / covered * 1e6 : 0

* Each edge's place against its ideal, 360 for an edge that never comes
let errors = (counts ge 1) * ((firsts - t0) / period * 360 - 9 * places) + (counts lt 1) * 360

echo "in_order = $&in_order"
echo "idd_ua = $&idd"
echo "gap_min_deg = $&gap_min"
let index = 0
while index lt 40
  set at = "$&index"
  let figure = errors[$at]
  echo "edge_err_deg = $&figure"
  let index = index + 1
end
.endc
.end
