sram16x16 sense amplifier offset, input staircase

vdd vdd 0 {vdd}
vvvdd vvdd 0 {vdd}

* BL at the precharge level, BLB stepped 1 mV a period from 60 mV above it to 60 mV below
* each input is a bitline's 15 fF behind 500 ohm, about what the precharge devices give
vbl bl_src 0 {vdd}
* the vblb staircase is typed out by benches/make_offset_staircase.py
vblb blb_src 0 pwl(0 {vdd + 0.060} 4.0n {vdd + 0.060} 4.2n {vdd + 0.059}
+ 8.0n {vdd + 0.059} 8.2n {vdd + 0.058} 12.0n {vdd + 0.058} 12.2n {vdd + 0.057}
+ 16.0n {vdd + 0.057} 16.2n {vdd + 0.056} 20.0n {vdd + 0.056} 20.2n {vdd + 0.055}
+ 24.0n {vdd + 0.055} 24.2n {vdd + 0.054} 28.0n {vdd + 0.054} 28.2n {vdd + 0.053}
+ 32.0n {vdd + 0.053} 32.2n {vdd + 0.052} 36.0n {vdd + 0.052} 36.2n {vdd + 0.051}
+ 40.0n {vdd + 0.051} 40.2n {vdd + 0.050} 44.0n {vdd + 0.050} 44.2n {vdd + 0.049}
+ 48.0n {vdd + 0.049} 48.2n {vdd + 0.048} 52.0n {vdd + 0.048} 52.2n {vdd + 0.047}
+ 56.0n {vdd + 0.047} 56.2n {vdd + 0.046} 60.0n {vdd + 0.046} 60.2n {vdd + 0.045}
+ 64.0n {vdd + 0.045} 64.2n {vdd + 0.044} 68.0n {vdd + 0.044} 68.2n {vdd + 0.043}
+ 72.0n {vdd + 0.043} 72.2n {vdd + 0.042} 76.0n {vdd + 0.042} 76.2n {vdd + 0.041}
+ 80.0n {vdd + 0.041} 80.2n {vdd + 0.040} 84.0n {vdd + 0.040} 84.2n {vdd + 0.039}
+ 88.0n {vdd + 0.039} 88.2n {vdd + 0.038} 92.0n {vdd + 0.038} 92.2n {vdd + 0.037}
+ 96.0n {vdd + 0.037} 96.2n {vdd + 0.036} 100.0n {vdd + 0.036} 100.2n {vdd + 0.035}
+ 104.0n {vdd + 0.035} 104.2n {vdd + 0.034} 108.0n {vdd + 0.034} 108.2n {vdd + 0.033}
+ 112.0n {vdd + 0.033} 112.2n {vdd + 0.032} 116.0n {vdd + 0.032} 116.2n {vdd + 0.031}
+ 120.0n {vdd + 0.031} 120.2n {vdd + 0.030} 124.0n {vdd + 0.030} 124.2n {vdd + 0.029}
+ 128.0n {vdd + 0.029} 128.2n {vdd + 0.028} 132.0n {vdd + 0.028} 132.2n {vdd + 0.027}
+ 136.0n {vdd + 0.027} 136.2n {vdd + 0.026} 140.0n {vdd + 0.026} 140.2n {vdd + 0.025}
+ 144.0n {vdd + 0.025} 144.2n {vdd + 0.024} 148.0n {vdd + 0.024} 148.2n {vdd + 0.023}
+ 152.0n {vdd + 0.023} 152.2n {vdd + 0.022} 156.0n {vdd + 0.022} 156.2n {vdd + 0.021}
+ 160.0n {vdd + 0.021} 160.2n {vdd + 0.020} 164.0n {vdd + 0.020} 164.2n {vdd + 0.019}
+ 168.0n {vdd + 0.019} 168.2n {vdd + 0.018} 172.0n {vdd + 0.018} 172.2n {vdd + 0.017}
+ 176.0n {vdd + 0.017} 176.2n {vdd + 0.016} 180.0n {vdd + 0.016} 180.2n {vdd + 0.015}
+ 184.0n {vdd + 0.015} 184.2n {vdd + 0.014} 188.0n {vdd + 0.014} 188.2n {vdd + 0.013}
+ 192.0n {vdd + 0.013} 192.2n {vdd + 0.012} 196.0n {vdd + 0.012} 196.2n {vdd + 0.011}
+ 200.0n {vdd + 0.011} 200.2n {vdd + 0.010} 204.0n {vdd + 0.010} 204.2n {vdd + 0.009}
+ 208.0n {vdd + 0.009} 208.2n {vdd + 0.008} 212.0n {vdd + 0.008} 212.2n {vdd + 0.007}
+ 216.0n {vdd + 0.007} 216.2n {vdd + 0.006} 220.0n {vdd + 0.006} 220.2n {vdd + 0.005}
+ 224.0n {vdd + 0.005} 224.2n {vdd + 0.004} 228.0n {vdd + 0.004} 228.2n {vdd + 0.003}
+ 232.0n {vdd + 0.003} 232.2n {vdd + 0.002} 236.0n {vdd + 0.002} 236.2n {vdd + 0.001}
+ 240.0n {vdd + 0.001} 240.2n {vdd + 0.000} 244.0n {vdd + 0.000} 244.2n {vdd + -0.001}
+ 248.0n {vdd + -0.001} 248.2n {vdd + -0.002} 252.0n {vdd + -0.002} 252.2n {vdd + -0.003}
+ 256.0n {vdd + -0.003} 256.2n {vdd + -0.004} 260.0n {vdd + -0.004} 260.2n {vdd + -0.005}
+ 264.0n {vdd + -0.005} 264.2n {vdd + -0.006} 268.0n {vdd + -0.006} 268.2n {vdd + -0.007}
+ 272.0n {vdd + -0.007} 272.2n {vdd + -0.008} 276.0n {vdd + -0.008} 276.2n {vdd + -0.009}
+ 280.0n {vdd + -0.009} 280.2n {vdd + -0.010} 284.0n {vdd + -0.010} 284.2n {vdd + -0.011}
+ 288.0n {vdd + -0.011} 288.2n {vdd + -0.012} 292.0n {vdd + -0.012} 292.2n {vdd + -0.013}
+ 296.0n {vdd + -0.013} 296.2n {vdd + -0.014} 300.0n {vdd + -0.014} 300.2n {vdd + -0.015}
+ 304.0n {vdd + -0.015} 304.2n {vdd + -0.016} 308.0n {vdd + -0.016} 308.2n {vdd + -0.017}
+ 312.0n {vdd + -0.017} 312.2n {vdd + -0.018} 316.0n {vdd + -0.018} 316.2n {vdd + -0.019}
+ 320.0n {vdd + -0.019} 320.2n {vdd + -0.020} 324.0n {vdd + -0.020} 324.2n {vdd + -0.021}
+ 328.0n {vdd + -0.021} 328.2n {vdd + -0.022} 332.0n {vdd + -0.022} 332.2n {vdd + -0.023}
+ 336.0n {vdd + -0.023} 336.2n {vdd + -0.024} 340.0n {vdd + -0.024} 340.2n {vdd + -0.025}
+ 344.0n {vdd + -0.025} 344.2n {vdd + -0.026} 348.0n {vdd + -0.026} 348.2n {vdd + -0.027}
+ 352.0n {vdd + -0.027} 352.2n {vdd + -0.028} 356.0n {vdd + -0.028} 356.2n {vdd + -0.029}
+ 360.0n {vdd + -0.029} 360.2n {vdd + -0.030} 364.0n {vdd + -0.030} 364.2n {vdd + -0.031}
+ 368.0n {vdd + -0.031} 368.2n {vdd + -0.032} 372.0n {vdd + -0.032} 372.2n {vdd + -0.033}
+ 376.0n {vdd + -0.033} 376.2n {vdd + -0.034} 380.0n {vdd + -0.034} 380.2n {vdd + -0.035}
+ 384.0n {vdd + -0.035} 384.2n {vdd + -0.036} 388.0n {vdd + -0.036} 388.2n {vdd + -0.037}
+ 392.0n {vdd + -0.037} 392.2n {vdd + -0.038} 396.0n {vdd + -0.038} 396.2n {vdd + -0.039}
+ 400.0n {vdd + -0.039} 400.2n {vdd + -0.040} 404.0n {vdd + -0.040} 404.2n {vdd + -0.041}
+ 408.0n {vdd + -0.041} 408.2n {vdd + -0.042} 412.0n {vdd + -0.042} 412.2n {vdd + -0.043}
+ 416.0n {vdd + -0.043} 416.2n {vdd + -0.044} 420.0n {vdd + -0.044} 420.2n {vdd + -0.045}
+ 424.0n {vdd + -0.045} 424.2n {vdd + -0.046} 428.0n {vdd + -0.046} 428.2n {vdd + -0.047}
+ 432.0n {vdd + -0.047} 432.2n {vdd + -0.048} 436.0n {vdd + -0.048} 436.2n {vdd + -0.049}
+ 440.0n {vdd + -0.049} 440.2n {vdd + -0.050} 444.0n {vdd + -0.050} 444.2n {vdd + -0.051}
+ 448.0n {vdd + -0.051} 448.2n {vdd + -0.052} 452.0n {vdd + -0.052} 452.2n {vdd + -0.053}
+ 456.0n {vdd + -0.053} 456.2n {vdd + -0.054} 460.0n {vdd + -0.054} 460.2n {vdd + -0.055}
+ 464.0n {vdd + -0.055} 464.2n {vdd + -0.056} 468.0n {vdd + -0.056} 468.2n {vdd + -0.057}
+ 472.0n {vdd + -0.057} 472.2n {vdd + -0.058} 476.0n {vdd + -0.058} 476.2n {vdd + -0.059}
+ 480.0n {vdd + -0.059} 480.2n {vdd + -0.060})
rbl bl_src bl 500
rblb blb_src blb 500
cbl bl 0 15f
cblb blb 0 15f

* sae pulse late in each step, once the latch has recovered from the last decision; it stays high 1.4 ns
* and the decision is read 1.3 ns after it rises, since a slow cold latch near its threshold needs over 0.5 ns
vsae sae_in 0 pulse(0 {vdd} 1.8n 0.2n 0.2n 1.4n 4.0n)
xbuf_sae sae_in 0 0 vvdd vvdd sae sky130_fd_sc_hd__buf_2

xsense bl blb sae so sob vvdd 0 sense_amp
cso so 0 5f
csob sob 0 5f

.tran 10p 484n
.save v(vdd) v(so) v(sob)

.control
run
let half = v(vdd)[0] * 0.5
let k = 0
let ones = 0
let first_one = -1
let last_zero = -1
while k < 121
  let t = k * 4.0e-9 + 3.3e-9
  meas tran decision find v(so) at=$&t
  if decision > half
    let ones = ones + 1
    if first_one < 0
      let first_one = k
    end
  else
    let last_zero = k
  end
  let k = k + 1
end

* the staircase runs from a clear 0 to a clear 1; a latch near its threshold may flip back within 3 mV of its
* first 1, and the count of ones then takes the mean of that band, but a later 0 voids the run
if ones > 0 & ones < 121 & last_zero - first_one <= 3
  let offset_mv = -60 + 121 - ones - 0.5
  print offset_mv
else
  echo no decision change within 3 mV in the staircase
end
.endc
.end
