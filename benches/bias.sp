* Bias generator: reference, supply current, power-down, start-up and release

.param tail_units=24 sink_units=48 vsd_tail=0.8 vds_sink=1.0
.param row_vbp=3.2p row_vbn=5.2p row_vcasn=2.6p row_vcasp=2.6p
.param down=0 tstop=1.1u
.csparam tail_units={tail_units}
.csparam tstop={tstop}

* Supplies, the loads apart so that each block's current is its own
vdd1 vdda1 0 {vdd}
vdd2 vdda2 0 pwl(0 0 100n {vdd})
vload vload 0 {vdd}

* Release x1 from the DC state in power-down once down is set, and start x2 from a supply ramp
* with every node at 0 V
vpd1 pd1 0 pwl(0 {down * vdd} 100n {down * vdd} 101n 0)
vpd2 pd2 0 0
x1 vdda1 0 pd1 vbp1 vbn1 vcasn1 vcasp1 bias_generator
x2 vdda2 0 pd2 vbp2 vbn2 vcasn2 vcasp2 bias_generator

* One column of the amplifier's devices on each line, and the rest of the row as capacitance
.subckt column vbp vbn vcasn vcasp vload tailsource
xtail taildrain vbp tailsource vload sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 m={tail_units}
vtaildrain taildrain 0 {vdd - vsd_tail}
xsink sinkdrain vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 m={sink_units}
vsinkdrain sinkdrain 0 {vds_sink}
xcasn casndrain vcasn casnsource 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 m=10
vcasnsource casnsource 0 0.3
vcasndrain casndrain 0 1.2
xcasp caspdrain vcasp caspsource vload sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 m=26
vcaspsource caspsource 0 {vdd - 0.3}
vcaspdrain caspdrain 0 {vdd - 1.2}
cvbp vbp 0 {row_vbp}
cvbn vbn 0 {row_vbn}
cvcasn vcasn 0 {row_vcasn}
cvcasp vcasp 0 {row_vcasp}
.ends
vtail1 vload tailsource1 0
vtail2 vload tailsource2 0
xload1 vbp1 vbn1 vcasn1 vcasp1 vload tailsource1 column
xload2 vbp2 vbn2 vcasn2 vcasp2 vload tailsource2 column

.control
set num_threads=1

* Running operating point
op
let iref_ua = i(vtail1) / tail_units * 1e6
let idd_ua = -i(vdd1) * 1e6
let gs_vbp = v(vdda1) - v(vbp1)
let gs_vbn = v(vbn1)
let gs_vcasn = v(vcasn1)
let gs_vcasp = v(vdda1) - v(vcasp1)
let tail = i(vtail1)
print iref_ua idd_ua

* Power-down operating point
alterparam down=1
reset
op
let ipd_na = -i(vdd1) * 1e9
print ipd_na

* Release and start
tran 1n $&tstop
let late_vbp = vecmax(time * (abs(v(vdda1) - v(vbp1) - op1.gs_vbp) gt 0.005 * abs(op1.gs_vbp)))
let late_vbn = vecmax(time * (abs(v(vbn1) - op1.gs_vbn) gt 0.005 * abs(op1.gs_vbn)))
let late_vcasn = vecmax(time * (abs(v(vcasn1) - op1.gs_vcasn) gt 0.005 * abs(op1.gs_vcasn)))
let late_vcasp = vecmax(time * (abs(v(vdda1) - v(vcasp1) - op1.gs_vcasp) gt 0.005 * abs(op1.gs_vcasp)))
let release_vbp_ns = (late_vbp - 100n) * 1e9
let release_vbn_ns = (late_vbn - 100n) * 1e9
let release_vcasn_ns = (late_vcasn - 100n) * 1e9
let release_vcasp_ns = (late_vcasp - 100n) * 1e9

* Take the latest line, max(a, b) being (a + b + |a - b|) / 2
let first = (release_vbp_ns + release_vbn_ns + abs(release_vbp_ns - release_vbn_ns)) / 2
let second = (release_vcasn_ns + release_vcasp_ns + abs(release_vcasn_ns - release_vcasp_ns)) / 2
let release_ns = (first + second + abs(first - second)) / 2

* Count a start when x2's tail current ends within 1 % of the running x1's
let start_end = i(vtail2)[length(time) - 1]
let starts = abs(start_end - op1.tail) lt 0.01 * abs(op1.tail)
print release_vbp_ns release_vbn_ns release_vcasn_ns release_vcasp_ns release_ns starts
.endc
.end
