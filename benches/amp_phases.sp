* Residue amplifier through AP, FB and AP

.param vcm=1.15 vrl=1.15 vrh=2.15
.param t_smp=30n t_ap=50n t_gap=5n t_fb=65n t_early=1n t_edge=0.1n
.param ap1_start={t_smp} ap1_end={ap1_start + t_ap}
.param fb_start={ap1_end + t_gap} fb_end={fb_start + t_fb}
.param ap2_start={fb_end + t_gap} ap2_end={ap2_start + t_ap}

* Give Cs1 vrh for D >= 0 and Cs2 vrh for D = +1
.func cs1_level(d) {d >= 0 ? vrh : vrl}
.func cs2_level(d) {d > 0 ? vrh : vrl}

* Conversions
.param up_vin=1.65 up_d1=-1 up_d2=1
.param down_vin=1.65 down_d1=1 down_d2=-1
.param ap_down_vin=1.40 ap_down_d1=-1 ap_down_d2=1

* One stage with its own supplies, references and switch drive
.subckt conversion params: vin=1.65 d1=-1 d2=1
vdd vdda 0 {vdd}
vcm vcm 0 {vcm}
vin vin 0 {vin}
vpd pd 0 0

* Change the DAC levels in FB(1), while the DAC switches are open
vdac1 dac1 0 pwl(0 {cs1_level(d1)} {fb_start + 10n} {cs1_level(d1)} {fb_start + 11n} {cs1_level(d2)})
vdac2 dac2 0 pwl(0 {cs2_level(d1)} {fb_start + 10n} {cs2_level(d1)} {fb_start + 11n} {cs2_level(d2)})

* Amplifier, capacitors and comparator inputs, an estimate
xbias vdda 0 pd vbp vbn vcasn vcasp bias_generator
xamp vdda 0 pd vcm sum out vbp vbn vcasn vcasp residue_amp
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
+ {ap2_start} 0 {ap2_start + t_edge} {vdd} {ap2_end - t_edge} {vdd} {ap2_end} 0)
vap_b ap_b 0 pwl(0 {vdd} {ap1_start} {vdd} {ap1_start + t_edge} 0 {ap1_end - t_edge} 0 {ap1_end} {vdd}
+ {ap2_start} {vdd} {ap2_start + t_edge} 0 {ap2_end - t_edge} 0 {ap2_end} {vdd})
vfb fb 0 pwl(0 0 {fb_start} 0 {fb_start + t_edge} {vdd} {fb_end - t_edge} {vdd} {fb_end} 0)
vfb_b fb_b 0 pwl(0 {vdd} {fb_start} {vdd} {fb_start + t_edge} 0 {fb_end - t_edge} 0 {fb_end} {vdd})
vtop_sum top_sum 0 pwl(0 {vdd} {ap1_end - t_early - t_edge} {vdd} {ap1_end - t_early} 0
+ {ap2_start} 0 {ap2_start + t_edge} {vdd} {ap2_end - t_early - t_edge} {vdd} {ap2_end - t_early} 0)
vtop_sum_b top_sum_b 0 pwl(0 0 {ap1_end - t_early - t_edge} 0 {ap1_end - t_early} {vdd}
+ {ap2_start} {vdd} {ap2_start + t_edge} 0 {ap2_end - t_early - t_edge} 0 {ap2_end - t_early} {vdd})
vtop_vcm top_vcm 0 pwl(0 0 {fb_start} 0 {fb_start + t_edge} {vdd} {fb_end - t_early - t_edge} {vdd} {fb_end - t_early} 0)
vtop_vcm_b top_vcm_b 0 pwl(0 {vdd} {fb_start} {vdd} {fb_start + t_edge} 0 {fb_end - t_early - t_edge} 0 {fb_end - t_early} {vdd})
.ends

xup conversion vin={up_vin} d1={up_d1} d2={up_d2}
xdown conversion vin={down_vin} d1={down_d1} d2={down_d2}
xap_down conversion vin={ap_down_vin} d1={ap_down_d1} d2={ap_down_d2}

* Read a phase's start as its switches start to move, and its end as the early edge starts, the
* last instant of its switch state. The early switch's charge injection belongs to the next phase.
.csparam vcm={vcm}
.csparam reset_at={ap1_start - t_early - t_edge}
.csparam ap1_end_at={ap1_end - t_early - t_edge}
.csparam fb_start={fb_start}
.csparam fb_end_at={fb_end - t_early - t_edge}
.csparam ap2_start={ap2_start}
.csparam ap2_end_at={ap2_end - t_early - t_edge}
.csparam tstop={ap2_end}
.csparam up_vin={up_vin}
.csparam up_ap1_cs1={cs1_level(up_d1)}
.csparam up_ap1_cs2={cs2_level(up_d1)}
.csparam ap_down_ap2_cs1={cs1_level(ap_down_d2)}
.csparam ap_down_ap2_cs2={cs2_level(ap_down_d2)}

.control
set num_threads=1

* Start from the operating point in RST and SMP
tran 50p $&tstop

* Log the CPU time, which is no figure
rusage time

* Read the output and the Cs voltages at the phase edges
let up_cs1 = v(xup.cs1) - v(xup.cs_top)
let down_cs1 = v(xdown.cs1) - v(xdown.cs_top)
let ap_down_cs1 = v(xap_down.cs1) - v(xap_down.cs_top)
let ap_down_cs2 = v(xap_down.cs2) - v(xap_down.cs_top)
meas tran up_reset_out find v(xup.out) at=reset_at
meas tran up_ap1_out find v(xup.out) at=ap1_end_at
meas tran up_fb_start_out find v(xup.out) at=fb_start
meas tran up_fb_cs1 find up_cs1 at=fb_end_at
meas tran down_fb_start_out find v(xdown.out) at=fb_start
meas tran down_fb_cs1 find down_cs1 at=fb_end_at
meas tran ap_down_fb_cs1 find ap_down_cs1 at=fb_end_at
meas tran ap_down_fb_cs2 find ap_down_cs2 at=fb_end_at
meas tran ap_down_ap2_start_out find v(xap_down.out) at=ap2_start
meas tran ap_down_ap2_out find v(xap_down.out) at=ap2_end_at

* AP(1) of up from the reset level, with Cs at vin - vcm. Cf sampled vin as well, so for
* Cs1 = Cs2 = Cf/2 the ideal change is Vcs + (vcm + Vcs - V_dac1) / 2 + (vcm + Vcs - V_dac2) / 2.
let up_vcs = up_vin - vcm
let up_ap1_ideal = up_vcs + (vcm + up_vcs - up_ap1_cs1) / 2 + (vcm + up_vcs - up_ap1_cs2) / 2
let up_ap1_error = abs(up_ap1_out - up_reset_out - up_ap1_ideal) / abs(up_ap1_ideal)

* AP(2) of ap_down from the Cs voltages at the end of FB(1). Cf holds the residue, so the ideal
* change is (vcm + Vcs1 - V_dac1) / 2 + (vcm + Vcs2 - V_dac2) / 2.
let ap_down_ap2_ideal = (vcm + ap_down_fb_cs1 - ap_down_ap2_cs1) / 2 + (vcm + ap_down_fb_cs2 - ap_down_ap2_cs2) / 2
let ap_down_ap2_error = abs(ap_down_ap2_out - ap_down_ap2_start_out - ap_down_ap2_ideal) / abs(ap_down_ap2_ideal)

* FB(1) error, the Cs voltage less the residue that Cf holds
let up_fb_error_mv = 1000 * (up_fb_cs1 - (up_fb_start_out - vcm))
let down_fb_error_mv = 1000 * (down_fb_cs1 - (down_fb_start_out - vcm))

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
