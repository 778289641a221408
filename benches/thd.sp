priphase distortion for a 50 mV 1 MHz input with the bias set for a 4 MHz 90 degree frequency
.include ../cells/priphase.spice
.param ibias=12u test_mode=0
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src mid dc 0 ac 1 sin(0 50m 1e6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bias search, secant on log f90 against log ibias, f90 read on -out/inp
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
print bias_ua

* rest offset of NO and device currents at rest, for the ratio of the x port's halves
set width=1000
op
let no_offset_mv = 1e3*(v(xdut.no) - v(vcm))
print no_offset_mv
show m : vds vdsat id > show_rest.txt

* 1 MHz transient, five periods, the last two read
tran 1n 5u 0 1n
wrdata tran.txt v(inp) v(out)
.endc
.end
