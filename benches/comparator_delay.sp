* Comparator delay from threshold to output at the input slopes of tap 5 and tap 0

* Tail reference, one unit of the tail's size fed from an ideal source outside the VDD branch with the
* current that the bias gives a unit at tt (tests/test_bias.py)
.param iref = 1.15u
Iref 0 VBN {iref}
Xref VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=1.0

* Supplies and reference input
.param vref = 0.9
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsub VSUB 0 0
Vinn INN 0 {vref}

* Slow pass slope, in mV/us
.param slow_mv_per_us = 0.05
.csparam slow_slope = {slow_mv_per_us * 1e3}

* Input ramp through seven points, in volts from VREF
* The fast pass runs at 20 mV/us outside VREF +- 40 mV and 1 mV/us inside. The slow pass
* (slow = 1) crosses 6 mV either side of each fast threshold, th_up and th_dn, at the slow slope
* and reaches each window fast from the far end of the span.
.param slow = 0 th_up = 0 th_dn = 0 start = -0.15
.param ramp_p1 = {slow ? th_up - 6m : -0.04} ramp_p2 = {slow ? th_up + 6m : 0.04}
.param ramp_p4 = {slow ? th_dn + 6m : 0.04} ramp_p5 = {slow ? th_dn - 6m : -0.04}
.param ramp_fine = {slow ? slow_mv_per_us * 1e3 : 1e3} ramp_fast = 20e3
.param ramp_t1 = {1.1u + abs(ramp_p1 - start) / ramp_fast}
.param ramp_t2 = {ramp_t1 + abs(ramp_p2 - ramp_p1) / ramp_fine}
.param ramp_t3 = {ramp_t2 + abs(0.15 - ramp_p2) / ramp_fast}
.param ramp_t4 = {ramp_t3 + abs(ramp_p4 - 0.15) / ramp_fast}
.param ramp_t5 = {ramp_t4 + abs(ramp_p5 - ramp_p4) / ramp_fine}
.param ramp_t6 = {ramp_t5 + abs(-0.15 - ramp_p5) / ramp_fast}
.param edge = 0
.param q1 = {edge ? start : ramp_p1} q2 = {edge ? start : ramp_p2} q3 = {edge ? start : 0.15}
.param q4 = {edge ? start : ramp_p4} q5 = {edge ? start : ramp_p5} q6 = {edge ? start : -0.15}
Vinp INPS 0 PWL(0 {vref + start} 1u {vref + start} {ramp_t1} {vref + q1} {ramp_t2} {vref + q2}
+ {ramp_t3} {vref + q3} {ramp_t4} {vref + q4} {ramp_t5} {vref + q5} {ramp_t6} {vref + q6})

* Edge ramps after the thresholds are known (edge = 1): from the span's low end up through the
* upper threshold at the slope of tap 5, down again, then both at the slope of tap 0, each ramp
* after a hold of 2 us so that the comparator starts settled beyond the far threshold
.param tap5_v_per_s = 0.533e6 tap0_v_per_s = 0.754e6 hold = 2u
.param edge_t2 = {hold + 0.3 / tap5_v_per_s} edge_t3 = {edge_t2 + hold}
.param edge_t4 = {edge_t3 + 0.3 / tap5_v_per_s} edge_t5 = {edge_t4 + hold}
.param edge_t6 = {edge_t5 + 0.3 / tap0_v_per_s} edge_t7 = {edge_t6 + hold}
.param edge_t8 = {edge_t7 + 0.3 / tap0_v_per_s} edge_t9 = {edge_t8 + hold}
.csparam edge_t1 = {hold}
.csparam edge_e3 = {edge_t3}
.csparam edge_e5 = {edge_t5}
.csparam edge_e7 = {edge_t7}
.csparam edge_e9 = {edge_t9}
.csparam slope5 = {tap5_v_per_s}
.csparam slope0 = {tap0_v_per_s}
Vedge INP INPS PWL(0 0 {hold} 0 {edge_t2} {edge * 0.3} {edge_t3} {edge * 0.3} {edge_t4} 0 {edge_t5} 0
+ {edge_t6} {edge * 0.3} {edge_t7} {edge * 0.3} {edge_t8} 0 {edge_t9} 0)

Xdut INP INN VBN VDD VSS OUT VSUB comparator

.control
* Take OUT's mid-swing as half the supply
op
let half = v(VDD) / 2
let vref = v(INN)
set half = "$&half"
set vref = "$&vref"

* Run the fast pass from the span's low end, then the slow pass
set found = 1
set up_fast = 1e4
set dn_fast = -1e4
foreach pass 0 1
  if $found
    if $pass eq 0
      alterparam start = -0.15
      reset
      let stop = 1u + 2 * (0.11 / 20e3 + 0.08 / 1e3 + 0.11 / 20e3)
      tran 0.1u $&stop 0 0.1u
    else
      alterparam slow = 1
      alterparam th_up = $up_fast
      alterparam th_dn = $dn_fast
      reset
      let stop = 1u + (abs($up_fast - 6e-3 + 0.15) + abs(0.15 - $up_fast - 6e-3) + abs($dn_fast + 6e-3 - 0.15) + abs(-0.15 - $dn_fast + 6e-3)) / 20e3 + 24e-3 / slow_slope
      tran 0.5u $&stop 0 0.5u
    end

    * Read each threshold where OUT crosses VDD/2, rising while the input rises and falling while it falls
    let n = length(time)
    let o = v(OUT)
    let a = o[0,n-2]
    let b = o[1,n-1]
    let x = v(INP) - $vref
    let xa = x[0,n-2]
    let xb = x[1,n-1]
    let cross = xa + ($half - a) / (b - a + (b eq a)) * (xb - xa)
    let rising = (a lt $half) * (b ge $half) * (xb gt xa)
    let falling = (a gt $half) * (b le $half) * (xb lt xa)
    let up = vecmin(rising * cross + (1 - rising) * 10)
    let dn = vecmax(falling * cross - (1 - falling) * 10)
    if $pass eq 0
      set up_fast = "$&up"
      set dn_fast = "$&dn"
    else
      set up_slow = "$&up"
      set dn_slow = "$&dn"
    end
    if up gt 1
      set found = 0
    end
    if dn lt -1
      set found = 0
    end
  end
end

* Ramp through each threshold at both slopes, and time OUT's mid-swing from the input's crossing
set delay5 = 2000
set delay0 = 2000
set spread = 2000
set rise5 = 2000
set fall5 = 2000
set rise0 = 2000
set fall0 = 2000
if $found
  alterparam slow = 0
  alterparam edge = 1
  reset
  tran 1n $&edge_e9 0 1n
  let n = length(time)
  let o = v(OUT)
  let a = o[0,n-2]
  let b = o[1,n-1]
  let ta = time[0,n-2]
  let tb = time[1,n-1]
  let at = ta + ($half - a) / (b - a + (b eq a)) * (tb - ta)
  let rising = (a lt $half) * (b ge $half)
  let falling = (a gt $half) * (b le $half)
  let delays = vector(4)
  let begins = vector(4)
  let begins[0] = edge_t1
  let begins[1] = edge_e3
  let begins[2] = edge_e5
  let begins[3] = edge_e7
  let finishes = vector(4)
  let finishes[0] = edge_e3
  let finishes[1] = edge_e5
  let finishes[2] = edge_e7
  let finishes[3] = edge_e9
  foreach ramp 0 1 2 3
    let begin = begins[$ramp]
    let finish = finishes[$ramp]
    let slope = $ramp lt 2 ? slope5 : slope0
    let window = (ta ge begin) * (tb le finish)
    if $ramp eq 0 | $ramp eq 2
      let crossing = begin + ($up_slow + 0.15) / slope
      let hits = rising * window
    else
      let crossing = begin + (0.15 - $dn_slow) / slope
      let hits = falling * window
    end
    let first = vecmin(hits * at + (1 - hits) * 1)
    let delays[$ramp] = (first lt 1 ? first : finish) - crossing
  end

  * Keep the worst of rising and falling at each slope, in ns
  let delay5 = (delays[0] gt delays[1] ? delays[0] : delays[1]) * 1e9
  let delay0 = (delays[2] gt delays[3] ? delays[2] : delays[3]) * 1e9
  let rise_spread = abs(delays[0] - delays[2])
  let fall_spread = abs(delays[1] - delays[3])
  let spread = (rise_spread gt fall_spread ? rise_spread : fall_spread) * 1e9
  set delay5 = "$&delay5"
  set delay0 = "$&delay0"
  set spread = "$&spread"
  let rise5 = delays[0] * 1e9
  let fall5 = delays[1] * 1e9
  let rise0 = delays[2] * 1e9
  let fall0 = delays[3] * 1e9
  set rise5 = "$&rise5"
  set fall5 = "$&fall5"
  set rise0 = "$&rise0"
  set fall0 = "$&fall0"
end

* Print the window's length, 2000 ns, for every delay when no threshold was found
let delay5 = $delay5
let delay0 = $delay0
let spread = $spread

echo "delay_ns = $&delay5"
echo "delay_tap0_ns = $&delay0"
echo "delay_spread_ns = $&spread"
echo "delay_rise_tap5_ns = $rise5"
echo "delay_fall_tap5_ns = $fall5"
echo "delay_rise_tap0_ns = $rise0"
echo "delay_fall_tap0_ns = $fall0"
.endc
.end
