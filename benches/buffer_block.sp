buffer block testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 ibias=20u

.param vcm={vdd/2} rsrc=5k step=0 sine=0
.include ../cells/buffer.spice

* supplies and bias mirror stand-in
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
ibn ibn 0 {ibias/2}

* source, as the summing node looks in the section
vstep src1 0 dc {vcm} ac 1 pulse({vcm} {vcm+step} 3u 1n 1n 3u 10u)
vsine src src1 dc 0 sin(0 {sine} 1meg)
rsrc src inj {rsrc}
csrc src inj 5p
vin inj in 0

xbuf vdd 0 in out ibn buffer

* load
rload out vcm 20k
cload out 0 2p

.control
set num_threads=1

* dc level and supply
op
let vout_dc = v(out)
let idd = -i(vdd)
let ibuffer = idd - @ibn[dc]
print vout_dc idd ibuffer

* headroom at vcm -50 mV and +50 mV
* parallel copies share one operating point, so the first of each group is printed
foreach offset -0.05 0.05
  alter vstep dc = $&vcm + $offset
  op
  echo "input offset $offset V"
  let vds_pd = @m.xbuf.xpd.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat_pd = @m.xbuf.xpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let vds_p1 = @m.xbuf.xp1a.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat_p1 = @m.xbuf.xp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let vds_p3 = @m.xbuf.xp3.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat_p3 = @m.xbuf.xp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let vds_pz = @m.xbuf.xpza.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat_pz = @m.xbuf.xpza.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let vds_n4 = @m.xbuf.xn4.msky130_fd_pr__nfet_01v8[vds]
  let vdsat_n4 = @m.xbuf.xn4.msky130_fd_pr__nfet_01v8[vdsat]
  let vds_n5 = @m.xbuf.xn5a.msky130_fd_pr__nfet_01v8[vds]
  let vdsat_n5 = @m.xbuf.xn5a.msky130_fd_pr__nfet_01v8[vdsat]
  let vds_nz = @m.xbuf.xnza.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat_nz = @m.xbuf.xnza.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vds_m1 = @m.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat_m1 = @m.xbuf.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vds_m3 = @m.xbuf.xm3a.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat_m3 = @m.xbuf.xm3a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vds_m2 = @m.xbuf.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat_m2 = @m.xbuf.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin_pd = abs(vds_pd) - abs(vdsat_pd)
  let margin_p1 = abs(vds_p1) - abs(vdsat_p1)
  let margin_p3 = abs(vds_p3) - abs(vdsat_p3)
  let margin_pz = abs(vds_pz) - abs(vdsat_pz)
  let margin_n4 = abs(vds_n4) - abs(vdsat_n4)
  let margin_n5 = abs(vds_n5) - abs(vdsat_n5)
  let margin_nz = abs(vds_nz) - abs(vdsat_nz)
  let margin_m1 = abs(vds_m1) - abs(vdsat_m1)
  let margin_m3 = abs(vds_m3) - abs(vdsat_m3)
  let margin_m2 = abs(vds_m2) - abs(vdsat_m2)
  print vds_pd vdsat_pd vds_p1 vdsat_p1 vds_p3 vdsat_p3 vds_pz vdsat_pz vds_n4 vdsat_n4
  print vds_n5 vdsat_n5 vds_nz vdsat_nz vds_m1 vdsat_m1 vds_m3 vdsat_m3 vds_m2 vdsat_m2
  let margin_min = margin_pd
  if margin_p1 < margin_min
    let margin_min = margin_p1
  end
  if margin_p3 < margin_min
    let margin_min = margin_p3
  end
  if margin_pz < margin_min
    let margin_min = margin_pz
  end
  if margin_n4 < margin_min
    let margin_min = margin_n4
  end
  if margin_n5 < margin_min
    let margin_min = margin_n5
  end
  if margin_nz < margin_min
    let margin_min = margin_nz
  end
  if margin_m1 < margin_min
    let margin_min = margin_m1
  end
  if margin_m3 < margin_min
    let margin_min = margin_m3
  end
  if margin_m2 < margin_min
    let margin_min = margin_m2
  end
  print margin_pd margin_p1 margin_p3 margin_pz margin_n4 margin_n5 margin_nz margin_m1 margin_m3 margin_m2 margin_min
end
alter vstep dc = $&vcm

* gain and input capacitance, 5 kOhm and 40 kOhm source
foreach source 5k 40k
  alterparam rsrc = $source
  reset
  ac dec 50 1e4 1e9
  let gain = db(v(out)/v(in))
  meas ac gain_10k find gain at=1e4
  meas ac gain_20m find gain at=2e7
  meas ac gain_max max gain from=1e4 to=2e7
  meas ac gain_min min gain from=1e4 to=2e7
  meas ac gain_peak max gain from=1e4 to=1e9
  let cin_vector = imag(i(vin)/v(in))/(2*pi*frequency)
  meas ac cin find cin_vector at=1e6
  echo "source $source"
  print gain_10k gain_20m gain_max gain_min gain_peak cin
end

* 10 mV steps, 3 us of settling before each edge
foreach source 5k 40k
  alterparam rsrc = $source
  alterparam step = 0.01
  reset
  tran 0.1n 9u 0 0.1n
  meas tran base avg v(out) from=2.9u to=2.999u
  meas tran high avg v(out) from=5.9u to=5.999u
  meas tran top max v(out) from=3u to=6u
  meas tran low avg v(out) from=8.9u to=8.999u
  meas tran bottom min v(out) from=6u to=9u
  let overshoot_up = 100*(top - high)/(high - base)
  let overshoot_down = 100*(low - bottom)/(high - low)
  echo "source $source"
  print overshoot_up overshoot_down
end
alterparam step = 0

* thd of a 50 mV peak 1 MHz sine over ten whole periods
alterparam rsrc = 5k
alterparam sine = 0.05
reset
tran 1n 13u 3u 1n
linearize v(out)
let wave = v(out)[0,9999]
let t = time[0,9999]
let wave = wave - mean(wave)
let phase = 2*pi*1e6*t
let a1 = 2*mean(wave*sin(phase))
let b1 = 2*mean(wave*cos(phase))
let a2 = 2*mean(wave*sin(2*phase))
let b2 = 2*mean(wave*cos(2*phase))
let a3 = 2*mean(wave*sin(3*phase))
let b3 = 2*mean(wave*cos(3*phase))
let a4 = 2*mean(wave*sin(4*phase))
let b4 = 2*mean(wave*cos(4*phase))
let a5 = 2*mean(wave*sin(5*phase))
let b5 = 2*mean(wave*cos(5*phase))
let fundamental = sqrt(a1^2 + b1^2)
let thd = 100*sqrt(a2^2 + b2^2 + a3^2 + b3^2 + a4^2 + b4^2 + a5^2 + b5^2)/fundamental
print fundamental thd
.endc

.end
