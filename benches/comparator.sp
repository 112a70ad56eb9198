* comparator offset, decision time, supply current and kickback

.param ramp_on=1 span=1 test_on=0 trip=0 clk_pulses=0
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

* output node, an up ramp then a down ramp, 0.5 mV a clock times span
* The down ramp sits a quarter step off the up ramp, so their mean resolves 0.25 mV.
* The test pattern steps just after each falling edge, 1 mV either side of the trip point.
vbase vout_src 0 0.6
vramp vout_ramp vout_src pwl(0 {-30m*ramp_on*span} 225n {-30m*ramp_on*span} 6225n {30m*ramp_on*span}
+ 6260n {30.25m*ramp_on*span} 6425n {30.25m*ramp_on*span} 12425n {-29.75m*ramp_on*span})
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
* The trip point is taken against the source values, so kickback on VREF counts in it. When either ramp never trips,
* the offset lies beyond 30 mV, and we run both again ten times as steep to find it. A comparator that trips on
* neither pair of ramps stops the run, because the ramp's end is no measurement.
set span = 1
while $span <= 10
  tran 0.5n 12.5u
  linearize vin below
  let vs = vin[0]
  let ones_up = 0
  let ones_down = 0
  let unsettled = 0
  let k = 4
  while k <= 248
    let i = (k + 1)*100
    let at_edge = below[$&i]
    let later = below[$&i + 40]
    if at_edge > vs/2
      if k <= 124
        let ones_up = ones_up + 1
      end
      if k >= 128
        let ones_down = ones_down + 1
      end
    end
    if abs(at_edge - later) > 0.1*vs
      let unsettled = unsettled + 1
    end
    if (at_edge > 0.1*vs) & (at_edge < 0.9*vs)
      let unsettled = unsettled + 1
    end
    if k eq 124
      let k = 127
    end
    let k = k + 1
  end

  * BELOW high at the low end of each ramp and low at its high end
  let up_first = below[500]
  let up_last = below[12500]
  let down_first = below[12900]
  let down_last = below[24900]
  let tripped = (up_first gt vs/2) & (up_last lt vs/2) & (down_first lt vs/2) & (down_last gt vs/2)
  if tripped
    break
  end
  if $span eq 10
    echo "comparator_error: BELOW did not trip on either ramp within 300 mV of VREF"
    quit 1
  end
  echo "# no trip within 30 mV of VREF, ramps run again at 5 mV a clock"
  alterparam span=10
  reset
  set span = 10
end

* trip point, mean of both ramps
let step = 0.5m*$span
let trip_up = -60*step + step*ones_up - step/2
let trip_down = -59.5*step + step*ones_down - step/2
let trip_mean = (trip_up + trip_down)/2
let offset_mv = abs(trip_mean)*1000
let hysteresis_mv = (trip_down - trip_up)*1000
let unsettled_decisions = unsettled
let ramp_step_mv = step*1000
print offset_mv hysteresis_mv unsettled_decisions ramp_step_mv

* 1 mV either side of the trip point
alterparam ramp_on=0
alterparam span=1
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
