* Residue amplifier through AP, FB and AP

.param vcm=1.15 vrl=1.15 vrh=2.15
.param t_smp=30n t_ap=50n t_gap=5n t_fb=65n t_early=1n t_edge=0.1n
.param ap1_start={t_smp} ap1_end={ap1_start + t_ap}
.param fb_start={ap1_end + t_gap} fb_end={fb_start + t_fb}
.param ap2_start={fb_end + t_gap} ap2_end={ap2_start + t_ap}

* Give Cs1 vrh for D >= 0 and Cs2 vrh for D = +1
.func cs1_level(d) {d >= 0 ? vrh : vrl}
.func cs2_level(d) {d > 0 ? vrh : vrl}

* Conversions. down is the zero-step companion of up in AP(1), with the same input and reset, and
* ap_zero that of ap_down in AP(2), with the same AP(1) and FB(1). Taking each AP step as the
* difference from its companion drops the offsets of the switches' charge injection, which are the
* same in both and which calibration removes. Dividing by the same difference of the ideal stage drops
* the network's own ratio and couplings, and leaves the amplifier's error, finite gain and settling,
* which is g of the mode equations. up and down hold
* FB(1) for t_long, with no AP(2), so that the Cs voltage after 65 ns can be compared with its
* settled value.
.param up_vin=1.65 up_d1=-1 up_d2=1
.param down_vin=1.65 down_d1=1 down_d2=-1
.param ap_down_vin=1.40 ap_down_d1=-1 ap_down_d2=1
.param ap_zero_vin=1.40 ap_zero_d1=-1 ap_zero_d2=0
.param t_long=300n

* The network, switches and switch drive of one stage, around its amplifier
.subckt network sum out vdda vcm params: vin=1.65 d1=-1 d2=1 fb_len=65n second=1
vin vin 0 {vin}

* Change the DAC levels in FB(1), while the DAC switches are open
vdac1 dac1 0 pwl(0 {cs1_level(d1)} {fb_start + 10n} {cs1_level(d1)} {fb_start + 11n} {cs1_level(d2)})
vdac2 dac2 0 pwl(0 {cs2_level(d1)} {fb_start + 10n} {cs2_level(d1)} {fb_start + 11n} {cs2_level(d2)})

* Capacitors and comparator inputs, an estimate
xcap sum cs_top cs1 cs2 cf 0 cap_network
cload1 out 0 10f
cload2 out 0 10f

* Switches
xreset sum out rst rst_b vdda 0 tgate_2n6p
xcf_in cf vin smp smp_b vdda 0 tgate_2n6p
xcf_out cf out hold hold_b vdda 0 tgate_2n6p
xcs1_in cs1 vin smp smp_b vdda 0 tgate_2n6p
xcs1_dac cs1 dac1 ap ap_b vdda 0 tgate_2n6p
xcs1_out cs1 out fb fb_b vdda 0 tgate_2n6p
xcs2_in cs2 vin smp smp_b vdda 0 tgate_2n6p
xcs2_dac cs2 dac2 ap ap_b vdda 0 tgate_2n6p
xcs2_out cs2 out fb fb_b vdda 0 tgate_2n6p
xtop_sum cs_top sum top_sum top_sum_b vdda 0 tgate_2n6p
xtop_vcm cs_top vcm top_vcm top_vcm_b vdda 0 tgate_2n6p

* Switch drive, each edge inside its phase so that phases never overlap. Reset and the cs_top
* switches open on the early phase, 1 ns before the bottom plates. Cf stays on the output from
* AP(1) on, through the gaps, so that the residue is held.
vrst rst 0 pwl(0 {vdd} {ap1_start - t_early - t_edge} {vdd} {ap1_start - t_early} 0)
vrst_b rst_b 0 pwl(0 0 {ap1_start - t_early - t_edge} 0 {ap1_start - t_early} {vdd})
vsmp smp 0 pwl(0 {vdd} {ap1_start - t_edge} {vdd} {ap1_start} 0)
vsmp_b smp_b 0 pwl(0 0 {ap1_start - t_edge} 0 {ap1_start} {vdd})
vhold hold 0 pwl(0 0 {ap1_start} 0 {ap1_start + t_edge} {vdd})
vhold_b hold_b 0 pwl(0 {vdd} {ap1_start} {vdd} {ap1_start + t_edge} 0)
vap ap 0 pwl(0 0 {ap1_start} 0 {ap1_start + t_edge} {vdd} {ap1_end - t_edge} {vdd} {ap1_end} 0
+ {ap2_start} 0 {ap2_start + t_edge} {second * vdd} {ap2_end - t_edge} {second * vdd} {ap2_end} 0)
vap_b ap_b 0 pwl(0 {vdd} {ap1_start} {vdd} {ap1_start + t_edge} 0 {ap1_end - t_edge} 0 {ap1_end} {vdd}
+ {ap2_start} {vdd} {ap2_start + t_edge} {(1 - second) * vdd} {ap2_end - t_edge} {(1 - second) * vdd} {ap2_end} {vdd})
vfb fb 0 pwl(0 0 {fb_start} 0 {fb_start + t_edge} {vdd} {fb_start + fb_len - t_edge} {vdd} {fb_start + fb_len} 0)
vfb_b fb_b 0 pwl(0 {vdd} {fb_start} {vdd} {fb_start + t_edge} 0 {fb_start + fb_len - t_edge} 0 {fb_start + fb_len} {vdd})
vtop_sum top_sum 0 pwl(0 {vdd} {ap1_end - t_early - t_edge} {vdd} {ap1_end - t_early} 0
+ {ap2_start} 0 {ap2_start + t_edge} {second * vdd} {ap2_end - t_early - t_edge} {second * vdd} {ap2_end - t_early} 0)
vtop_sum_b top_sum_b 0 pwl(0 0 {ap1_end - t_early - t_edge} 0 {ap1_end - t_early} {vdd}
+ {ap2_start} {vdd} {ap2_start + t_edge} {(1 - second) * vdd} {ap2_end - t_early - t_edge} {(1 - second) * vdd}
+ {ap2_end - t_early} {vdd})
vtop_vcm top_vcm 0 pwl(0 0 {fb_start} 0 {fb_start + t_edge} {vdd} {fb_start + fb_len - t_early - t_edge} {vdd}
+ {fb_start + fb_len - t_early} 0)
vtop_vcm_b top_vcm_b 0 pwl(0 {vdd} {fb_start} {vdd} {fb_start + t_edge} 0 {fb_start + fb_len - t_early - t_edge} 0
+ {fb_start + fb_len - t_early} {vdd})
.ends

* One stage with the bias generator and the amplifier, on its own supplies
.subckt conversion params: vin=1.65 d1=-1 d2=1 fb_len=65n second=1
vdd vdda 0 {vdd}
vcm vcm 0 {vcm}
vpd pd 0 0
xbias vdda 0 pd vbp vbn vcasn vcasp bias_generator
xamp vdda 0 pd vcm sum out vbp vbn vcasn vcasp residue_amp
xnet sum out vdda vcm network vin={vin} d1={d1} d2={d2} fb_len={fb_len} second={second}
.ends

* The same stage around an amplifier of 100 dB and a 5 GHz gain-bandwidth, which gives each step as
* the network and the switches alone make it, their couplings and charge injection included. It
* settles in a nanosecond, and its pole keeps the time step from collapsing where a switch opens.
.subckt ideal_conversion params: vin=1.65 d1=-1 d2=1 fb_len=65n second=1
vdd vdda 0 {vdd}
vcm vcm 0 {vcm}
gamp out 0 sum vcm 10m
rout out 0 10meg
xnet sum out vdda vcm network vin={vin} d1={d1} d2={d2} fb_len={fb_len} second={second}
.ends

xup conversion vin={up_vin} d1={up_d1} d2={up_d2} fb_len={t_long} second=0
xdown conversion vin={down_vin} d1={down_d1} d2={down_d2} fb_len={t_long} second=0
xap_down conversion vin={ap_down_vin} d1={ap_down_d1} d2={ap_down_d2}
xap_zero conversion vin={ap_zero_vin} d1={ap_zero_d1} d2={ap_zero_d2}
xup_ideal ideal_conversion vin={up_vin} d1={up_d1} d2={up_d2}
xdown_ideal ideal_conversion vin={down_vin} d1={down_d1} d2={down_d2}
xap_down_ideal ideal_conversion vin={ap_down_vin} d1={ap_down_d1} d2={ap_down_d2}
xap_zero_ideal ideal_conversion vin={ap_zero_vin} d1={ap_zero_d1} d2={ap_zero_d2}

* Start the switched loops near their solution
.nodeset v(xup.out)={vcm} v(xup.sum)={vcm} v(xup.xnet.cs_top)={vcm} v(xup.xnet.cf)={up_vin} v(xup.xnet.cs1)={up_vin}
+ v(xup.xnet.cs2)={up_vin}
.nodeset v(xdown.out)={vcm} v(xdown.sum)={vcm} v(xdown.xnet.cs_top)={vcm} v(xdown.xnet.cf)={down_vin} v(xdown.xnet.cs1)={down_vin}
+ v(xdown.xnet.cs2)={down_vin}
.nodeset v(xap_down.out)={vcm} v(xap_down.sum)={vcm} v(xap_down.xnet.cs_top)={vcm} v(xap_down.xnet.cf)={ap_down_vin} v(xap_down.xnet.cs1)={ap_down_vin}
+ v(xap_down.xnet.cs2)={ap_down_vin}
.nodeset v(xap_zero.out)={vcm} v(xap_zero.sum)={vcm} v(xap_zero.xnet.cs_top)={vcm} v(xap_zero.xnet.cf)={ap_zero_vin} v(xap_zero.xnet.cs1)={ap_zero_vin}
+ v(xap_zero.xnet.cs2)={ap_zero_vin}

* Read a phase's end as its early edge starts, the last instant of its switch state. The early
* switch's charge injection belongs to the next phase.
.csparam ap1_end_at={ap1_end - t_early - t_edge}
.csparam fb_end_at={fb_end - t_early - t_edge}
.csparam fb_settled_at={fb_start + t_long - t_early - t_edge}
.csparam ap2_end_at={ap2_end - t_early - t_edge}
.csparam tstop={fb_start + t_long}

* Solve with KLU, several times faster than the default solver on the extracted netlists
.option klu

.control
set num_threads=1

* Start from the operating point in RST and SMP. A 0.5 ns step moved the figures by under 5e-5 and
* 0.1 uV against 50 ps on the schematic at tt, at a seventh of the time.
tran 0.5n $&tstop

* Log the CPU time, which is no figure
rusage time

* Read the outputs at the ends of the APs and the Cs voltages in FB
let up_cs1 = v(xup.xnet.cs1) - v(xup.xnet.cs_top)
let down_cs1 = v(xdown.xnet.cs1) - v(xdown.xnet.cs_top)
meas tran up_ap1_out find v(xup.out) at=ap1_end_at
meas tran down_ap1_out find v(xdown.out) at=ap1_end_at
meas tran ap_down_ap2_out find v(xap_down.out) at=ap2_end_at
meas tran ap_zero_ap2_out find v(xap_zero.out) at=ap2_end_at
meas tran up_ideal_ap1_out find v(xup_ideal.out) at=ap1_end_at
meas tran down_ideal_ap1_out find v(xdown_ideal.out) at=ap1_end_at
meas tran ap_down_ideal_ap2_out find v(xap_down_ideal.out) at=ap2_end_at
meas tran ap_zero_ideal_ap2_out find v(xap_zero_ideal.out) at=ap2_end_at
meas tran up_fb_cs1 find up_cs1 at=fb_end_at
meas tran up_settled_cs1 find up_cs1 at=fb_settled_at
meas tran down_fb_cs1 find down_cs1 at=fb_end_at
meas tran down_settled_cs1 find down_cs1 at=fb_settled_at

* Relative error of each AP step against its companion, the step of the ideal stage being the reference
let ap1_ideal = up_ideal_ap1_out - down_ideal_ap1_out
let ap2_ideal = ap_down_ideal_ap2_out - ap_zero_ideal_ap2_out
let up_ap1_error = abs((up_ap1_out - down_ap1_out) / ap1_ideal - 1)
let ap_down_ap2_error = abs((ap_down_ap2_out - ap_zero_ap2_out) / ap2_ideal - 1)

* Cs voltage after 65 ns of FB less its settled value, in magnitude
let up_fb_error_mv = 1000 * abs(up_fb_cs1 - up_settled_cs1)
let down_fb_error_mv = 1000 * abs(down_fb_cs1 - down_settled_cs1)

* Print each figure under the row's name, in the order up, ap_down and up, down. Drop the name
* before it is set again, so that a value that could not be computed is never printed twice.
echo "up, AP(1)"
let ap_error = up_ap1_error
print ap_error
unlet ap_error
echo "ap_down, AP(2)"
let ap_error = ap_down_ap2_error
print ap_error
echo "up, FB(1)"
let fb_error_mv = up_fb_error_mv
print fb_error_mv
unlet fb_error_mv
echo "down, FB(1)"
let fb_error_mv = down_fb_error_mv
print fb_error_mv
.endc
.end
