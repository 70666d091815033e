pump_band: pump up and down current at every band code against vctrl, vbn from the replica with the line load
.include header.spice
.include $ROOT/circuits/delay_cell.spice
.include $ROOT/circuits/replica_bias.spice
.include $ROOT/circuits/charge_pump.spice
.include $ROOT/circuits/ugb.spice

vdd vdd 0 {vdd}

* vctrl and vs are one source, as in lock; each pump leg drives vs through its own ammeter
vsw vctrl 0 0.6
xbias vdd 0 vdd vctrl vbp vbn replica_bias

* twelve line stages at rest as the load on vbn and vbp
xs0 vdd 0 vdd 0 s0p s0n vbp vbn delay_cell
xs1 vdd 0 s0p s0n s1p s1n vbp vbn delay_cell
xs2 vdd 0 s1p s1n s2p s2n vbp vbn delay_cell
xs3 vdd 0 s2p s2n s3p s3n vbp vbn delay_cell
xs4 vdd 0 s3p s3n s4p s4n vbp vbn delay_cell
xs5 vdd 0 s4p s4n s5p s5n vbp vbn delay_cell
xs6 vdd 0 s5p s5n s6p s6n vbp vbn delay_cell
xs7 vdd 0 s6p s6n s7p s7n vbp vbn delay_cell
xs8 vdd 0 s7p s7n s8p s8n vbp vbn delay_cell
xs9 vdd 0 s8p s8n s9p s9n vbp vbn delay_cell
xs10 vdd 0 s9p s9n s10p s10n vbp vbn delay_cell
xs11 vdd 0 s10p s10n s11p s11n vbp vbn delay_cell

* one pump per band and direction, each with its own idle buffer
vmu0 vctrl nu0 0
xpu0 vdd 0 vdd vdd 0 0 vdd vbn 0 0 0 nu0 iu0 charge_pump
xbu0 vdd 0 nu0 iu0 ugb
vmd0 vctrl nd0 0
xpd0 vdd 0 vdd 0 vdd vdd 0 vbn 0 0 0 nd0 id0 charge_pump
xbd0 vdd 0 nd0 id0 ugb
vmu1 vctrl nu1 0
xpu1 vdd 0 vdd vdd 0 0 vdd vbn vdd 0 0 nu1 iu1 charge_pump
xbu1 vdd 0 nu1 iu1 ugb
vmd1 vctrl nd1 0
xpd1 vdd 0 vdd 0 vdd vdd 0 vbn vdd 0 0 nd1 id1 charge_pump
xbd1 vdd 0 nd1 id1 ugb
vmu2 vctrl nu2 0
xpu2 vdd 0 vdd vdd 0 0 vdd vbn 0 vdd 0 nu2 iu2 charge_pump
xbu2 vdd 0 nu2 iu2 ugb
vmd2 vctrl nd2 0
xpd2 vdd 0 vdd 0 vdd vdd 0 vbn 0 vdd 0 nd2 id2 charge_pump
xbd2 vdd 0 nd2 id2 ugb
vmu3 vctrl nu3 0
xpu3 vdd 0 vdd vdd 0 0 vdd vbn vdd vdd 0 nu3 iu3 charge_pump
xbu3 vdd 0 nu3 iu3 ugb
vmd3 vctrl nd3 0
xpd3 vdd 0 vdd 0 vdd vdd 0 vbn vdd vdd 0 nd3 id3 charge_pump
xbd3 vdd 0 nd3 id3 ugb
vmu4 vctrl nu4 0
xpu4 vdd 0 vdd vdd 0 0 vdd vbn 0 0 vdd nu4 iu4 charge_pump
xbu4 vdd 0 nu4 iu4 ugb
vmd4 vctrl nd4 0
xpd4 vdd 0 vdd 0 vdd vdd 0 vbn 0 0 vdd nd4 id4 charge_pump
xbd4 vdd 0 nd4 id4 ugb
vmu5 vctrl nu5 0
xpu5 vdd 0 vdd vdd 0 0 vdd vbn vdd 0 vdd nu5 iu5 charge_pump
xbu5 vdd 0 nu5 iu5 ugb
vmd5 vctrl nd5 0
xpd5 vdd 0 vdd 0 vdd vdd 0 vbn vdd 0 vdd nd5 id5 charge_pump
xbd5 vdd 0 nd5 id5 ugb
vmu6 vctrl nu6 0
xpu6 vdd 0 vdd vdd 0 0 vdd vbn 0 vdd vdd nu6 iu6 charge_pump
xbu6 vdd 0 nu6 iu6 ugb
vmd6 vctrl nd6 0
xpd6 vdd 0 vdd 0 vdd vdd 0 vbn 0 vdd vdd nd6 id6 charge_pump
xbd6 vdd 0 nd6 id6 ugb
vmu7 vctrl nu7 0
xpu7 vdd 0 vdd vdd 0 0 vdd vbn vdd vdd vdd nu7 iu7 charge_pump
xbu7 vdd 0 nu7 iu7 ugb
vmd7 vctrl nd7 0
xpd7 vdd 0 vdd 0 vdd vdd 0 vbn vdd vdd vdd nd7 id7 charge_pump
xbd7 vdd 0 nd7 id7 ugb

* sampling and main capacitor plates of the loop filter, for their value at this corner
vcap vcap 0 dc 0 ac 1
xcs vcap 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcp1 vcap 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp2 vcap 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp3 vcap 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp4 vcap 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.option klu

.control
ac lin 1 1e6 1e6
let cfilter = mag(i(vcap))/(2*pi*1e6)*1e12
echo "filter_pf = $&cfilter"
dc vsw 0.275 0.95 0.025
foreach k 0 1 2 3 4 5 6 7
  let up = abs(i(vmu$k))*1e6
  let dn = abs(i(vmd$k))*1e6
  let j = 0
  while j < length(up)
    let vc = v(vctrl)[j]
    let u = up[j]
    let d = dn[j]
    echo "band $k vctrl $&vc up_ua $&u dn_ua $&d"
    let j = j + 1
  end
end
.endc
.end
