* Comparator offset at both thresholds

.param vrl=1.15 vrh=2.15
.param vth_lo={vrl + 0.375 * (vrh - vrl)} vth_hi={vrl + 0.625 * (vrh - vrl)}
.param t_period=125n t_first=50n t_width=10n t_edge=0.5n

* Amplifier's closed-loop output resistance in FB and the network's load, through which the
* residue reaches the comparators in the stage
.param r_out=13.5k c_load=420f

* Ramp of each comparator, from its threshold plus start, rising by step at each strobe. The
* control script sets both from a first pass of coarse steps, which finds the flip, and a second
* pass of fine steps, which crosses it again.
.param start_lo=-64m step_lo=8m start_hi=-64m step_hi=8m

* Supplies, thresholds and strobe
vdd vdda 0 {vdd}
vddl vddl 0 {vddl}
vthlo thlo 0 {vth_lo}
vthhi thhi 0 {vth_hi}
vstrobe strobe 0 pulse(0 {vdd} {t_first - t_edge / 2} {t_edge} {t_edge} {t_width} {t_period})

* Ramps, which pass the planned levels at the strobes
vinlo ramplo 0 pwl(0 {vth_lo + start_lo - t_first / t_period * step_lo}
+ {t_first + 40 * t_period} {vth_lo + start_lo + 40 * step_lo})
vinhi ramphi 0 pwl(0 {vth_hi + start_hi - t_first / t_period * step_hi}
+ {t_first + 40 * t_period} {vth_hi + start_hi + 40 * step_hi})

rlo ramplo inlo {r_out}
clo inlo 0 {c_load}
rhi ramphi inhi {r_out}
chi inhi 0 {c_load}
xlo vdda vddl 0 strobe inlo thlo qlo qblo comparator
xhi vdda vddl 0 strobe inhi thhi qhi qbhi comparator

* Decoder and wiring load on the outputs
cqlo qlo 0 20f
cqblo qblo 0 20f
cqhi qhi 0 20f
cqbhi qbhi 0 20f

.control
set num_threads=1
let period = 125n
let first = 50n
let coarse_start = -64m
let coarse_step = 8m
let coarse_strobes = 17
let fine_step = 1m
let fine_strobes = 13
let fine_margin = 2m
let settled = first + 60n
let good = 1

* Coarse pass. Tighten the tolerance for both passes, since at the default a decision within a
* few millivolts of the trip point follows the integration error and not the input.
option reltol=1e-4
let stop = first + coarse_strobes * period
tran 0.5n $&stop
let half = v(vddl)[0] / 2
set half = $&half
meas tran lo_start find v(qlo) at=$&settled
meas tran hi_start find v(qhi) at=$&settled
meas tran lo_flip when v(qlo)=$&half rise=1 from=$&settled
meas tran hi_flip when v(qhi)=$&half rise=1 from=$&settled
let last = stop - 5n
meas tran lo_end find v(qlo) at=$&last
meas tran hi_end find v(qhi) at=$&last
if lo_start > half or hi_start > half or lo_end < half or hi_end < half
  echo "comparator_offset: an output is high at the first strobe or low at the last in the coarse pass"
  let good = 0
end

* Fine pass from 2 mV below the last coarse level that decided low, to 2 mV above the one that
* flipped
let lo_base = coarse_start + (floor((lo_flip - first) / period) - 1) * coarse_step - fine_margin
let hi_base = coarse_start + (floor((hi_flip - first) / period) - 1) * coarse_step - fine_margin
* Carry the bases in variables, since the run starts a plot of its own
set lo_base = $&lo_base
set hi_base = $&hi_base
set good = $&good
alterparam start_lo = $&lo_base
alterparam start_hi = $&hi_base
alterparam step_lo = $&fine_step
alterparam step_hi = $&fine_step
reset
option reltol=1e-4
let stop = first + fine_strobes * period
tran 0.5n $&stop
let half = $half
let good = $good
meas tran lo_start2 find v(qlo) at=$&settled
meas tran hi_start2 find v(qhi) at=$&settled
meas tran lo_flip2 when v(qlo)=$&half rise=1 from=$&settled
meas tran hi_flip2 when v(qhi)=$&half rise=1 from=$&settled
let last = stop - 5n
meas tran lo_end2 find v(qlo) at=$&last
meas tran hi_end2 find v(qhi) at=$&last
if lo_start2 > half or hi_start2 > half or lo_end2 < half or hi_end2 < half
  echo "comparator_offset: an output is high at the first strobe or low at the last in the fine pass"
  let good = 0
end

* Take the input at the flipping strobe less half a step
if good > 0
  let offset_lo_mv = ($lo_base + (floor((lo_flip2 - first) / period) - 0.5) * fine_step) * 1000
  let offset_hi_mv = ($hi_base + (floor((hi_flip2 - first) / period) - 0.5) * fine_step) * 1000
  let offset_mv = offset_lo_mv
  print offset_mv offset_lo_mv offset_hi_mv
end
.endc
.end
