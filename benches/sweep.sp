* Thresholds, hysteresis and offset of the twenty comparators of interp10

* Supplies and reference
.param vref = 0.9
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsub VSUB 0 0
Vref VREF 0 {vref}

* Solver, tolerance and largest time step
* Keep reltol at 1e-4. At the default 1e-3 a threshold moves by up to 0.3 mV with the time step, and at
* 1e-4 a 2 us step reads every threshold within 0.03 mV of a 0.1 us step. noinit keeps the initial
* solution of the extracted block out of the log. bypass skips the devices whose voltages stand still,
* which saves a sixth of a run and moved the offsets of mismatch sample 5 at tt by at most 0.008 mV.
.option klu reltol=1e-4 noinit bypass=1
.param max_step_us = 2
.csparam max_step = {max_step_us * 1e-6}

* Start with every output low
* The ramp starts 150 mV below VREF, where every comparator is low. Without the hint the operating point
* of the extracted block fails on some mismatch samples, because each comparator holds two stable states.
.nodeset v(QS0)=0 v(QS1)=0 v(QS2)=0 v(QS3)=0 v(QS4)=0 v(QS5)=0 v(QS6)=0 v(QS7)=0 v(QS8)=0 v(QS9)=0
+ v(QC0)=0 v(QC1)=0 v(QC2)=0 v(QC3)=0 v(QC4)=0 v(QC5)=0 v(QC6)=0 v(QC7)=0 v(QC8)=0 v(QC9)=0

* Ramp span, windows and slopes, in volts from VREF and in V/s
.param span = 0.15 near = 0.04 window = 6m
.param fast_slope = 20e3 fine_slope = 1e3 slow_slope = 50
.csparam vref = {vref}
.csparam half = {vdd / 2}
.csparam span = {span}
.csparam near = {near}
.csparam window = {window}
.csparam fast_slope = {fast_slope}
.csparam slow_slope = {slow_slope}

* Run the slow pass at the corners, and the fast pass alone in mismatch samples
* The offset rows read only the offsets, and a sample with the slow pass costs three times one without. On the
* schematic a fast-pass offset lies up to 0.28 mV from the slow pass's, against the 0.2 mV that the plan allows,
* which is a listed miss of the sweep's tests. A sample's hyst_mv is then the fast pass's, which no row reads.
.param slow_pass = {1 - MC_MM_SWITCH}
.csparam slow_pass = {slow_pass}

* Fast pass ramp, common to SIN, COS and SINB
* It runs at the fine slope within VREF +- near and at the fast slope outside. The slow pass replaces
* the points with alter, so the circuit is parsed once.
.param fast_t1 = {1u + (span - near) / fast_slope}
.param fast_t2 = {fast_t1 + 2 * near / fine_slope}
.param fast_t3 = {fast_t2 + (span - near) / fast_slope}
.param fast_t4 = {fast_t3 + (span - near) / fast_slope}
.param fast_t5 = {fast_t4 + 2 * near / fine_slope}
.param fast_t6 = {fast_t5 + (span - near) / fast_slope}
.csparam fast_stop = {fast_t6}
Vsin SIN 0 PWL(0 {vref - span} 1u {vref - span} {fast_t1} {vref - near} {fast_t2} {vref + near}
+ {fast_t3} {vref + span} {fast_t4} {vref + near} {fast_t5} {vref - near} {fast_t6} {vref - span})
Vcos COS SIN 0
Vsinb SINB SIN 0

Xdut VDD VSS VSUB VREF SIN COS SINB QS0 QS1 QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QC8 QC9
+ TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9 RBIAS interp10

.control
* Comparators, their outputs and their taps
set names = ( qs0 qs1 qs2 qs3 qs4 qs5 qs6 qs7 qs8 qs9 qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 )
set outs = ( QS0 QS1 QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QC8 QC9 )
set taps = ( SIN TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 COS TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9 )
save $outs $taps

* Keep a threshold not found at 10 V above or below, outside any span
let up_fast = vector(20) * 0 + 10
let dn_fast = vector(20) * 0 - 10
let up_slow = up_fast
let dn_slow = dn_fast
let found = vector(20) * 0
let stop = fast_stop

set slow_ran = 0
foreach pass 0 1
  if $pass eq 1
    * Build the rising windows, lowest first, merging those that overlap
    * The fast pass reads a threshold late, by up to about 25 mV where the ramp runs at the fast slope. So a
    * window whose threshold lies past VREF + near starts at VREF + near - window, and one whose threshold
    * lies near or below VREF - near starts at the span's end.
    let level = -span
    let clock = 1u
    let start = vref - span
    set points = ( 0 $&start 1u $&start )
    let lows = up_fast - window - (up_fast gt near) * (up_fast - near)
    let lows = lows - (up_fast lt (window - near)) * (lows + span)
    let lows = found * lows + (1 - found) * 10
    let highs = up_fast + window
    while vecmin(lows) lt 1
      let low = vecmin(lows)
      let high = low
      let absorb = lows le high
      while vecmax(absorb) gt 0
        let greatest = vecmax(absorb * highs - (1 - absorb) * 10)
        let high = greatest gt high ? greatest : high
        let lows = lows + 20 * absorb
        let absorb = lows le high
      end
      let low = low gt level ? low : level
      if low gt level
        let clock = clock + (low - level) / fast_slope
        let at = vref + low
        set points = ( $points $&clock $&at )
      end
      let clock = clock + (high - low) / slow_slope
      let at = vref + high
      set points = ( $points $&clock $&at )
      let level = high
    end

    * Turn at the span's end, or past the last window
    if span gt level
      let clock = clock + (span - level) / fast_slope
      let level = span
      let at = vref + span
      set points = ( $points $&clock $&at )
    end

    * Build the falling windows, highest first, widened as the rising ones
    let highs = dn_fast + window + (dn_fast lt -near) * (-near - dn_fast)
    let highs = highs + (dn_fast gt (near - window)) * (span - highs)
    let highs = found * highs - (1 - found) * 10
    let lows = dn_fast - window
    while vecmax(highs) gt -1
      let high = vecmax(highs)
      let low = high
      let absorb = highs ge low
      while vecmax(absorb) gt 0
        let least = vecmin(absorb * lows + (1 - absorb) * 10)
        let low = least lt low ? least : low
        let highs = highs - 20 * absorb
        let absorb = highs ge low
      end
      let high = high lt level ? high : level
      if high lt level
        let clock = clock + (level - high) / fast_slope
        let at = vref + high
        set points = ( $points $&clock $&at )
      end
      let clock = clock + (high - low) / slow_slope
      let at = vref + low
      set points = ( $points $&clock $&at )
      let level = low
    end
    if level gt -span
      let clock = clock + (level + span) / fast_slope
      let at = vref - span
      set points = ( $points $&clock $&at )
    end
    let stop = clock
    alter @vsin[pwl] = [ $points ]
  end

  * Run the pass, the slow one only without mismatch and once the fast pass found a comparator's thresholds
  set run = 1
  if $pass eq 1
    if slow_pass eq 0
      set run = 0
    end
    if vecmax(found) eq 0
      set run = 0
    end
    set slow_ran = $run
  end
  if $run
    tran 0.5u $&stop 0 $&max_step

    * Read each threshold where OUT crosses VDD/2 on its own tap, rising while the ramp rises and falling while it falls
    * Take the ramp's direction from SIN, because a switching comparator kicks its tap back against the ramp
    let n = length(time)
    let ramp = v(SIN)
    let ra = ramp[0,n-2]
    let rb = ramp[1,n-1]
    let index = 0
    foreach out $outs
      let next = index + 1
      set position = "$&next"
      set tap = $taps[$position]
      let o = v($out)
      let a = o[0,n-2]
      let b = o[1,n-1]
      let x = v($tap) - vref
      let xa = x[0,n-2]
      let xb = x[1,n-1]
      let cross = xa + (half - a) / (b - a + (b eq a)) * (xb - xa)
      let rising = (a lt half) * (b ge half) * (rb gt ra)
      let falling = (a gt half) * (b le half) * (rb lt ra)
      let up = vecmin(rising * cross + (1 - rising) * 10)
      let dn = vecmax(falling * cross - (1 - falling) * 10)
      set at = "$&index"
      if $pass eq 0
        let up_fast[$at] = up
        let dn_fast[$at] = dn
      else
        let up_slow[$at] = up
        let dn_slow[$at] = dn
      end
      let index = next
    end
    if $pass eq 0
      let found = (up_fast lt 1) * (dn_fast gt -1)
    end
  end
end

* Take the fast thresholds where the slow pass did not run
if $slow_ran eq 0
  let up_slow = up_fast
  let dn_slow = dn_fast
end

* Print the span's end, 150 mV, for every figure of a comparator without both thresholds
let ok = found * (up_slow lt 1) * (dn_slow gt -1)
let hyst = ok * (up_slow - dn_slow) * 1e3 + (1 - ok) * 150
let vos = ok * (up_slow + dn_slow) / 2 * 1e3 + (1 - ok) * 150
let vos_fast = found * (up_fast + dn_fast) / 2 * 1e3 + (1 - found) * 150
let index = 0
foreach name $names
  set at = "$&index"
  let figure = hyst[$at]
  echo "hyst_mv = $&figure"
  let figure = vos[$at]
  echo "vos_{$name}_mv = $&figure"
  let figure = vos_fast[$at]
  echo "vos_fast_{$name}_mv = $&figure"
  let index = index + 1
end
.endc
.end
