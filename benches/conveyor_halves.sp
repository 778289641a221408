priphase conveyor halves into z at the 4 MHz bias of benches/thd.sp, z and the summing-node sink held at VCM
.include ../cells/priphase.spice
.include ../build/halves/conveyor_probe.spice
.param ibias=12u test_mode=0
.param inj_u=0 inj_n=0 amp=0 fsig=1e6
.include fixture.spice

* whole section for the bias search
vdd vdd 0 {vdd}
vsrc src mid dc 0 ac 1

* conveyor and bias mirror alone, the probe copy carries a source across each half and a meter in its drain
vvcm_p vcm_drive_p 0 {vdd/2}
rvcm_p vcm_drive_p vcm_p 10
vsrc_p src_p vcm_drive_p dc 0 sin(0 {amp} {fsig})
rsrc_p src_p inp_p 100
iib_p vdd ibias_p {ibias}
cpad_p ibias_p 0 1p
xbias_p vdd 0 ibias_p vnb_p vpc_p vps_p tail_p sink_p ibuf_p u_p q_p r_p fold_p g_p bias_mirror
xprobe vdd 0 inp_p vcm_p z_p u_p q_p r_p fold_p vpc_p vps_p g_p conveyor_probe
xgm_p vdd 0 vcm_p vcm_p vcm_p tail_p vps_p transconductor
xtest_p vdd 0 inp_p nc_p vcm_p 0 vdd imon_p vnb_p ibias_p test_block
rimon_p imon_p vcm_p 1meg
cw_inp_p inp_p 0 15f
cw_vcm_p vcm_p 0 20f
ez_p zhold_p 0 vcm_p 0 1
vz_p z_p zhold_p 0
esink_p sinkhold_p 0 vcm_p 0 1
vsink_p sink_p sinkhold_p 0

.control
set num_threads=1

* bias search of benches/thd.sp on the whole section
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

* halves at rest
op
let iu_rest_ua = 1e6*i(v.xprobe.vmeas_u)
let in_rest_ua = 1e6*i(v.xprobe.vmeas_n)
let vds_u_mv = 1e3*(v(fold_p) - v(vcm_p))
let vds_n_mv = 1e3*(v(xprobe.mn) - v(xprobe.s))
print iu_rest_ua in_rest_ua vds_u_mv vds_n_mv

* gain of each half into z, current injected across the half alone
* a rise in the sourcing half's current takes current from z, so its gain is read on -i(vz_p)
alterparam inj_u = 1
reset
ac dec 50 1e4 1e8
let gain = -i(vz_p)
let gain_mag = mag(gain)
let gain_deg = 180/pi*cph(gain)
meas ac u_gain_10k find gain_mag at=1e4
meas ac u_gain_2meg find gain_mag at=2e6
meas ac u_lag_1meg find gain_deg at=1e6
meas ac u_lag_2meg find gain_deg at=2e6
meas ac u_lag_4meg find gain_deg at=4e6
let u_pole_mhz = -2/tan(pi/180*u_lag_2meg)
print u_pole_mhz

alterparam inj_u = 0
alterparam inj_n = 1
reset
ac dec 50 1e4 1e8
let gain = i(vz_p)
let gain_mag = mag(gain)
let gain_deg = 180/pi*cph(gain)
meas ac n_gain_10k find gain_mag at=1e4
meas ac n_gain_2meg find gain_mag at=2e6
meas ac n_lag_1meg find gain_deg at=1e6
meas ac n_lag_2meg find gain_deg at=2e6
meas ac n_lag_4meg find gain_deg at=4e6
let n_pole_mhz = -2/tan(pi/180*n_lag_2meg)
print n_pole_mhz
alterparam inj_n = 0

* 50 mV peak at 1 MHz on the input, harmonics of the z current and of the fold over the last two periods
alterparam amp = 0.05
reset
tran 1n 5u 0 1n
linearize i(vz_p) v(fold_p)
let t = time[3000,4999]
let phase = 2*pi*1e6*t
let wave = i(vz_p)[3000,4999]
let wave = wave - mean(wave)
let z_h1_ua = 2e6*sqrt(mean(wave*sin(phase))^2 + mean(wave*cos(phase))^2)
let z_h2_pct = 2e8*sqrt(mean(wave*sin(2*phase))^2 + mean(wave*cos(2*phase))^2)/z_h1_ua
let z_h3_pct = 2e8*sqrt(mean(wave*sin(3*phase))^2 + mean(wave*cos(3*phase))^2)/z_h1_ua
let wave = v(fold_p)[3000,4999]
let wave = wave - mean(wave)
let fold_h1_mv = 2e3*sqrt(mean(wave*sin(phase))^2 + mean(wave*cos(phase))^2)
let fold_h2_mv = 2e3*sqrt(mean(wave*sin(2*phase))^2 + mean(wave*cos(2*phase))^2)
let fold_h3_mv = 2e3*sqrt(mean(wave*sin(3*phase))^2 + mean(wave*cos(3*phase))^2)
print z_h1_ua z_h2_pct z_h3_pct fold_h1_mv fold_h2_mv fold_h3_mv

* the same at 10 kHz, where no capacitance takes part
alterparam fsig = 1e4
reset
tran 100n 500u 0 100n
linearize i(vz_p)
let t = time[3000,4999]
let phase = 2*pi*1e4*t
let wave = i(vz_p)[3000,4999]
let wave = wave - mean(wave)
let slow_h1_ua = 2e6*sqrt(mean(wave*sin(phase))^2 + mean(wave*cos(phase))^2)
let slow_h2_pct = 2e8*sqrt(mean(wave*sin(2*phase))^2 + mean(wave*cos(2*phase))^2)/slow_h1_ua
let slow_h3_pct = 2e8*sqrt(mean(wave*sin(3*phase))^2 + mean(wave*cos(3*phase))^2)/slow_h1_ua
print slow_h2_pct slow_h3_pct
.endc
.end
