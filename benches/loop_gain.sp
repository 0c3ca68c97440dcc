* Residue amplifier loop gain

.param out_level=0.5
.param vrl=1.15 vcm=1.15 span=1.0

* Supplies and references
vdd vdda 0 {vdd}
vcm vcm 0 {vcm}
vrl vrl 0 {vrl}
vpd pd 0 0

* Amplification phase, feedback and top-plate switches closed
xbias vdda 0 pd vbp vbn vcasn vcasp bias_generator
xamp vdda 0 pd vcm sum out vbp vbn vcasn vcasp residue_amp
xcap sum cs_top vrl vrl cf 0 cap_network
xfeedback cf out_network vdda 0 vdda 0 tgate_2n6p
xtop cs_top sum vdda 0 vdda 0 tgate_2n6p

* Comparator inputs, an estimate
cload1 out 0 10f
cload2 out 0 10f

* Hold the network side of the probe at the level and the summing node at vcm, each through 1 TH,
* which no AC signal passes. With no DC loop around the amplifier its operating point solves
* without stepping a loop of 60 dB through gmin, and its input differs from a servoed one only by
* the offset, a fraction of a millivolt.
vlevel level 0 {vrl + out_level * span}
lhold level out_network 1T
lsum vcm sum 1T

* Loop-gain probe at the output
vprobe out_network out dc 0 ac 1
iprobe 0 out dc 0 ac 0

* Solve with KLU, several times faster than the default solver on the extracted netlists
.option klu

.control
set num_threads=1

* Inject a voltage, then a current, at the same break
ac dec 25 100 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 25 100 1g

* Middlebrook's double injection. With the voltage injected, Tv = -v(out) / v(out_network). With
* 1 A injected into out, i_network = -i(vprobe) flows from out into the network and i_amp = 1 - i_network
* into the amplifier, and Ti = i_amp / i_network takes both along the loop. T = (Tv Ti - 1) / (Tv + Ti + 2).
let tv = -ac1.v(out) / ac1.v(out_network)
let i_network = -i(vprobe)
let ti = (1 - i_network) / i_network
let t = (tv * ti - 1) / (tv + ti + 2)

* Read the gain at 100 Hz as |T| / beta, beta = |v(sum) / v(out_network)| with the voltage injected
let beta = mag(ac1.v(sum) / ac1.v(out_network))
let dc_gain_db = db(t[0]) - db(beta[0])

* Find where |T| falls through 1. Without a crossover the measures fail and neither figure is printed.
let t_mag = mag(t)
let t_phase_deg = cph(t) * 180 / pi
meas ac crossover_hz when t_mag=1 fall=1
meas ac crossover_phase_deg find t_phase_deg at=crossover_hz
let phase_margin_deg = 180 + crossover_phase_deg
print dc_gain_db phase_margin_deg
.endc
.end
