priphase distortion split between conveyor, transconductor and buffer at the 4 MHz bias of benches/thd.sp
.param ibias=12u test_mode=0
.param ac_in=1 ac_inject=0
.param gm_g=100u gm_c=0 z_gt=-100u z_tau=0 z_go=0 z_co=0 z_shift=0

* section as in cells/priphase.spice, with the z line (conveyor z and bias sink) and both transconductor
* terminals on NO brought out, so that a case can probe them or hold them off the summing node
.subckt split_core vdd vss inp vcm no out ibias tsel tselb imon zline gmin gmout
xbias vdd vss ibias vnb vpc vps tail zline ibuf u q r fold g bias_mirror
xconveyor vdd vss inp vcm zline u q r fold vpc vps g conveyor
xgm vdd vss gmin vcm gmout tail vps transconductor
xbuffer vdd vss no out ibuf buffer
xtest vdd vss inp nc vcm tsel tselb imon vnb ibias test_block
xcap no nc vss section_cap
cw_no no vss 15f
cw_nc nc vss 10f
cw_inp inp vss 15f
cw_vcm vcm vss 20f
cw_out out vss 10f
.ends

* benches/fixture.spice around one core
.subckt split_fixture vdd src vcm_drive mid zline gmin gmout no inp vcm out
rvcm vcm_drive vcm 10
rsrc src inp 100
iib vdd ibias {ibias}
cpad ibias 0 1p
vtsel tsel_drive 0 {test_mode*vdd}
rtsel tsel_drive tsel 1k
vtselb tselb_drive vdd {-test_mode*vdd}
rtselb tselb_drive tselb 1k
rimon imon vcm 1meg
cload out vcm 2p
rload out vcm 20k
xcore vdd 0 inp vcm no out ibias tsel tselb imon zline gmin gmout split_core
.ends

vdd vdd 0 {vdd}
vvcm vcm_drive 0 {vdd/2}
vmid mid 0 {vdd/2}
vsrc src mid dc 0 ac {ac_in} sin(0 50m 1e6)

* whole section, zero-volt probes on the z line and both transconductor terminals
xwhole vdd src vcm_drive mid zl_w gi_w go_w no_w inp_w vcm_w out_w split_fixture
vz_w zl_w no_w 0
vgi_w gi_w no_w 0
vgo_w go_w no_w 0
iinject_w 0 no_w dc 0 ac {ac_inject}

* ideal transconductor, the pair held at vcm and a linear sink in its place
xgm vdd src vcm_drive mid no_g hold_g hold_g no_g inp_g vcm_g out_g split_fixture
ehold_g hold_g 0 vcm_g 0 1
gstand_g no_g 0 no_g vcm_g {gm_g}
* gm_c comes out negative, because the load mirror makes gm lag more than the pair's gates lead
cstand_g no_g 0 {gm_c}

* ideal conveyor, z and bias sink held at vcm and a linear source in their place
* 1/Rx lags by a degree or two at 1 MHz, so the stand-in carries one pole (1 ohm and z_tau) that
* matches that lag, without which the 90 degree frequency moves by about 5 percent
xconv vdd src vcm_drive mid hold_c no_c no_c no_c inp_c vcm_c out_c split_fixture
ehold_c hold_c 0 vcm_c 0 1
gsense_c 0 lag_c inp_c vcm_c 1
rlag_c lag_c 0 1
clag_c lag_c 0 {z_tau}
gstand_c 0 no_c lag_c 0 {z_gt}
gout_c no_c 0 no_c vcm_c {z_go}
cout_c no_c 0 {z_co}

* the same, with a rest current that moves NO to the offset of the whole section
xshift vdd src vcm_drive mid hold_o no_o no_o no_o inp_o vcm_o out_o split_fixture
ehold_o hold_o 0 vcm_o 0 1
gsense_o 0 lag_o inp_o vcm_o 1
rlag_o lag_o 0 1
clag_o lag_o 0 {z_tau}
gstand_o 0 no_o lag_o 0 {z_gt}
gout_o no_o 0 no_o vcm_o {z_go}
cout_o no_o 0 {z_co}
ishift_o 0 no_o dc {z_shift}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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
  let lag = 180/pi*cph(-v(out_w)/v(inp_w))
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

* small-signal values at 1 MHz, from the input and then from a current into NO
ac lin 1 1e6 1e6
let a1 = v(inp_w) - v(vcm_w)
let b1 = v(no_w) - v(vcm_w)
let z1 = i(vz_w)
let g1 = i(vgi_w) + i(vgo_w)
set first = $curplot
alterparam ac_in = 0
alterparam ac_inject = 1u
reset
ac lin 1 1e6 1e6
let a2 = v(inp_w) - v(vcm_w)
let b2 = v(no_w) - v(vcm_w)
let z2 = i(vz_w)
let g2 = i(vgi_w) + i(vgo_w)

* the z line carries yt (inp - vcm) + yo (no - vcm), the transconductor ygm (no - vcm)
let omega = 2*pi*1e6
let det = {$first}.a1*b2 - a2*{$first}.b1
let yt = ({$first}.z1*b2 - z2*{$first}.b1)/det
let yo = ({$first}.a1*z2 - a2*{$first}.z1)/det
let ygm = ({$first}.a1*g2 - a2*{$first}.g1)/det
let ygm_inp = ({$first}.g1*b2 - g2*{$first}.b1)/det
let rx_us = -1e6*real(yt)
let rx_deg = 180/pi*cph(-yt)
let zout_us = -1e6*real(yo)
let zout_ff = -1e15*imag(yo)/omega
let gm_us = -1e6*real(ygm)
let gm_ff = -1e15*imag(ygm)/omega
let gm_inp_us = 1e6*mag(ygm_inp)
print rx_us rx_deg zout_us zout_ff gm_us gm_ff gm_inp_us
let rx_tau = -tan(pi/180*rx_deg)/omega
let rx_s = real(yt)*(1 + (omega*rx_tau)^2)
let zout_s = -real(yo)
let zout_f = -imag(yo)/omega
let gm_s = -real(ygm)
let gm_f = -imag(ygm)/omega
alterparam ac_in = 1
alterparam ac_inject = 0
alterparam z_gt = $&rx_s
alterparam z_tau = $&rx_tau
alterparam z_go = $&zout_s
alterparam z_co = $&zout_f
alterparam gm_g = $&gm_s
alterparam gm_c = $&gm_f
set gm_value = "$&gm_s"
reset

* stand-ins against the whole section
ac dec 100 1e5 1e8
let lag_w = 180/pi*cph(-v(out_w)/v(inp_w))
let lag_g = 180/pi*cph(-v(out_g)/v(inp_g))
let lag_c = 180/pi*cph(-v(out_c)/v(inp_c))
meas ac f90_whole when lag_w=-90 cross=1
meas ac f90_ideal_gm when lag_g=-90 cross=1
meas ac f90_ideal_conveyor when lag_c=-90 cross=1

* rest offsets, after a first point that places the shifted case
op
let shift = $gm_value*(v(no_w) - v(vcm_w) - v(no_c) + v(vcm_c))
alterparam z_shift = $&shift
reset
op
let rest_whole_mv = 1e3*(v(no_w) - v(vcm_w))
let rest_ideal_gm_mv = 1e3*(v(no_g) - v(vcm_g))
let rest_ideal_conveyor_mv = 1e3*(v(no_c) - v(vcm_c))
let rest_ideal_conveyor_shifted_mv = 1e3*(v(no_o) - v(vcm_o))
print rest_whole_mv rest_ideal_gm_mv rest_ideal_conveyor_mv rest_ideal_conveyor_shifted_mv

* 1 MHz transient, five periods, the last two read
tran 1n 5u 0 1n
wrdata tran.txt v(inp_w) v(no_w) v(out_w) v(no_g) v(out_g) v(no_c) v(out_c) v(no_o) v(out_o)
.endc
.end
