sram16x16 whole macro for the model bench: wake-up, then reads that toggle every bit, each after a write, at codes 00 and 11

.include ../spice/sram16x16.spice
.include model_stimulus.inc
.include pins.inc
vdd vdd 0 {vdd}

.save v(vdd) v(clk) v(en) v(xsram.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5)
+ v(xsram.wl6) v(xsram.wl7) v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13)
+ v(xsram.wl14) v(xsram.wl15)
* a tighter truncation-error tolerance converges the timed reads at the whole-macro benches' step limit
* (doc/notes/step-control.md)
.options trtol=1
.tran 25p 245n 0 500p

.control
run
linearize v(vdd) v(clk) v(en) v(xsram.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7) v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15)
wrdata model_waves.txt v(vdd) v(clk) v(en) v(xsram.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7) v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15)
.endc
.end
