.subckt priphase vdd vss inp vcm out ibias tsel tselb imon

xbias vdd vss ibias vnb vpc vps tail no ibuf u q r fold g bias_mirror
xconveyor vdd vss inp vcm no u q r fold vpc vps g conveyor
xgm vdd vss no vcm no tail vps transconductor
xbuffer vdd vss no out ibuf buffer
xtest vdd vss inp nc vcm tsel tselb imon vnb ibias test_block
xcap no nc vss section_cap

* wire loads, estimated
cw_no no vss 15f
cw_nc nc vss 10f
cw_inp inp vss 15f
cw_vcm vcm vss 20f
cw_out out vss 10f
.ends
