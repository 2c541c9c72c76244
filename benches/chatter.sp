* Chatter of interp10's twenty comparators at the 12 Hz slope, under input noise and a supply square

* Switches of the noise and the square
* Both stay off while the sweep's two passes find the static thresholds, and the control section turns them on
* for the windows with alterparam and reset.
.param noise = 0 square = 0

* Supply with its square, 100 mVpp about the corner's VDD at 20 MHz with 2 ns edges
* Switched off, the square keeps its level and starts after one second, so that it sets no breakpoints.
.param half_swing = 50m period = 50n edge = 2n
Vdd VDD 0 PULSE({vdd - square * half_swing} {vdd + square * half_swing} {square > 0 ? 0 : 1} {edge} {edge}
+ {period / 2 - edge} {period})
Vss VSS 0 0
Vsub VSUB 0 0

* Reference
.param vref = 0.9
Vref VREF 0 {vref}

* Common ramp and the noise of each input
* trrandom holds a Gaussian value for 50 ns, 2 mV rms, and repeats under signoff's seed. trnoise draws a new
* waveform in every run whatever the seed, so only the long form outside CI uses it, at 2.45 mV, which leaves
* sqrt(2/3) of it, 2 mV rms, on the waveform between its linearly joined samples. Switched off, each source
* holds 0 V for one second and sets no breakpoints.
.param random_rms = 2m trnoise_rms = 0 noise_step = 50n
.param random_step = {noise * random_rms > 0 ? noise_step : 1}
.param trnoise_step = {noise * trnoise_rms > 0 ? noise_step : 1}
Vramp RAMP 0 PWL(0 {vref - span} 1u {vref - span} {fast_t1} {vref - near} {fast_t2} {vref + near}
+ {fast_t3} {vref + span} {fast_t4} {vref + near} {fast_t5} {vref - near} {fast_t6} {vref - span})
Vsin_random SIN_NOISE RAMP dc 0 trrandom(2 {random_step} 0 {noise * random_rms} 0)
Vcos_random COS_NOISE RAMP dc 0 trrandom(2 {random_step} 0 {noise * random_rms} 0)
Vsinb_random SINB_NOISE RAMP dc 0 trrandom(2 {random_step} 0 {noise * random_rms} 0)
Vsin SIN SIN_NOISE dc 0 trnoise({noise * trnoise_rms} {trnoise_step} 0 0)
Vcos COS COS_NOISE dc 0 trnoise({noise * trnoise_rms} {trnoise_step} 0 0)
Vsinb SINB SINB_NOISE dc 0 trnoise({noise * trnoise_rms} {trnoise_step} 0 0)

* Solver and tolerance
* KLU and reltol 1e-4 as in the sweep, whose thresholds move by up to 0.3 mV with the time step at 1e-3.
* The windows run at 1e-3, set in the control section. bypass skips the devices whose voltages stand still.
.option klu reltol=1e-4 noinit bypass=1
.param max_step_us = 2
.csparam max_step = {max_step_us * 1e-6}

* Start with every output low
.nodeset v(QS0)=0 v(QS1)=0 v(QS2)=0 v(QS3)=0 v(QS4)=0 v(QS5)=0 v(QS6)=0 v(QS7)=0 v(QS8)=0 v(QS9)=0
+ v(QC0)=0 v(QC1)=0 v(QC2)=0 v(QC3)=0 v(QC4)=0 v(QC5)=0 v(QC6)=0 v(QC7)=0 v(QC8)=0 v(QC9)=0

* Threshold passes, as in the sweep, in volts from VREF and in V/s
.param span = 0.15 near = 0.04 window = 6m
.param fast_slope = 20e3 fine_slope = 1e3 slow_slope = 50
.csparam vref = {vref}
.csparam half = {vdd / 2}
.csparam span = {span}
.csparam near = {near}
.csparam window = {window}
.csparam fast_slope = {fast_slope}
.csparam slow_slope = {slow_slope}
.param fast_t1 = {1u + (span - near) / fast_slope}
.param fast_t2 = {fast_t1 + 2 * near / fine_slope}
.param fast_t3 = {fast_t2 + (span - near) / fast_slope}
.param fast_t4 = {fast_t3 + (span - near) / fast_slope}
.param fast_t5 = {fast_t4 + 2 * near / fine_slope}
.param fast_t6 = {fast_t5 + (span - near) / fast_slope}
.csparam fast_stop = {fast_t6}

* Windows, in volts and V/s
* Each window starts 2 mV before the first static threshold that the ramp meets and ends 0.5 mV past the
* last. The first starts from 5 mV below the lowest falling threshold, where every output is low, and the
* ramp reaches each window's start at the fast slope. 21.3 mV/ms is the slope of tap 5 at 12 Hz.
.param lead = 2m past = 0.5m beyond = 5m chatter_slope = 21.3
.csparam lead = {lead}
.csparam past = {past}
.csparam beyond = {beyond}
.csparam chatter_slope = {chatter_slope}
.csparam noise_step = {noise_step}

Xdut VDD VSS VSUB VREF SIN COS SINB QS0 QS1 QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QC8 QC9
+ TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9 RBIAS interp10

.control
* Comparators and their outputs
set names = ( qs0 qs1 qs2 qs3 qs4 qs5 qs6 qs7 qs8 qs9 qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 )
set outs = ( QS0 QS1 QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QC8 QC9 )
save $outs RAMP

* Keep a threshold not found at 10 V above or below, outside any span
let up_fast = vector(20) * 0 + 10
let dn_fast = vector(20) * 0 - 10
let up_slow = up_fast
let dn_slow = dn_fast
let found = vector(20) * 0
let stop = fast_stop

* Find the static thresholds, noise and square off
* The passes are the sweep's: a fast pass finds each threshold, and a pass at the slow slope over 6 mV either
* side of it reads it again. Each threshold is the ramp's level where the output crosses VDD/2.
foreach pass 0 1
  if $pass eq 1
    * Build the rising windows, lowest first, merging those that overlap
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
    alter @vramp[pwl] = [ $points ]
  end

  * Run the pass, the slow one only once the fast pass found a comparator's thresholds
  set run = 1
  if $pass eq 1
    if vecmax(found) eq 0
      set run = 0
    end
  end
  if $run
    tran 0.5u $&stop 0 $&max_step

    * Read each threshold, rising while the ramp rises and falling while it falls
    let n = length(time)
    let ramp = v(RAMP)
    let ra = ramp[0,n-2]
    let rb = ramp[1,n-1]
    let xa = ra - vref
    let xb = rb - vref
    let index = 0
    foreach out $outs
      set at = "$&index"
      let o = v($out)
      let a = o[0,n-2]
      let b = o[1,n-1]
      let cross = xa + (half - a) / (b - a + (b eq a)) * (xb - xa)
      let rising = (a lt half) * (b ge half) * (rb gt ra)
      let falling = (a gt half) * (b le half) * (rb lt ra)
      let up = vecmin(rising * cross + (1 - rising) * 10)
      let dn = vecmax(falling * cross - (1 - falling) * 10)
      if $pass eq 0
        let up_fast[$at] = up
        let dn_fast[$at] = dn
      else
        let up_slow[$at] = up
        let dn_slow[$at] = dn
      end
      let index = index + 1
    end
    if $pass eq 0
      let found = (up_fast lt 1) * (dn_fast gt -1)
    end
  end
end

* Keep what follows in the constant plot
* A vector made after a tran lives in that tran's plot, and the windows' tran can no longer see it.
setplot const

* Print the static thresholds
* A comparator that lacks either threshold prints 10 V in its place and takes no part in placing the windows.
let ok = found * (up_slow lt 1) * (dn_slow gt -1)
let up_slow = ok * up_slow + (1 - ok) * 10
let dn_slow = ok * dn_slow - (1 - ok) * 10
let index = 0
foreach name $names
  set at = "$&index"
  let rising = up_slow[$at]
  let falling = dn_slow[$at]
  echo "chatter threshold $name $&rising $&falling"
  let index = index + 1
end

* Place the windows and the ramp's corners, each on a noise sample
* A stop or a corner just off one of the noise's breakpoints stops ngspice with "timestep too small".
if vecmax(ok) eq 0
  echo "chatter end 0 no_threshold"
else
  let first_up = vecmin(up_slow)
  let last_up = vecmax(ok * up_slow - (1 - ok) * 10)
  let first_down = vecmax(dn_slow)
  let last_down = vecmin(ok * dn_slow + (1 - ok) * 10)
  let origin = last_down - beyond
  let start_up = first_up - lead
  let end_up = last_up + past
  let start_down = first_down + lead
  let end_down = last_down - past
  let t_hold = 1u
  let t_start_up = ceil((t_hold + (start_up - origin) / fast_slope) / noise_step) * noise_step
  let t_end_up = ceil((t_start_up + (end_up - start_up) / chatter_slope) / noise_step) * noise_step
  let t_start_down = ceil((t_end_up + (end_up - start_down) / fast_slope) / noise_step) * noise_step
  let t_end_down = ceil((t_start_down + (start_down - end_down) / chatter_slope) / noise_step) * noise_step
  echo "chatter window 1 $&start_up $&end_up 0 $&t_end_up"
  echo "chatter window 2 $&start_down $&end_down $&t_end_up $&t_end_down"
  let at_origin = vref + origin
  let at_start_up = vref + start_up
  let at_end_up = vref + end_up
  let at_start_down = vref + start_down
  let at_end_down = vref + end_down

  * Turn on the noise and the square, and load the windows' ramp
  alterparam noise = 1
  alterparam square = 1
  reset
  alter @vramp[pwl] = [ 0 $&at_origin $&t_hold $&at_origin $&t_start_up $&at_start_up $&t_end_up $&at_end_up $&t_start_down $&at_start_down $&t_end_down $&at_end_down ]

  * Run the windows, pausing at every edge
  * ngspice pauses at the first time point at which an output crosses VDD/2 away from its last state, and at the
  * end of the first window. Each pause prints the edges since the last one with the ramp's level, counts them
  * in their window, and sets the conditions for the next edge of every output. The run ends at its first extra
  * edge, the second edge of one comparator in one window.
  let state = vector(20) * 0
  let count = vector(20) * 0
  let part = 1
  let running = 1
  let extra = 0
  delete all
  save $outs RAMP
  foreach out $outs
    stop when v($out) > $&half
  end
  stop when time = $&t_end_up

  * Run the windows at reltol 1e-3, which saves a fifth of their time. The windows count edges, and a latched
  * comparator sits 18 mV from its other threshold. On the extracted block at ss_hot the first flips moved by
  * up to 0.22 mV against 1e-4, with the same forty edges.
  option reltol=1e-3
  tran $&noise_step $&t_end_down
  while running gt 0
    let n = length(time)
    let last = n - 1
    set at_last = "$&last"
    let now = time[$at_last]
    let ramp = v(RAMP)
    let level = ramp[$at_last] - vref
    let index = 0
    foreach out $outs
      set at = "$&index"
      let o = v($out)
      let high = o[$at_last] gt half
      let was = state[$at]
      if high ne was
        let state[$at] = high
        let count[$at] = count[$at] + 1
        let edges = count[$at]
        if edges gt 1
          let extra = 1
        end
        let next = index + 1
        set position = "$&next"
        set name = $names[$position]
        echo "chatter edge $name $&part $&now $&level"
      end
      let index = index + 1
    end

    * End the run, or move to the second window, or wait for the next edge
    if now ge t_end_down - noise_step / 2
      let running = 0
      echo "chatter end $&now complete"
    else
      if extra gt 0
        let running = 0
        echo "chatter end $&now extra_edge"
      else
        if part eq 1
          if now ge t_end_up - noise_step / 2
            let part = 2
            let count = vector(20) * 0
          end
        end
        delete all
        let index = 0
        foreach out $outs
          set at = "$&index"
          let was = state[$at]
          if was gt 0
            stop when v($out) < $&half
          else
            stop when v($out) > $&half
          end
          let index = index + 1
        end
        if part eq 1
          stop when time = $&t_end_up
        end
        resume
      end
    end
  end
end
.endc
.end
