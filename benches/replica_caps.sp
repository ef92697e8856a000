sram16x16 replica bitline capacitance: one chain stage against the reference, for the sigma ratio's bitline term

.include ../spice/replica_chain.spice
.include ../spice/replica_single.spice

vdd vdd 0 {vdd}
vvvdd vvdd 0 {vdd}

* precharge off and every replica wordline low, so each line sees only its capacitance and leakage
xchain 0 vdd 0 0 sae vdd vvdd 0 replica_chain
xsingle 0 vdd sae_single vdd vvdd 0 replica_single

* a small-signal source on stage 2's bitline and on the reference bitline, at a bias set by level
.param level=1
vstage xchain.rbl2 0 dc {level * vdd} ac 1
vreference xsingle.rbl 0 dc {level * vdd} ac 1

.control
let cs = vector(2)
let cref = vector(2)
alterparam level = 1
reset
ac lin 1 1meg 1meg
let cs[0] = -imag(i(vstage)) / (2 * pi * 1e6)
let cref[0] = -imag(i(vreference)) / (2 * pi * 1e6)
alterparam level = 0.5
reset
ac lin 1 1meg 1meg
let cs[1] = -imag(ac2.i(vstage)) / (2 * pi * 1e6)
let cref[1] = -imag(ac2.i(vreference)) / (2 * pi * 1e6)

* mean of the two bias points; Cr = 2 (Cref - Cs) and Co = 2 Cs - Cref
let stage_ff = mean(cs) * 1e15
let reference_ff = mean(cref) * 1e15
let cr_ff = 2 * (reference_ff - stage_ff)
let co_ff = 2 * stage_ff - reference_ff
let bitline_term = (cr_ff / 2 + co_ff) / (sqrt(2) * (cr_ff + co_ff))
print stage_ff reference_ff cr_ff co_ff bitline_term
.endc
.end
