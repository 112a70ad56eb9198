* comparator offset, decision time, supply current and kickback

.param ramp_on=1 center=0 half=30m step=0.5m test_on=0 trip=0 clk_pulses=0
* Gear and a tighter reltol avoid the kit models' timestep failures on the clock edges.
.options method=gear reltol=1e-4

* supplies
vsup vin 0 {vdd}
vload vin_load 0 {vdd}

* clock, rising at 25 ns and every 50 ns after, free-running unless clk_pulses is set
vclk clk_src 0 pulse(0 {vdd} 24.9n 200p 200p 24.8n 50n {clk_pulses})
rclk clk_src clk 200

* reference with its decoupling
vref vref_src 0 0.6
rref vref_src vref 5k
* 38 pF holds the kickback to about 0.4 mV
xdecap1 vref 0 cap_cmim w=80u l=80u
xdecap2 vref 0 cap_cmim w=80u l=80u
xdecap3 vref 0 cap_cmim w=80u l=80u
xdecap4 vref 0 cap_cmim w=80u l=80u

* output node, an up ramp from center - half to center + half at step a clock, then a down ramp
* The down ramp sits half a step off the up ramp, so their mean resolves a quarter step.
* The test pattern steps just after each falling edge, 1 mV either side of the trip point.
.param clocks={2*half/step}
vbase vout_src 0 0.6
vramp vout_ramp vout_src pwl(0 {ramp_on*(center-half)} 225n {ramp_on*(center-half)}
+ {225n+clocks*50n} {ramp_on*(center+half)} {260n+clocks*50n} {ramp_on*(center+half+step/2)}
+ {425n+clocks*50n} {ramp_on*(center+half+step/2)} {425n+clocks*100n} {ramp_on*(center-half+step/2)})
vtest vout_test vout_ramp pwl(0 {test_on*(trip+1m)} 176n {test_on*(trip+1m)} 177n {test_on*(trip-1m)}
+ 251n {test_on*(trip-1m)} 252n {test_on*(trip+1m)} 301n {test_on*(trip+1m)} 302n {test_on*(trip-1m)}
+ 351n {test_on*(trip-1m)} 352n {test_on*(trip+1m)} 401n {test_on*(trip+1m)} 402n {test_on*(trip-1m)}
+ 451n {test_on*(trip-1m)} 452n {test_on*(trip+1m)})
rout vout_test vout 5
cout vout 0 1n

xdut vin 0 clk vref vout below comparator

* next stage
xnext next below vin_load 0 sg13g2_buf_1
cwire below 0 5f

.control
set num_threads=1
save vin below vref clk vsup#branch vclk#branch

* offset ramps, decisions sampled at every falling edge
* The trip point is taken against the source values, so kickback on VREF counts in it. Coarse ramps at 3 mV a clock
* over 30 mV either side of VREF find it first, and fine ramps at 0.5 mV a clock over 5 mV either side of the coarse
* trip point, on the grid of a single pair of fine ramps over 30 mV, then resolve it. When the coarse ramps never
* trip, the offset lies beyond 30 mV, and we run both again ten times as steep to find it. A comparator that trips
* on neither pair of coarse ramps, or not on the fine ramps, stops the run, because a ramp's end is no measurement.
* Vectors that must outlive a pass are made before the first analysis, in the constants' plot.
let span = 1
let fine = 0
let center = 0
let resolved = 0
let unsettled_coarse = 0
while resolved eq 0
  if fine
    let step = 0.5m*span
    let half = 5m*span
  else
    let step = 3m*span
    let half = 30m*span
  end
  let clocks = floor(2*half/step + 0.5)
  let stop = 500n + clocks*100n
  alterparam center=$&center
  alterparam half=$&half
  alterparam step=$&step
  reset
  tran 0.5n $&stop
  linearize vin below
  let vs = vin[0]
  let ones_up = 0
  let ones_down = 0
  let unsettled = 0
  let k = 4
  while k <= 2*clocks + 8
    let i = (k + 1)*100
    let at_edge = below[$&i]
    let later = below[$&i + 40]
    if at_edge > vs/2
      if k <= clocks + 4
        let ones_up = ones_up + 1
      end
      if k >= clocks + 8
        let ones_down = ones_down + 1
      end
    end
    if abs(at_edge - later) > 0.1*vs
      let unsettled = unsettled + 1
    end
    if (at_edge > 0.1*vs) & (at_edge < 0.9*vs)
      let unsettled = unsettled + 1
    end
    if k eq clocks + 4
      let k = clocks + 7
    end
    let k = k + 1
  end

  * BELOW high at the low end of each ramp and low at its high end
  let up_first = below[500]
  let up_last = below[(clocks + 5)*100]
  let down_first = below[(clocks + 9)*100]
  let down_last = below[(2*clocks + 9)*100]
  let tripped = (up_first gt vs/2) & (up_last lt vs/2) & (down_first lt vs/2) & (down_last gt vs/2)
  let trip_up = center - half + step*ones_up - step/2
  let trip_down = center - half + step*ones_down
  let trip_mean = (trip_up + trip_down)/2
  if fine
    if tripped
      let resolved = 1
    else
      echo "comparator_error: BELOW did not trip on the fine ramps around the coarse trip point"
      quit 1
    end
  else
    if tripped
      let unsettled_coarse = unsettled
      let fine = 1
      let center = 0.5m*span*floor(trip_mean/(0.5m*span) + 0.5)
    else
      if span eq 10
        echo "comparator_error: BELOW did not trip on either ramp within 300 mV of VREF"
        quit 1
      end
      echo "# no trip within 30 mV of VREF, ramps run again at ten times the step"
      let span = 10
    end
  end
end

* trip point, mean of both fine ramps
let offset_mv = abs(trip_mean)*1000
let hysteresis_mv = (trip_down - trip_up)*1000
let unsettled_decisions = unsettled + unsettled_coarse
let ramp_step_mv = step*1000
print offset_mv hysteresis_mv unsettled_decisions ramp_step_mv

* 1 mV either side of the trip point
alterparam ramp_on=0
alterparam test_on=1
alterparam trip=$&trip_mean
reset
tran 0.02n 650n
linearize vin below vref vsup#branch vclk#branch
let vs = vin[0]
let rising_worst = 0
let falling_worst = 0
let k = 4
while k <= 9
  let first = 1250 + 2500*k
  let last = first + 2449
  if (k - 2*floor(k/2)) eq 0
    * BELOW rises to 90%
    let high = below gt 0.9*vs
    let t_settle = 49n - mean(high[$&first,$&last])*49n
    if t_settle > rising_worst
      let rising_worst = t_settle
    end
  else
    * BELOW falls to 10%
    let low = below lt 0.1*vs
    let t_settle = 49n - mean(low[$&first,$&last])*49n
    if t_settle > falling_worst
      let falling_worst = t_settle
    end
  end
  let k = k + 1
end

* worst of both polarities
let t_decide_ns = rising_worst*1e9
if falling_worst > rising_worst
  let t_decide_ns = falling_worst*1e9
end
let t_rise_ns = rising_worst*1e9
let t_fall_ns = falling_worst*1e9

* supply current and clock load over eight decisions
let first = 1250 + 2500*4
let last = 1250 + 2500*12 - 1
let iq_ua = -mean(vsup#branch[$&first,$&last])*1e6
let energy_fj = iq_ua*1e-6*vs*50n*1e15
let charge = integ(-vclk#branch)
let clk_load_ff = (charge[$&first + 500] - charge[$&first - 50])/vs*1e15
let kickback_mv = (vecmax(vref[$&first,$&last]) - vecmin(vref[$&first,$&last]))*1000

print t_decide_ns t_rise_ns t_fall_ns
print iq_ua energy_fj clk_load_ff kickback_mv

* CLK held low after six decisions, as in power-down
alterparam clk_pulses=6
reset
tran 1n 2.3u
linearize vsup#branch
let idle_na = -mean(vsup#branch[1800,2299])*1e9
print idle_na
.endc
.end
