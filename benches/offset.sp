sram16x16 sense amplifier offset, input staircase

vdd vdd 0 {vdd}
vvvdd vvdd 0 {vdd}

* BL at the precharge level, BLB stepped 1 mV a period from 60 mV above it to 60 mV below
* each input is a bitline's 15 fF behind 500 ohm, about what the precharge devices give
vbl bl_src 0 {vdd}
* the vblb staircase is typed out by benches/make_offset_staircase.py
vblb blb_src 0 pwl(0 {vdd + 0.060} 3.0n {vdd + 0.060} 3.2n {vdd + 0.059}
+ 6.0n {vdd + 0.059} 6.2n {vdd + 0.058} 9.0n {vdd + 0.058} 9.2n {vdd + 0.057}
+ 12.0n {vdd + 0.057} 12.2n {vdd + 0.056} 15.0n {vdd + 0.056} 15.2n {vdd + 0.055}
+ 18.0n {vdd + 0.055} 18.2n {vdd + 0.054} 21.0n {vdd + 0.054} 21.2n {vdd + 0.053}
+ 24.0n {vdd + 0.053} 24.2n {vdd + 0.052} 27.0n {vdd + 0.052} 27.2n {vdd + 0.051}
+ 30.0n {vdd + 0.051} 30.2n {vdd + 0.050} 33.0n {vdd + 0.050} 33.2n {vdd + 0.049}
+ 36.0n {vdd + 0.049} 36.2n {vdd + 0.048} 39.0n {vdd + 0.048} 39.2n {vdd + 0.047}
+ 42.0n {vdd + 0.047} 42.2n {vdd + 0.046} 45.0n {vdd + 0.046} 45.2n {vdd + 0.045}
+ 48.0n {vdd + 0.045} 48.2n {vdd + 0.044} 51.0n {vdd + 0.044} 51.2n {vdd + 0.043}
+ 54.0n {vdd + 0.043} 54.2n {vdd + 0.042} 57.0n {vdd + 0.042} 57.2n {vdd + 0.041}
+ 60.0n {vdd + 0.041} 60.2n {vdd + 0.040} 63.0n {vdd + 0.040} 63.2n {vdd + 0.039}
+ 66.0n {vdd + 0.039} 66.2n {vdd + 0.038} 69.0n {vdd + 0.038} 69.2n {vdd + 0.037}
+ 72.0n {vdd + 0.037} 72.2n {vdd + 0.036} 75.0n {vdd + 0.036} 75.2n {vdd + 0.035}
+ 78.0n {vdd + 0.035} 78.2n {vdd + 0.034} 81.0n {vdd + 0.034} 81.2n {vdd + 0.033}
+ 84.0n {vdd + 0.033} 84.2n {vdd + 0.032} 87.0n {vdd + 0.032} 87.2n {vdd + 0.031}
+ 90.0n {vdd + 0.031} 90.2n {vdd + 0.030} 93.0n {vdd + 0.030} 93.2n {vdd + 0.029}
+ 96.0n {vdd + 0.029} 96.2n {vdd + 0.028} 99.0n {vdd + 0.028} 99.2n {vdd + 0.027}
+ 102.0n {vdd + 0.027} 102.2n {vdd + 0.026} 105.0n {vdd + 0.026} 105.2n {vdd + 0.025}
+ 108.0n {vdd + 0.025} 108.2n {vdd + 0.024} 111.0n {vdd + 0.024} 111.2n {vdd + 0.023}
+ 114.0n {vdd + 0.023} 114.2n {vdd + 0.022} 117.0n {vdd + 0.022} 117.2n {vdd + 0.021}
+ 120.0n {vdd + 0.021} 120.2n {vdd + 0.020} 123.0n {vdd + 0.020} 123.2n {vdd + 0.019}
+ 126.0n {vdd + 0.019} 126.2n {vdd + 0.018} 129.0n {vdd + 0.018} 129.2n {vdd + 0.017}
+ 132.0n {vdd + 0.017} 132.2n {vdd + 0.016} 135.0n {vdd + 0.016} 135.2n {vdd + 0.015}
+ 138.0n {vdd + 0.015} 138.2n {vdd + 0.014} 141.0n {vdd + 0.014} 141.2n {vdd + 0.013}
+ 144.0n {vdd + 0.013} 144.2n {vdd + 0.012} 147.0n {vdd + 0.012} 147.2n {vdd + 0.011}
+ 150.0n {vdd + 0.011} 150.2n {vdd + 0.010} 153.0n {vdd + 0.010} 153.2n {vdd + 0.009}
+ 156.0n {vdd + 0.009} 156.2n {vdd + 0.008} 159.0n {vdd + 0.008} 159.2n {vdd + 0.007}
+ 162.0n {vdd + 0.007} 162.2n {vdd + 0.006} 165.0n {vdd + 0.006} 165.2n {vdd + 0.005}
+ 168.0n {vdd + 0.005} 168.2n {vdd + 0.004} 171.0n {vdd + 0.004} 171.2n {vdd + 0.003}
+ 174.0n {vdd + 0.003} 174.2n {vdd + 0.002} 177.0n {vdd + 0.002} 177.2n {vdd + 0.001}
+ 180.0n {vdd + 0.001} 180.2n {vdd + 0.000} 183.0n {vdd + 0.000} 183.2n {vdd + -0.001}
+ 186.0n {vdd + -0.001} 186.2n {vdd + -0.002} 189.0n {vdd + -0.002} 189.2n {vdd + -0.003}
+ 192.0n {vdd + -0.003} 192.2n {vdd + -0.004} 195.0n {vdd + -0.004} 195.2n {vdd + -0.005}
+ 198.0n {vdd + -0.005} 198.2n {vdd + -0.006} 201.0n {vdd + -0.006} 201.2n {vdd + -0.007}
+ 204.0n {vdd + -0.007} 204.2n {vdd + -0.008} 207.0n {vdd + -0.008} 207.2n {vdd + -0.009}
+ 210.0n {vdd + -0.009} 210.2n {vdd + -0.010} 213.0n {vdd + -0.010} 213.2n {vdd + -0.011}
+ 216.0n {vdd + -0.011} 216.2n {vdd + -0.012} 219.0n {vdd + -0.012} 219.2n {vdd + -0.013}
+ 222.0n {vdd + -0.013} 222.2n {vdd + -0.014} 225.0n {vdd + -0.014} 225.2n {vdd + -0.015}
+ 228.0n {vdd + -0.015} 228.2n {vdd + -0.016} 231.0n {vdd + -0.016} 231.2n {vdd + -0.017}
+ 234.0n {vdd + -0.017} 234.2n {vdd + -0.018} 237.0n {vdd + -0.018} 237.2n {vdd + -0.019}
+ 240.0n {vdd + -0.019} 240.2n {vdd + -0.020} 243.0n {vdd + -0.020} 243.2n {vdd + -0.021}
+ 246.0n {vdd + -0.021} 246.2n {vdd + -0.022} 249.0n {vdd + -0.022} 249.2n {vdd + -0.023}
+ 252.0n {vdd + -0.023} 252.2n {vdd + -0.024} 255.0n {vdd + -0.024} 255.2n {vdd + -0.025}
+ 258.0n {vdd + -0.025} 258.2n {vdd + -0.026} 261.0n {vdd + -0.026} 261.2n {vdd + -0.027}
+ 264.0n {vdd + -0.027} 264.2n {vdd + -0.028} 267.0n {vdd + -0.028} 267.2n {vdd + -0.029}
+ 270.0n {vdd + -0.029} 270.2n {vdd + -0.030} 273.0n {vdd + -0.030} 273.2n {vdd + -0.031}
+ 276.0n {vdd + -0.031} 276.2n {vdd + -0.032} 279.0n {vdd + -0.032} 279.2n {vdd + -0.033}
+ 282.0n {vdd + -0.033} 282.2n {vdd + -0.034} 285.0n {vdd + -0.034} 285.2n {vdd + -0.035}
+ 288.0n {vdd + -0.035} 288.2n {vdd + -0.036} 291.0n {vdd + -0.036} 291.2n {vdd + -0.037}
+ 294.0n {vdd + -0.037} 294.2n {vdd + -0.038} 297.0n {vdd + -0.038} 297.2n {vdd + -0.039}
+ 300.0n {vdd + -0.039} 300.2n {vdd + -0.040} 303.0n {vdd + -0.040} 303.2n {vdd + -0.041}
+ 306.0n {vdd + -0.041} 306.2n {vdd + -0.042} 309.0n {vdd + -0.042} 309.2n {vdd + -0.043}
+ 312.0n {vdd + -0.043} 312.2n {vdd + -0.044} 315.0n {vdd + -0.044} 315.2n {vdd + -0.045}
+ 318.0n {vdd + -0.045} 318.2n {vdd + -0.046} 321.0n {vdd + -0.046} 321.2n {vdd + -0.047}
+ 324.0n {vdd + -0.047} 324.2n {vdd + -0.048} 327.0n {vdd + -0.048} 327.2n {vdd + -0.049}
+ 330.0n {vdd + -0.049} 330.2n {vdd + -0.050} 333.0n {vdd + -0.050} 333.2n {vdd + -0.051}
+ 336.0n {vdd + -0.051} 336.2n {vdd + -0.052} 339.0n {vdd + -0.052} 339.2n {vdd + -0.053}
+ 342.0n {vdd + -0.053} 342.2n {vdd + -0.054} 345.0n {vdd + -0.054} 345.2n {vdd + -0.055}
+ 348.0n {vdd + -0.055} 348.2n {vdd + -0.056} 351.0n {vdd + -0.056} 351.2n {vdd + -0.057}
+ 354.0n {vdd + -0.057} 354.2n {vdd + -0.058} 357.0n {vdd + -0.058} 357.2n {vdd + -0.059}
+ 360.0n {vdd + -0.059} 360.2n {vdd + -0.060})
rbl bl_src bl 500
rblb blb_src blb 500
cbl bl 0 15f
cblb blb 0 15f

* sae pulse late in each step, once the latch has recovered from the last decision
vsae sae_in 0 pulse(0 {vdd} 1.8n 0.2n 0.2n 0.6n 3.0n)
xbuf_sae sae_in 0 0 vvdd vvdd sae sky130_fd_sc_hd__buf_2

xsense bl blb sae so sob vvdd 0 sense_amp
cso so 0 5f
csob sob 0 5f

.tran 10p 363n
.save v(vdd) v(so) v(sob)

.control
run
let half = v(vdd)[0] * 0.5
let k = 0
let ones = 0
let zeros_after = 0
while k < 121
  let t = k * 3.0e-9 + 2.5e-9
  meas tran decision find v(so) at=$&t
  if decision > half
    let ones = ones + 1
  else
    if ones > 0
      let zeros_after = zeros_after + 1
    end
  end
  let k = k + 1
end
* the staircase runs from a clear 0 to a clear 1 and must change once
if ones > 0 & ones < 121 & zeros_after = 0
  let offset_mv = -60 + 121 - ones - 0.5
  print offset_mv
else
  echo no single decision change within the staircase
end
.endc
.end
