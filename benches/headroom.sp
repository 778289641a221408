priphase least saturation margin of the signal path over +-50 mV at the input
.include ../cells/priphase.spice
.param ibias=20u test_mode=0
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src mid dc 0

* devices of the conveyor, transconductor, buffer and the bias copies that feed them
.control
set num_threads=1
let least = 1
set worst = none
foreach offset -50m 0 50m
  alter vsrc dc = $offset
  op
  foreach dev xdut.xconveyor.xmf xdut.xconveyor.xls xdut.xconveyor.xma xdut.xconveyor.xmb xdut.xconveyor.xmu xdut.xconveyor.xmn xdut.xgm.xm1a xdut.xgm.xm2a xdut.xbuffer.xm1a xdut.xbuffer.xm2a xdut.xbuffer.xm3a
    set vds = "@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]"
    set vdsat = "@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
    let margin = $vds - $vdsat
    if margin < least
      let least = margin
      set worst = "$dev at $offset"
    end
  end
  foreach dev xdut.xconveyor.xmsh xdut.xconveyor.xdd xdut.xconveyor.xmd xdut.xbias.xns1 xdut.xbias.xnt1 xdut.xbias.xnr xdut.xbuffer.xn5a
    set vds = "@m.{$dev}.msky130_fd_pr__nfet_01v8[vds]"
    set vdsat = "@m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]"
    let margin = $vds - $vdsat
    if margin < least
      let least = margin
      set worst = "$dev at $offset"
    end
  end
  foreach dev xdut.xconveyor.xpc xdut.xbias.xpf1 xdut.xbias.xpu xdut.xbias.xpq xdut.xbuffer.xp1a xdut.xbuffer.xpza
    set vds = "@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]"
    set vdsat = "@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
    let margin = abs($vds) - abs($vdsat)
    if margin < least
      let least = margin
      set worst = "$dev at $offset"
    end
  end
  foreach dev xdut.xconveyor.xpn xdut.xconveyor.xpnc xdut.xconveyor.xpn2 xdut.xconveyor.xpn3 xdut.xconveyor.xpn3c xdut.xgm.xp1a xdut.xgm.xp1c xdut.xgm.xp2a xdut.xgm.xp2c
    set vds = "@m.{$dev}.msky130_fd_pr__pfet_01v8[vds]"
    set vdsat = "@m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]"
    let margin = abs($vds) - abs($vdsat)
    if margin < least
      let least = margin
      set worst = "$dev at $offset"
    end
  end
end
let headroom_mv = least*1e3
echo "least margin on $worst"
print headroom_mv
.endc
.end
