priphase distortion against input peak and input frequency with the bias set for a 4 MHz 90 degree frequency
.include ../cells/priphase.spice
.param ibias=12u test_mode=0
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src mid dc 0 ac 1 sin(0 50m 1e6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bias search of benches/thd.sp, secant on log f90 against log ibias
let target = 4e6
let ib = 12e-6
let ib_old = 0
let f_old = 0
let step = 0
while step < 10
  alterparam ibias = $&ib
  reset
  ac dec 100 1e5 1e8
  let lag = 180/pi*cph(-v(out)/v(inp))
  meas ac f90 when lag=-90 cross=1
  set fnow = "$&f90"
  setplot const
  let err = abs($fnow/target - 1)
  if err < 0.002
    break
  end
  if step = 0
    let slope = 0.8
  else
    let slope = ln($fnow/f_old)/ln(ib/ib_old)
  end
  let ib_old = ib
  let f_old = $fnow
  let ib = ib*exp(ln(target/$fnow)/slope)
  let step = step + 1
end
if err > 0.01
  echo "bias search did not reach 4 MHz"
  quit 1
end
let bias_ua = ib*1e6
let f90_mhz = $fnow/1e6
print bias_ua
print f90_mhz

* peaks in mV at 1 MHz, five periods as in benches/thd.sp
foreach peak_mv 10 25 50 75 100 125 150
  let peak = $peak_mv*1e-3
  alter @vsrc[sin] = [ 0 $&peak 1e6 ]
  tran 1n 5u 0 1n
  wrdata amplitude_{$peak_mv}mv.txt v(inp) v(out)
  destroy all
end

* 50 mV at each frequency in kHz, at least 3 us of settling in whole periods, then two periods,
* with a thousand steps a period
foreach freq_khz 250 500 1000 2000 4000
  let freq = $freq_khz*1e3
  let periods = ceil(3e-6*freq - 1e-9) + 2
  let tstep = 1/(1000*freq)
  let tstop = periods/freq
  alter @vsrc[sin] = [ 0 50m $&freq ]
  tran $&tstep $&tstop 0 $&tstep
  wrdata frequency_{$freq_khz}khz.txt v(inp) v(out)
  destroy all
end
.endc
.end
