* Comparator decision time, kickback and supply current

.param vrl=1.15 vrh=2.15
.param vth_lo={vrl + 0.375 * (vrh - vrl)} vth_hi={vrl + 0.625 * (vrh - vrl)}
.param t_period=125n t_first=50n t_width=10n t_edge=0.5n

* Amplifier's closed-loop output resistance in FB, 1 / (beta Gm) with beta = 0.75 and its least
* transconductance of 99.1 uS (ff_hot), and the network's load on the output in FB
.param r_out=13.5k c_load=420f

* Trip points of the two comparators from their thresholds, set by the control script
.param trip_lo=0 trip_hi=0
.param overdrive=1m

* Input level in each cycle. The searches use the first three cycles alone, the first of which
* conditions both comparators, at the trip points plus search_lo and search_hi.
.param search_lo=0 search_hi=0
.param level0=1.02 level1={vth_lo + trip_lo + search_lo} level2={vth_hi + trip_hi + search_hi}
.param level3={vth_lo + trip_lo + overdrive} level4={vth_lo + trip_lo - overdrive}
.param level5={vth_hi + trip_hi + overdrive} level6={vth_hi + trip_hi - overdrive}
.param level7=2.28 level8=1.02 level9=1.65 level10=1.02

* Supplies, thresholds and strobe
vdd_lo vdda_lo 0 {vdd}
vdd_hi vdda_hi 0 {vdd}
vdd_twin vdda_twin 0 {vdd}
vddl vddl 0 {vddl}
vthlo thlo 0 {vth_lo}
vthhi thhi 0 {vth_hi}
vstrobe strobe 0 pulse(0 {vdd} {t_first - t_edge / 2} {t_edge} {t_edge} {t_width} {t_period})
vidle idle 0 0

* Residue source, stepping at the start of each cycle, as the amplifier's output does in AP
vres target 0 pwl(0 {level0} {1 * t_period} {level0} {1 * t_period + 1n} {level1}
+ {2 * t_period} {level1} {2 * t_period + 1n} {level2}
+ {3 * t_period} {level2} {3 * t_period + 1n} {level3}
+ {4 * t_period} {level3} {4 * t_period + 1n} {level4}
+ {5 * t_period} {level4} {5 * t_period + 1n} {level5}
+ {6 * t_period} {level5} {6 * t_period + 1n} {level6}
+ {7 * t_period} {level6} {7 * t_period + 1n} {level7}
+ {8 * t_period} {level7} {8 * t_period + 1n} {level8}
+ {9 * t_period} {level8} {9 * t_period + 1n} {level9}
+ {10 * t_period} {level9} {10 * t_period + 1n} {level10})

* Strobed comparators on the residue
rout target res {r_out}
cload res 0 {c_load}
xlo vdda_lo vddl 0 strobe res thlo qlo qblo comparator
xhi vdda_hi vddl 0 strobe res thhi qhi qbhi comparator

* Twin with the strobe held low, whose residue carries no kickback
rtwin target res_twin {r_out}
ctwin res_twin 0 {c_load}
xlo_twin vdda_twin vddl 0 idle res_twin thlo qlo_twin qblo_twin comparator
xhi_twin vdda_twin vddl 0 idle res_twin thhi qhi_twin qbhi_twin comparator

* Decoder and wiring load on the outputs
cqlo qlo 0 20f
cqblo qblo 0 20f
cqhi qhi 0 20f
cqbhi qbhi 0 20f

.control
set num_threads=1
let period = 125n
let first = 50n
let good = 1

* Find each trip point by bisection, from 64 mV either side of the threshold
let low_lo = -64m
let high_lo = 64m
let low_hi = -64m
let high_hi = 64m
let search_stop = 3 * period
let read_lo = 2 * period - 5n
let read_hi = 3 * period - 5n
let step = 0
while step < 12
  let mid_lo = (low_lo + high_lo) / 2
  let mid_hi = (low_hi + high_hi) / 2

  * Carry the bracket in variables, since each run starts a plot of its own
  set mid_lo = $&mid_lo
  set mid_hi = $&mid_hi
  set low_lo = $&low_lo
  set high_lo = $&high_lo
  set low_hi = $&low_hi
  set high_hi = $&high_hi
  set step = $&step
  alterparam search_lo = $&mid_lo
  alterparam search_hi = $&mid_hi
  reset

  * Tighten the tolerance after every reset, since at the default a decision within about 1.5 mV
  * of the trip point follows the integration error and not the input, and at 1e-4 within 1 mV
  option reltol=1e-5
  tran 0.5n $&search_stop
  meas tran q_lo find v(qlo) at=$&read_lo
  meas tran q_hi find v(qhi) at=$&read_hi
  let half = v(vddl)[0] / 2
  let mid_lo = $mid_lo
  let mid_hi = $mid_hi
  let low_lo = $low_lo
  let high_lo = $high_lo
  let low_hi = $low_hi
  let high_hi = $high_hi
  let step = $step + 1
  if q_lo > half
    let high_lo = mid_lo
  else
    let low_lo = mid_lo
  end
  if q_hi > half
    let high_hi = mid_hi
  else
    let low_hi = mid_hi
  end
end

* Refuse a trip point at the edge of the search
if low_lo < -63m or high_lo > 63m or low_hi < -63m or high_hi > 63m
  echo "comparator_timing: a trip point lies 63 mV or more from its threshold"
  let good = 0
end
let trip_lo = (low_lo + high_lo) / 2
let trip_hi = (low_hi + high_hi) / 2
set trip_lo = $&trip_lo
set trip_hi = $&trip_hi
set good = $&good

* Eleven cycles from the trip points, the search cycles well below both thresholds
alterparam search_lo = -300m
alterparam search_hi = -500m
alterparam trip_lo = $trip_lo
alterparam trip_hi = $trip_hi
reset
option reltol=1e-5
tran 0.5n 1375n
let good = $good
let t_end = 11 * period
let half = v(vddl)[0] / 2

* Decision times with 1 mV of overdrive: lo rises in cycle 3 and falls in 4, hi in 5 and 6
let strobe_lo_rise = 3 * period + first
let strobe_lo_fall = 4 * period + first
let strobe_hi_rise = 5 * period + first
let strobe_hi_fall = 6 * period + first
meas tran lo_rise when v(qlo)=$&half rise=1 from=$&strobe_lo_rise
meas tran lo_fall when v(qlo)=$&half fall=1 from=$&strobe_lo_fall
meas tran hi_rise when v(qhi)=$&half rise=1 from=$&strobe_hi_rise
meas tran hi_fall when v(qhi)=$&half fall=1 from=$&strobe_hi_fall
let decision = lo_rise - strobe_lo_rise
if lo_fall - strobe_lo_fall > decision
  let decision = lo_fall - strobe_lo_fall
end
if hi_rise - strobe_hi_rise > decision
  let decision = hi_rise - strobe_hi_rise
end
if hi_fall - strobe_hi_fall > decision
  let decision = hi_fall - strobe_hi_fall
end
let decision_ns = decision * 1e9

* Decisions at the end of every cycle after the first
compose expect_lo values 0 0 0 1 0 1 1 1 0 1 0
compose expect_hi values 0 0 0 0 0 1 0 1 0 0 0
let wrong = 0
let cycle = 1
while cycle < 11
  let at = (cycle + 1) * period - 5n
  set at = $&at
  meas tran d_lo find v(qlo) at=$at
  meas tran d_hi find v(qhi) at=$at
  let bit_lo = d_lo gt half
  let bit_hi = d_hi gt half
  if bit_lo <> expect_lo[cycle]
    let wrong = wrong + 1
  end
  if bit_hi <> expect_hi[cycle]
    let wrong = wrong + 1
  end
  let cycle = cycle + 1
end
let wrong_decisions = wrong

* Kickback left on the residue at the end of FB, 120 ns into each cycle, against the twin
let kick = 0
let kick_wave = abs(v(res) - v(res_twin))
let cycle = 3
while cycle < 11
  let at = cycle * period + 120n
  set at = $&at
  meas tran kick_at find kick_wave at=$at
  if kick_at > kick
    let kick = kick_at
  end
  let cycle = cycle + 1
end
let kickback_uv = kick * 1e6
let kickback_peak_mv = vecmax(kick_wave) * 1000

* Charge drawn from the lower threshold's source over the strobe's first 5 ns, with 1 mV of
* overdrive either way, which a threshold line shared by a row of columns must carry
let charge_to = strobe_lo_rise + 5n
meas tran charge_rise integ i(vthlo) from=$&strobe_lo_rise to=$&charge_to
let charge_to = strobe_lo_fall + 5n
meas tran charge_fall integ i(vthlo) from=$&strobe_lo_fall to=$&charge_to
let threshold_charge_fc = abs(charge_rise) * 1e15
if abs(charge_fall) * 1e15 > threshold_charge_fc
  let threshold_charge_fc = abs(charge_fall) * 1e15
end

* Average supply current of each comparator over cycles 3 to 10, eight strobes at 8 MHz
let from = 3 * period
meas tran i_lo avg i(vdd_lo) from=$&from to=$&t_end
meas tran i_hi avg i(vdd_hi) from=$&from to=$&t_end
let idd_ua = -i_lo * 1e6
if -i_hi * 1e6 > idd_ua
  let idd_ua = -i_hi * 1e6
end

* Largest trip point from its threshold, the kickback's share of the threshold error
let trip_lo_mv = $trip_lo * 1000
let trip_hi_mv = $trip_hi * 1000
let trip_shift_mv = abs(trip_lo_mv)
if abs(trip_hi_mv) > trip_shift_mv
  let trip_shift_mv = abs(trip_hi_mv)
end

if good > 0
  print decision_ns wrong_decisions kickback_uv trip_shift_mv idd_ua kickback_peak_mv trip_lo_mv trip_hi_mv
  print threshold_charge_fc
end
.endc
.end
