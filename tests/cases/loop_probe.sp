* Ideal loop for the loop-gain probe

.param a0=1000 pole=100k rout=10k cl=20f cf=283.6f cs=283.6f
.param pi=3.141592653589793

* References
vcm vcm 0 1.15
vlevel level 0 1.65

* Amplifier of one pole with an output resistance
eamp gain 0 vcm sum {a0}
rpole gain pole_node 1k
cpole pole_node 0 {1 / (2 * pi * 1k * pole)}
ebuffer buffered 0 pole_node 0 1
rout buffered out {rout}
cload out 0 {cl}

* Capacitive feedback from the network side of the break
cfeedback out_network sum {cf}
csample sum vcm {cs}

* Output level servo, as in the loop-gain bench
eservo servo vcm out_network level 1
lservo servo sum 1T
.end
