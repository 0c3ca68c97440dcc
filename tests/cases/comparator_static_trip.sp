* Comparator trip points from stiff sources

* Supplies, thresholds and strobe
vdd vdda 0 3.3
vddl vddl 0 1.8
vthlo thlo 0 1.525
vthhi thhi 0 1.775
vstrobe strobe 0 pulse(0 3.3 49.75n 0.5n 0.5n 10n 125n)

* Ramps from 40 mV below each threshold to 40 mV above it, 1 mV a strobe
vinlo inlo 0 pwl(0 1.485 10.05u 1.565)
vinhi inhi 0 pwl(0 1.735 10.05u 1.815)

xlo vdda vddl 0 strobe inlo thlo qlo qblo comparator
xhi vdda vddl 0 strobe inhi thhi qhi qbhi comparator
cqlo qlo 0 20f
cqblo qblo 0 20f
cqhi qhi 0 20f
cqbhi qbhi 0 20f

.control
set num_threads=1
option reltol=1e-4
tran 1n 10.05u
meas tran lo_flip when v(qlo)=0.9 rise=1
meas tran hi_flip when v(qhi)=0.9 rise=1
let static_lo_mv = (-40m + lo_flip / 10.05u * 80m) * 1000
let static_hi_mv = (-40m + hi_flip / 10.05u * 80m) * 1000
print static_lo_mv static_hi_mv
.endc
.end
