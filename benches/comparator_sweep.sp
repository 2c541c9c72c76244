* Comparator thresholds, hysteresis and offset from a fast and a slow ramp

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
Vinp INP 0 PWL(0 {vref + start} 1u {vref + start} {ramp_t1} {vref + ramp_p1} {ramp_t2} {vref + ramp_p2}
+ {ramp_t3} {vref + 0.15} {ramp_t4} {vref + ramp_p4} {ramp_t5} {vref + ramp_p5} {ramp_t6} {vref - 0.15})

Xdut INP INN VBN VDD VSS OUT VSUB comparator

.control
* Measure the supply current with the input 100 mV below VREF, settled
alterparam start = -0.1
reset
op
let idd = -i(Vdd) * 1e6
let half = v(VDD) / 2
let vref = v(INN)
set idd = "$&idd"
set half = "$&half"
set vref = "$&vref"

* Take the pair's least drain-source voltage at VREF - 40 mV and VREF + 40 mV, one state each
set vds = 10
foreach side -0.04 0.04
  alterparam start = $side
  reset
  op
  let d1 = v(xdut.D1) - v(xdut.TAIL)
  let d2 = v(xdut.D2) - v(xdut.TAIL)
  let least = d1 lt d2 ? d1 : d2
  let least = least lt $vds ? least : $vds
  set vds = "$&least"
end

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

* Print the span's end, 150 mV, for every figure of a threshold that was not found
let hyst = 150
let vos = 150
let hyst_fast = 150
let vos_fast = 150
let vth_up = 150
let vth_dn = 150
if $found
  let hyst = ($up_slow - $dn_slow) * 1e3
  let vos = ($up_slow + $dn_slow) / 2 * 1e3
  let hyst_fast = ($up_fast - $dn_fast) * 1e3
  let vos_fast = ($up_fast + $dn_fast) / 2 * 1e3
  let vth_up = $up_slow * 1e3
  let vth_dn = $dn_slow * 1e3
end
let idd = $idd
let vds = $vds * 1e3
echo "hyst_mv = $&hyst"
echo "vos_mv = $&vos"
echo "hyst_fast_mv = $&hyst_fast"
echo "vos_fast_mv = $&vos_fast"
echo "vth_up_mv = $&vth_up"
echo "vth_dn_mv = $&vth_dn"
echo "idd_ua = $&idd"
echo "vds_pair_mv = $&vds"
.endc
.end
