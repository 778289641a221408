priphase dc gain and rest offset against a threshold shift of each device
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 ibias=20u test_mode=0

.options reltol=1e-4

* a copy of cells/ with a source in series with every gate, written by python3 -m model.mismatch
.include ../build/mismatch/shifted.spice
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src mid dc 0 ac 1

* drives nothing, so its runs are the unshifted section
vunshifted unshifted 0 dc 0
runshifted unshifted 0 1k

.control
set num_threads=1
set numdgt=12
.include ../build/mismatch/shifts.spice

* gate capacitance at the operating point
op
foreach device $devices
  let cgg = @{$device}[cgg]
  echo "cgg $device $&cgg"
end

* each source at both signs, where the source's value is the kit's delvto
foreach source vunshifted $shifts
  foreach step -1m 1m
    alter $source dc = $step
    echo "shift $source $step"
    alter vtsel dc = 1.8
    alter vtselb dc = -1.8
    dc vsrc -5m 5m 10m
    let gain = abs((v(out)[1] - v(out)[0])/10m)
    print gain
    alter vtsel dc = 0
    alter vtselb dc = 0
    op
    let offset = v(xdut.no) - v(vcm)
    print offset
    ac lin 1 1e4 1e4
    let gain_ac = mag(v(out))
    print gain_ac
    destroy all
  end
  alter $source dc = 0
end
.endc
.end
