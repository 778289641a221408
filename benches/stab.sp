priphase step response of the buffer alone and of the section in test mode
.include ../cells/priphase.spice
.param ibias=2u test_mode=1
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src mid dc 0 pulse(-5m 5m 0.5u 1n 1n 1u 2u)

* buffer alone with its load, biased by its own mirror
iib_buffer vdd ibias_buffer {ibias}
cpad_buffer ibias_buffer 0 1p
xbias_buffer vdd 0 ibias_buffer vnb_buffer vpc_buffer vps_buffer vdd vdd ibuf_buffer 0 0 vdd 0 0 bias_mirror
vbstep bsrc mid dc 0 pulse(-5m 5m 0.5u 1n 1n 1u 2u)
rbsrc bsrc bin 100
xbuffer_alone vdd 0 bin bout ibuf_buffer buffer
cbload bout mid 2p
rbload bout mid 20k

.control
set num_threads=1
let worst = 0
foreach bias 2e-6 20e-6 50e-6
  alterparam ibias = $bias
  reset
  tran 0.5n 2.5u 0 0.5n
  foreach sig out bout
    foreach edge 1 2
      if $edge = 1
        set tb = 0.3u
        set te = 0.5u
        set ta = 1.3u
        set tz = 1.5u
      else
        set tb = 1.3u
        set te = 1.5u
        set ta = 2.3u
        set tz = 2.5u
      end
      meas tran v_before avg v($sig) from=$tb to=$te
      meas tran v_after avg v($sig) from=$ta to=$tz
      meas tran v_high max v($sig) from=$te to=$tz
      meas tran v_low min v($sig) from=$te to=$tz
      set vb = "$&v_before"
      set va = "$&v_after"
      set vh = "$&v_high"
      set vl = "$&v_low"
      setplot const
      let delta = $va - $vb
      if delta > 0
        let overshoot = 100*($vh - $va)/delta
      else
        let overshoot = 100*($vl - $va)/delta
      end
      echo "$sig $edge at $bias: overshoot $&overshoot %"
      if overshoot > worst
        let worst = overshoot
      end
      setplot tran
    end
  end
end
setplot const
let overshoot_pct = worst
print overshoot_pct
.endc
.end
