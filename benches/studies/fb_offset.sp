* Amplifier offset through the FB phase, ideal elements
* Mode 4 with a deliberate offset of 2 mV and an amplifier offset of -8 mV

.param vrl=1.15 vcm=1.15 vos=-8m eoff=2m cs=400f cf=400f
.param t0=100n tap=50n tfb=65n tno=5n

* Sources
vvrl vrl 0 {vrl}
vvcm vcm 0 {vcm}
vvin vin 0 {vrl + eoff / 2}

* Amplifier with its input offset in series with the inverting input
vos x xin {vos}
eamp out 0 vcm xin 1e5

* Capacitors: top plates at x or vcm, bottom plates switched
ccs cst csb {cs}
ccf x cfb {cf}

* Switch controls: reset and sample, amplification phases, feedback phases
vrst rst 0 pwl(0 1 {t0} 1 {t0 + 1p} 0)
vap ap 0 pulse(0 1 {t0 + tno} 1p 1p {tap} {tap + tfb + 2 * tno})
vfb fb 0 pulse(0 1 {t0 + tap + 2 * tno} 1p 1p {tfb} {tap + tfb + 2 * tno})
.model sw sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* Reset and sample
srst1 out x rst 0 sw
srst2 csb vin rst 0 sw
srst3 cfb vin rst 0 sw
srst4 cst x rst 0 sw

* Amplification: Cs on the summing node, bottom plates at VRL for D = -1
sap1 cst x ap 0 sw
sap2 csb vrl ap 0 sw
sap3 cfb out ap 0 sw

* Feedback: Cs top plates to vcm, Cs samples the output, Cf holds
sfb1 cst vcm fb 0 sw
sfb2 csb out fb 0 sw
sfb3 cfb out fb 0 sw

.control
set num_threads=1
tran 0.1n 500n
meas tran ap1 find v(out) at=150n
meas tran ap2 find v(out) at=275n
meas tran ap3 find v(out) at=400n
let ap1_mv = (ap1 - 1.15) * 1000
let ap2_mv = (ap2 - 1.15) * 1000
let ap3_mv = (ap3 - 1.15) * 1000
echo "ap1_mv = $&ap1_mv"
echo "ap2_mv = $&ap2_mv"
echo "ap3_mv = $&ap3_mv"
.endc
.end
